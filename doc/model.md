# Column model

The model predicts which cells enrolment keeps and how often a kept cell reads differently
over temperature and supply. It is `scripts/puf_model.py`, and the command bench `model`
(`scripts/model_bench.py`) fills in its parameters from block simulations at the corner it
runs at. The model rows are judged at tt only.

For cell i of array k at temperature T and supply V the decision is

    D = sign(X_i(T) + V_GA - V_GB + r_k(T, V) + n)
    X_i(T) = dVth_i + kappa_i (T - T0) + m(T, V) (dbeta/beta)_i

with T0 = 25 C. An array holds 4096 cells as 256 columns of 16, and each column has its own
amplifier residual r_k, redrawn at every temperature and supply because the search runs again
at every power-up. Sixteen arrays with seeds 1 to 16 are enrolled at 25 C and 1.8 V with one
read at +s and one at -s, and a cell is kept when both agree. Every kept cell is then read once
in NORM at each combination of -40, 25 and 125 C with 1.62, 1.8 and 1.98 V.

## Parameters from the bench

| parameter | source | deck |
|---|---|---|
| sigma(dVth) of the cell pair | DC balance of 256 cells with mismatch on, seed 1 | `benches/model_mismatch.sp` |
| sigma of the reference pair's offset | DC balance of 32 reference pairs in the same run | `benches/model_mismatch.sp` |
| s and its spread over T and V | the ladder's T+ minus T- at the operating point | `benches/model_column.sp` |
| m(T, V) | I_D / gm of a matched cell on the amplifier, from differences of 1 mV | `benches/model_column.sp` |
| trim LSB | bit-line crossings at codes 0 and 31, found by bisection | `benches/model_column.sp` |
| noise per read | `.noise` of the preamplifier from 1 kHz, over the DC gain, and an estimate of the latch's share | `benches/model_column.sp` |
| r of one amplifier | the controller's 5-bit search, then the reference pair's flip points straight and exchanged | `benches/model_agreement.sp` |

The residual r_k of a column is the reference pair's offset plus a rounding residue spread
evenly over one LSB. The latch's noise is the input-referred density of a second latch held
at its balanced point with its clock low, taken up to 125 MHz (half the inverse of the 4 ns
from LCLK falling to the sample), and divided by the preamplifier's gain. It is an estimate
and is printed as one.

## Assumptions

The kit's mismatch is a threshold shift alone, so three terms come from published data. The
bench prints each as an assumption, `ber_pct` uses them, and `ber_kit_only_pct` is the same
arrays without them.

- sigma(dbeta/beta) = 9.2 %. This is the n-channel A_beta of 2.3 %um from M. J. M. Pelgrom,
  A. C. J. Duinmaijer and A. P. G. Welbers, "Matching properties of MOS transistors",
  IEEE JSSC 24(5), 1989 (the section on the current factor and its table of process
  parameters), scaled by 1/sqrt(W L) to 0.42 um x 0.15 um. The paper was not at hand when the
  value was entered, so it is the figure as commonly quoted from that table and is still to
  be checked against it. It is the figure of a much older
  process, so we take it as pessimistic.
- sigma(kappa) = 0.1 mV/K. The pair's threshold mismatch of 78 mV times the relative
  temperature coefficient of the depletion charge term, d(phi_F)/dT / (2 phi_F), gives about
  0.065 mV/K (from the threshold's temperature dependence in Y. Tsividis, "Operation and
  Modeling of the MOS Transistor", section on the temperature dependence of the threshold
  voltage), and we round it up. We draw it independent of dVth, because the part correlated
  with dVth only scales X and never flips a bit.
- sigma(nu) = 463 ppm/K, the temperature coefficient of a pair's dbeta/beta. The mobility
  falls as T^-1.5 (the same book, section on the temperature dependence of the mobility), and
  we let the exponent differ between the two devices by the relative sigma of the current
  factor, so sigma(nu) = 1.5 sigma(dbeta/beta) / 298 K. It is the least founded of the three.

With these the cell's mismatch at the gates is

    X_i(T) = dVth_i + kappa_i (T - T0) + m(T, V) ((dbeta/beta)_i + nu_i (T - T0))

## Agreement

The agreement run places 16 cells with mismatch on the amplifier (seed 11). For each cell the
DC balance of its own two drain currents gives X_i, and the flip point of V_GA - V_GB through
the preamplifier and latch after the search is found by bisection, within 4 mV of the balance
at a resolution of 0.0625 mV. The figure `threshold_err_mv` is the largest difference between
the flip point and -X_i - r.

## Results

From the model bench in the clean-clone CI run at eacb475 (tt), every block from its
schematic, 2.5 minutes on one thread.

| figure | value | limit |
|---|---|---|
| keep_pct | 70.3 % | at least 65 % |
| ber_pct, with the assumptions | 0.015 % (125 C, 1.98 V) | at most 1 % |
| ber_kit_only_pct | 0 % | |
| corr_abs_mean | 0.013 | at most 0.05 (stretch) |
| threshold_err_mv | 0.23 mV | at most 1 mV |

The run gave sigma(dVth) = 78.9 mV, s = 30.4 mV (29.1 to 32.1 mV over temperature and
supply), m from 78 mV at -40 C to 105 mV at 125 C, an LSB of 1.10 to 1.55 mV and noise of
1.60 mV rms at worst. The latch's estimated share (1.18 to 1.47 mV) is larger than the
preamplifier's (0.63 to 0.65 mV), so the noise exceeds the budget of 1 mV rms on the
estimate, while the flip rates show no effect of it because a kept cell sits at least s from
its threshold at enrolment. With 4096 columns the sampling floor of corr_abs_mean alone is
about 0.0125, so that figure says little beyond the floor.

`scripts/plot_model.py` draws the kept share and the worst bit error rate against s, and the
flip rate against temperature, from the `parameters.json` that the bench writes
(`doc/plots/model_tt.png`, from the run above).

![model at tt](plots/model_tt.png)

The planted fault `tests/faults/ladder_step_doubled.patch` draws the ladder's two step
resistors twice as long. Applied to a copy of the tree, the same command gave s = 54.4 mV and
`keep_pct` = 49.4 %, so `model_keep` fails, and the other model rows still passed.
