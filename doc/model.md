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
| sigma of the reference pair's offset | DC balance of 32 reference pairs in the same run, over the share of the sweep that their gates see | `benches/model_mismatch.sp` |
| s and its spread over T and V | the ladder's T+ minus T- at the operating point | `benches/model_column.sp` |
| m(T, V) | I_D / gm of a matched cell on the amplifier, from differences of 1 mV | `benches/model_column.sp` |
| trim LSB | bit-line crossings at codes 0 and 31, found by bisection | `benches/model_column.sp` |
| noise per read | `.noise` of the preamplifier from 1 kHz, over the DC gain, and an estimate of the latch's share | `benches/model_column.sp` |

The reference pairs' gate sources carry 0.0125 of the sweep either side against the cells' 0.5,
so a reference pair balances at 40 times its offset. The bench reads this share from the four
gate sources of `benches/model_mismatch.sp` and stops if it cannot.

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

The agreement run holds the model's m(T, V) against transistors. One matched cell, with mismatch
off, is read through the preamplifier, the DAC at its mid code 16 and the latch, with 15
deselected cells and the deselected reference pair on the bit lines. A step of dbeta/beta is
placed on its pair through the instance multipliers of the two devices, MA at 1 + step/2 and MB
at 1 - step/2.

A multiplier scales a device's current and charge at every bias and leaves its threshold alone,
as parallel devices would, so the step is a pure current-factor step. On a bare device with
0.4 V on its drain, a multiplier of 1.04 gave a current ratio of 1.0400 at every gate voltage
from 0.45 to 1.2 V and at -40, 25 and 125 C. The BSIM4 mobility multiplier was not used,
because velocity saturation lets the current follow a 4 % step by 3.9 % at low gate drive and by
only 2.4 % at high drive.

At -40, 25 and 125 C and 1.8 V the flip point of V_GA - V_GB is found by bisection, with 12
reads over 8 mV either side (0.004 mV resolution), at steps of 0 and +-5 %. The shift from the
zero step is compared with the model's -X, where X comes from `puf_model.mismatch` for a cell
with dbeta/beta equal to the step and nothing else, that is m(T, 1.8 V) times the step, with m
from the column run of the same bench. `threshold_err_mv` is the largest of the six
differences. A flip point at a bracket's edge, an undecided read or a missing point stops the
bench.

These results come from `signoff sim signoff/bakpuf.toml model --corner tt`, with every block
from its schematic.

| T | m(T, 1.8 V) | shift, +5 % | model, +5 % | shift, -5 % | model, -5 % |
|---|---|---|---|---|---|
| -40 C | 78.3 mV | -3.564 mV | -3.914 mV | +3.564 mV | +3.914 mV |
| 25 C | 91.0 mV | -4.127 mV | -4.552 mV | +4.127 mV | +4.552 mV |
| 125 C | 104.6 mV | -4.729 mV | -5.232 mV | +4.732 mV | +5.232 mV |

This gives `threshold_err_mv` = 0.504 mV (125 C, +5 %). A doubled m would miss by 5.7 mV.

The transistors shift 9 % to 10 % less than the model at every temperature. The bench's m is
I_D over the cell's transconductance into the bit lines, which the cascode and the bit lines'
swing lower by about 11 % from the device's own gm. A current-factor step reaches the bit lines
through the same loss, so the shift per unit step lies within 3 % of I_D / gm of the device
alone. A scratch run, not part of the bench, balanced the two drain currents in DC with the same
steps and gave the same shifts within 0.03 mV, so the difference lies in m and not in the
amplifier. The model therefore overstates the dbeta/beta and nu terms by about a tenth, which is
pessimistic for the bit error rate.

## Extraction checks

`tests/test_model_bench.py` runs the extraction on synthetic logs, sweeps and noise files with
known answers:

- m = I_D / gm, the LSB as the crossings at codes 0 and 31 apart over 31, the gain's magnitude,
  and both noises divided by it, at each of the nine points
- a negative gain, as the deck gives it, and a positive one give the same table
- the reference share of the deck (40), of two other decks, and the reference offsets divided
  by it
- the agreement lines, and the model's shift as -m(T, V) times the step at the points' supply

Doubling m or the LSB, leaving either noise unreferred, keeping the gain's sign, multiplying by
the reference share, inverting it, or reading it from one source alone each fail one of them.
So do a missing point, file or gate source, a garbled line, an edge or undecided read in the
agreement, and a zero or one-signed split of the sweep.

## Results

From the model bench in the clean-clone CI run at eacb475 (tt), every block from its
schematic, 2.5 minutes on one thread.

| figure | value | limit |
|---|---|---|
| keep_pct | 70.3 % | at least 65 % |
| ber_pct, with the assumptions | 0.015 % (125 C, 1.98 V) | at most 1 % |
| ber_kit_only_pct | 0 % | |
| corr_abs_mean | 0.013 | at most 0.05 (stretch) |
| threshold_err_mv | 0.50 mV (from the agreement run above) | at most 1 mV |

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
