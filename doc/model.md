# Column model

The model predicts which cells enrolment keeps and how often a kept cell reads differently
over temperature and supply. It is `scripts/puf_model.py`, and the command bench `model`
(`scripts/model_bench.py`) fills in its parameters from block simulations at the corner it
runs at. The model rows are judged at tt only.

For cell i of array k at temperature T and supply V the decision is

    D = sign(X_i(T) + V_GA - V_GB + r_k(T, V) + n)
    X_i(T) = dVth_i + kappa_i (T - T0) + m(T, V) (dbeta/beta)_i

with T0 = 25 C. An array holds 4096 cells as 256 columns of 16, and each column has its own
amplifier residual r_k, which the calibration leaves anew at every power-up. Sixteen arrays with
seeds 1 to 16 are enrolled at 25 C and 1.8 V with one read at +s and one at -s, and a cell is
kept when both agree. Every kept cell is then read once in NORM at each combination of -40, 25
and 125 C with 1.62, 1.8 and 1.98 V.

`ber_pct` is the worst of these nine points, with the flips of all sixteen arrays pooled and
divided by their kept cells. `ber_worst_array_pct` takes the worst point of each array on its
own and reports the worst array.

## Calibration residual

The residual r_k is found by replaying the calibration for every column at every temperature and
supply. The controller runs two 5-bit searches on the reference pair, one straight and one with
the pair exchanged, so the pair's own offset p enters the first as +p and the second as -p. Bits
4 to 2 take one read each and bits 1 and 0 the majority of three. The mean of the two codes is
applied, with CAL as a last bit of half an LSB. In the replay:

- the DAC is ideal, with the LSB that the bench finds at that point, and CAL is exactly half of it
- the amplifier's offset is drawn anew for each column at each point, uniformly over the DAC's
  range (codes 0 to 31), so that every fraction of an LSB is equally likely
- p is drawn once for each column from the reference pairs' sigma
- every read adds normal noise of the bench's noise per read at that point

Without noise the two codes cancel p and leave at most half an LSB. Read noise widens this. With
the parameters of the run below, 65536 replays at 25 C, 1.8 V (LSB 1.32 mV, noise 1.44 mV) gave
an rms of 0.77 mV and a largest residual of 3.8 mV. The large residuals come from a wrong single
read at bits 4 to 2, which the later bits cannot undo. Because r is drawn afresh at every point, the residual at a read is independent of the one
at enrolment, which is the pessimistic case.

## Parameters from the bench

| parameter | source | deck |
|---|---|---|
| sigma(dVth) of the cell pair | DC balance of 256 cells with mismatch on, seed 1 | `benches/model_mismatch.sp` |
| sigma of the reference pair's offset | DC balance of 32 reference pairs in the same run, over the share of the sweep that their gates see | `benches/model_mismatch.sp` |
| s and its spread over T and V | the ladder's T+ minus T- at the operating point | `benches/model_column.sp` |
| m(T, V) | I_D / gm of a matched cell on the amplifier, gm the pair devices' own at balance | `benches/model_column.sp` |
| trim LSB | bit-line crossings at codes 0 and 31, found by bisection | `benches/model_column.sp` |
| noise per read | `.noise` of the preamplifier from 1 kHz, over the DC gain, and an estimate of the latch's share | `benches/model_column.sp` |

The reference pairs' gate sources carry 0.0125 of the sweep either side against the cells' 0.5,
so a reference pair balances at 40 times its offset. The bench reads this share from the four
gate sources of `benches/model_mismatch.sp` and stops if it cannot.

The latch's noise is the input-referred density of a second latch held
at its balanced point with its clock low, taken up to 125 MHz (half the inverse of the 4 ns
from LCLK falling to the sample), and divided by the preamplifier's gain. It is an estimate
and is printed as one.

## Assumptions

The kit's mismatch is a threshold shift alone, so three terms come from published data. The
bench prints each as an assumption, `ber_pct` uses them, and `ber_kit_only_pct` is the same
arrays without them.

- sigma(kappa), the temperature coefficient of a pair's threshold mismatch, is bounded by a
  silicon figure as described below. It is drawn independent of dVth, because the part
  correlated with dVth only scales X and never flips a bit.
- sigma(dbeta/beta) = 9.2 %. This is the n-channel A_beta of 2.3 %um from M. J. M. Pelgrom,
  A. C. J. Duinmaijer and A. P. G. Welbers, "Matching properties of MOS transistors",
  IEEE JSSC 24(5), 1989 (the section on the current factor and its table of process
  parameters), scaled by 1/sqrt(W L) to 0.42 um x 0.15 um. The value has not been checked
  against the paper. It is the figure as commonly quoted from that table, for a much older
  process, so we take it as pessimistic. `ber_beta_doubled_pct` is `ber_pct` with it doubled,
  and sigma(nu) with it.
- sigma(nu) = 461 ppm/K, the temperature coefficient of a pair's dbeta/beta. The mobility falls
  as T^-1.5 (Y. Tsividis, "Operation and Modeling of the MOS Transistor", section on the
  temperature dependence of the mobility), and we let the exponent differ between the two
  devices by the relative sigma of the current factor, so sigma(nu) = 1.5 sigma(dbeta/beta) /
  298 K. It is the least founded of the three.

With these the cell's mismatch at the gates is

    X_i(T) = dVth_i + kappa_i (T - T0) + m(T, V) ((dbeta/beta)_i + nu_i (T - T0))

### Silicon bound on sigma(kappa)

The silicon figure for the drift comes from "Report on novel cell and architecture concepts based
on technology dependent research" (HINT deliverable D2.1, v1.0, 2014), section 2.3.4. On a 90 nm
two-stage PUF without pre-selection, 5.2 % of the bits read differently after temperature shifts
on average, against 0.6 % from noise alone, and errors up to 6.5 % were measured.

For an unscreened cell with X ~ N(0, sigma_X) and an independent drift D ~ N(0, sigma_D), the
bit flips with probability arctan(sigma_D / sigma_X) / pi. We charge the whole 5.2 % to a drift
over the model's largest excursion from enrolment, 25 C to 125 C, so

    sigma(kappa) = tan(0.052 pi) sigma_X / 100 K = 0.165 sigma_X / 100 K

with the bench's own sigma_X. The bench computes it at every run, and sigma_X = 78.9 mV gives
0.130 mV/K. The bound is conservative in two ways:

- the 5.2 % holds every mechanism of drift and the noise of the reads, and all of it is put on
  kappa
- sigma(nu) is kept beside it, so the mobility's share is counted twice

Two points are taken on trust. The ratio of drift to mismatch is carried over from a 90 nm PMOS
cell to the SKY130 NMOS pair, and the report does not state the excursion behind the 5.2 %. We
take it as equal to ours. If it was smaller, the bound grows by 100 K over that excursion, and
an excursion under about 63 K would put it past the break-even given below.

The bench sweeps sigma(kappa) from 0.05 to 0.35 mV/K over the same sixteen arrays, prints the
pooled and worst-array rates at each value, and finds the break-even where the pooled rate
reaches 1 % by bisection (`sigma_kappa_break_even_mv_per_k`). It also prints the rate with the
largest error of section 2.3.4, 6.5 %, in place of the mean, which gives 0.163 mV/K.

Section 3.2.2 of the same report shows a chart of 100 cells read from -40 C to 130 C, in which
10 bits flip. The text does not call it a measurement, as it does for its Figures 5 and 13, and
its companion Figure 24 plots each affected cell's threshold mismatch against temperature, which
the bits of an array do not reveal but a Monte-Carlo run of the adapted models of section 2.3.5
gives. We read the chart as a simulation and do not use it. Taken as a measurement, from 25 C, it would
give about 0.15 mV/K (0.07 to 0.26 mV/K for the 95 % range of 10 in 100).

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

These results come from `signoff sim signoff/bakpuf.toml model --corner tt` at 403a05a with
the column deck's m taken from the pair devices' own gm, every block from its schematic.

| T | m(T, 1.8 V) | shift, +5 % | model, +5 % | shift, -5 % | model, -5 % |
|---|---|---|---|---|---|
| -40 C | 69.9 mV | -3.564 mV | -3.493 mV | +3.564 mV | +3.493 mV |
| 25 C | 81.1 mV | -4.127 mV | -4.055 mV | +4.127 mV | +4.055 mV |
| 125 C | 93.2 mV | -4.729 mV | -4.658 mV | +4.732 mV | +4.658 mV |

This gives `threshold_err_mv` = 0.075 mV (125 C, -5 %). A doubled m would miss by more than
4 mV.

The first run of this comparison took m as I_D over the pair's transconductance into the bit
lines, from the drain currents' imbalance at 1 mV either side of balance. The transistors then
shifted 9 % to 10 % less than the model at every temperature (0.504 mV at 125 C), because the
bit lines swing with that imbalance and the cascodes pass less of the change, while a decision
is taken with the bit lines balanced. The column deck now takes gm from the two devices at
balance, and the model's m is within 2 % of the transistors' shift per unit step.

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

## Correlation within a column

`corr_abs_mean` is the magnitude of the intraclass correlation ICC(1) between the enrolled bits
of kept cells that share an amplifier. It comes from a one-way analysis of variance with the
columns of all sixteen arrays as groups (4096 groups of unequal size). `corr_icc` is the signed
value, and `corr_icc_se` its standard error from a bootstrap of 200 resamples of whole columns
with seed 1. For independent bits the ICC scatters about zero by its standard error, about 0.002
here, while the earlier mean of |rho| over pairs of positions had a floor of
sqrt(2/pi)/sqrt(N) whatever the correlation.

## Checks

`tests/test_puf_model.py` holds the model against known answers, and each would catch a slip of
a factor of 2 or sqrt(2).

| check | known answer |
|---|---|
| kept share, sigma_X = 60 mV, s = 30 mV, no noise | 2 Q(0.5) = 61.7 % |
| flip rate at 125 C of each drift term alone (kappa 0.2 mV/K, dbeta/beta 10 % with m rising by 200 mV, nu 2e-3 /K at m = 100 mV), same arrays | 1.032 %, within 20 % |
| read noise of 20 mV at one point, placed first, in the middle and last | 1.032 % there, and `ber_pct` equal to it |
| noise of 20 mV at enrolment alone | kept share 63.3 % and 1.04 % flips |
| break-even of the kappa case | 0.1985 mV/K |
| two searches without noise, any p | residual within half an LSB, rms LSB / sqrt(12) at p = 0 |
| vectorised search against `replay_search` and `replay_noisy_search` | same codes, same spread of codes |
| drift bound | 5.2 % of unscreened cells flip |
| ICC of hand-worked groups, alike groups, half-and-half groups | 54/275, 1, -1/3 |
| ICC of bits sign(a + b) with a shared, rho = 0.3 | (2/pi) arcsin(0.3) = 0.194 |
| ICC standard error | the spread of 300 estimates, and sqrt(2 / (n0 (n0 - 1) (k - 1))) at zero |

The model has no sqrt(2) of its own, because every sigma is already that of a pair.

## Results

The model figures below come from the model bench in the clean-clone CI run at 5970e06 (tt, every
block from its schematic).

| figure | value | limit |
|---|---|---|
| keep_pct | 70.3 % | at least 65 % |
| ber_pct, with the assumptions | 0.091 % (125 C, 1.62 V) | at most 1 % |
| ber_worst_array_pct | 0.236 % | |
| ber_kit_only_pct | 0 % | |
| ber_beta_doubled_pct | 0.237 % | |
| sigma_kappa_mv_per_k | 0.130 mV/K | |
| sigma_kappa_break_even_mv_per_k | 0.207 mV/K | |
| corr_abs_mean | 0.0013 (corr_icc +0.0013, SE 0.0021) | at most 0.05 (stretch) |
| threshold_err_mv | 0.075 mV | at most 1 mV |

No array exceeds 1 % at the gating sigma(kappa). With the largest error of section 2.3.4
(6.5 %, sigma(kappa) = 0.164 mV/K) the pooled rate is 0.363 %.

| sigma(kappa) (mV/K) | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 |
|---|---|---|---|---|---|
| pooled (%) | 0.009 | 0.228 | 0.884 | 1.95 | 3.22 |
| worst array (%) | 0.035 | 0.382 | 1.21 | 2.30 | 3.92 |

The run gave sigma(dVth) = 78.9 mV, s = 30.4 mV (29.1 to 32.1 mV over temperature and
supply), m from 70 mV at -40 C to 93 mV at 125 C, an LSB of 1.10 to 1.55 mV and noise of
1.60 mV rms at worst. The latch's estimated share (1.18 to 1.47 mV) is larger than the
preamplifier's (0.63 to 0.65 mV), so the noise exceeds the budget of 1 mV rms on the
estimate, while the flip rates show no effect of it because a kept cell sits at least s from
its threshold at enrolment.

`scripts/plot_model.py` draws the kept share and the worst bit error rate against s, the flip
rate against temperature, and the pooled and worst-array rates against sigma(kappa) with the
gating value and the break-even. It reads the `parameters.json` and `kappa_sweep.json` that the
bench writes (`doc/plots/model_tt.png`, from the run above).

![model at tt](plots/model_tt.png)

The planted fault `tests/faults/ladder_step_doubled.patch` draws the ladder's two step
resistors twice as long. Applied to a copy of the tree, the same command gave s = 54.4 mV and
`keep_pct` = 49.4 %, so `model_keep` fails, and the other model rows still passed.
