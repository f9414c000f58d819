# bakpuf datasheet

bakpuf is a weak physically unclonable function for SKY130 (sky130A, 1.8 V devices) that
anchors a 16-bit device key. Each bit is the sign of the threshold mismatch of one cell, a
pair of minimum-size nfet_01v8 devices (0.42/0.15 um) under lvt cascodes. The sixteen cells
of one column share a sense amplifier (a preamplifier with a bleed-and-diode load and a
StrongARM latch), whose offset is cancelled by a 5-bit current DAC in a binary search after
every reset. At enrolment each cell is read with its pair skewed by +s and by -s (s = 30 mV),
and only cells that read the same both ways are kept. The mask of kept cells is helper data
that the system stores outside bakpuf. The column, the preamplifier and the latch are one
drawn block (`puf_core`, 10622 um2), and the DAC, bias, skew ladder, gate-line OTA, skew
switches, word-line drivers and the synthesised controller sit beside it.

## Pins

| pin | direction | range or level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V | analog and controller supply |
| IBIAS | in | 10 uA into the pin | bias reference, taken only while EN is high |
| CLK | in | 20 MHz, 50 % duty | clock of the controller and the latch |
| RST_N | in | CMOS | asynchronous assert, synchronous release, starts calibration |
| EN | in | CMOS | low: power-down, controller held in reset, clocks stopped, bias cut |
| RD, ADDR[3:0], SKEW[1:0] | in | CMOS | raw read of one cell (SKEW 00 none, 01 +s, 10 -s, 11 refused), for test |
| DOUT, DVALID | out | CMOS | raw read result, two cycles after the read |
| CAL_DONE, TRIM[4:0] | out | CMOS | calibration finished, DAC code in use |
| CAL_FAIL | out | CMOS | set with CAL_DONE when the offset lies beyond the trim range, refuses every request until reset |
| WLX | internal | CMOS | to the analog block's WLIN17, reference pair read exchanged |
| END | internal | CMOS | to the analog block, adds one LSB past the end of the range that CODE4 points to |
| ENROL | in | CMOS, rising edge | enrol every cell at +s and -s |
| MASK[15:0], ENROL_DONE | out | CMOS | 1 for a kept cell, valid while ENROL_DONE is high |
| KEYRD, MASK_IN[15:0] | in | CMOS, rising edge | read the cells that MASK_IN keeps |
| KEY[15:0], KEY_VALID | out | CMOS | key bits, 0 for a dropped cell, valid while KEY_VALID is high |
| LOCK | in | CMOS, static | high: RD and ENROL refused, KEYRD served; tied to the system's life-cycle fuse |
| REFUSED | out | CMOS | a request was refused since the last accepted one or reset |

DOUT and a key bit are 1 when side A of the cell conducts more.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| supply VDD | 1.62 V | 1.8 V | 1.98 V |
| junction temperature | -40 C | 25 C | 125 C |
| IBIAS | | 10 uA | |
| CLK | | 20 MHz | |
| enrolment conditions | | tt, 1.8 V, 25 C | |

## Timing

| sequence | cycles of CLK | time at 20 MHz |
|---|---|---|
| calibration, RST_N release (or EN rising) to CAL_DONE | 55 | 2.75 us |
| calibration with the end check | 61 | 3.05 us |
| raw read, RD accepted to DVALID | 2 | 100 ns |
| word line to the latch's decision | 1.5 | 75 ns |
| enrolment, ENROL to ENROL_DONE (32 reads) | 66 | 3.3 us |
| key read-out, KEYRD to KEY_VALID, 8 kept cells | 33 | 1.65 us |
| key read-out, 16 kept cells | 49 | 2.45 us |

Calibration starts when RST_N is released with EN high, or when EN rises. The controller
waits two cycles to synchronise the release and 16 cycles for the gate line (about 1.8 pF)
to settle with the reference pair selected straight (WLR), then runs two binary searches of
the DAC code with CAL high. The first reads the pair straight, so the amplifier sees its own
offset a plus the pair's offset p. The second reads it exchanged (WLX), where a second
cascode pair swaps the pair's drains and the amplifier sees a - p. Exactly one of WLR and
WLX is high from the start to the end of the searches. In each search bits 4 to 2 are decided
by one read and bits 1 and 0 by three reads with a majority vote, two cycles a read. The
exchanged search follows at once, because a read's first cycle already lets the bit lines
settle. The search and every cell read decide at the same instant, 75 ns after the bit lines
are released.

While WLR or WLX is high, the gate-line OTA follows VR in place of VC. The reference pair's
long units take their current at a lower gate-source voltage than a cell, by 0.06 V at
fast_hot and 0.18 V at slow_cold, and on VC the searches ran at that much higher a CS than a
read. The tail sink's current follows its drain voltage and the diode loads carry the
difference, so the amplifier's offset moved with CS. VR sits over a replica of one reference
unit fed with 2.5 uA, as VC sits over a replica of a cell, and the searches run at a read's
CS (search_cs_shift).

The code in use is the mean of the two results c1 and c2, with CAL as its half LSB. With
s = c1 + c2, CODE = (s + 1) >> 1 and CAL = s[0], so an odd sum lands exactly half-way
through CAL's unit and CAL stays set after CAL_DONE. The pair's offset cancels in the mean,
and what is left is within half an LSB of the amplifier's offset alone.

A request (RD, ENROL or KEYRD) before CAL_DONE, during another command or while EN is low is
refused, and EN low or RST_N aborts a command without ENROL_DONE or KEY_VALID. LCLK stays
high while EN is low, and EN falling makes no falling edge on it.

### End check

When the mean lands on an end of the range (s = 0 or s = 62, that is CODE 0 or 31 with CAL
low), the controller takes three more reads at that code with END high, CAL low and the pair
still exchanged. END adds one LSB past the end (on IDA at code 31, on IDB at code 0). If the
majority still reads the wrong way (SA = 0 at code 31, SA = 1 at code 0), the offset lies
more than an LSB beyond the trim range, and CAL_FAIL rises together with CAL_DONE. A die
within an LSB of an end is not flagged. The check takes 6 cycles, and a die whose mean is
not at an end takes none.

While CAL_FAIL is high, RD, ENROL and KEYRD are each refused and set REFUSED, and no read or
command starts. Only RST_N low or EN low clears CAL_FAIL.

Note that the check runs only when both searches end at the same end of the range. If the
pair's offset is large enough to keep one search inside the range while the amplifier's
offset lies beyond it, the mean ends one or more codes from the end, no check is made and
CAL_FAIL stays low. With an LSB of 1 mV, an amplifier offset of 17.5 mV and a pair offset of
3 mV give codes 0 and 1 and leave 2.5 mV.

## Requests

RD is level-sensitive. While it is high, a raw read is taken at every rising edge of CLK at
which the read engine is free, so RD held high reads back to back, one cell every two cycles.
ENROL and KEYRD start a command only at their rising edge, which the controller compares with
a copy of the pin from its previous clock edge, so a request held high runs once. The
latencies in the timing table count from the rising edge of CLK that takes the request.

A request is taken after CAL_DONE while no read or command is under way. A raw read taken at
an edge wins over a command edge at the same edge. ENROL and KEYRD rising together, or either
rising while the other is high, start nothing.

LOCK is tied by the system to its life-cycle fuse. While LOCK is high, RD and ENROL are
refused and only KEYRD is served, so neither the raw port nor a new enrolment reads the cells
(without LOCK, 16 raw reads in NORM after a key read return the key bits). LOCK is looked at
when a request is taken, and a command already under way finishes.

REFUSED is a register on the controller's clock. At each rising edge of CLK after the reset
synchroniser has released, it follows the first row of this table that applies:

| at the edge | REFUSED after the edge |
|---|---|
| ENROL or KEYRD rises and no command starts | 1 |
| RD is high with LOCK or CAL_FAIL high, or with SKEW = 11 | 1 |
| a raw read is taken or a command starts | 0 |
| none of these | unchanged |

The first row covers a command edge before CAL_DONE, during a command or in a raw read's second
cycle, beside a raw read taken at the same edge, with the other command pin high, ENROL
under LOCK, and every command edge while CAL_FAIL is high. RST_N low and EN low clear REFUSED at once. RD high before CAL_DONE, during a
command or in a read's second cycle is not taken and does not set REFUSED by itself, because
RD held high is the normal way to read back to back. A command edge made during the two
synchroniser cycles after a reset release is judged at the first edge after them.

## Security

With LOCK high the key leaves bakpuf only on KEY after KEYRD, and KEYRD still takes MASK_IN
from the helper data that the system stores outside. A dropped cell reads 0 in KEY, so
clearing MASK_IN[i] of a kept cell leaves KEY unchanged exactly when cell i holds 0. An
attacker who can rewrite the stored mask and see whether the system still works after a boot
learns one key bit a boot, and the whole key in as many boots as there are kept cells.

The system must therefore bind MASK_IN into its key derivation, for example by taking its
key from a key derivation function of KEY and MASK_IN together, so that any changed mask
gives an unrelated key. This is a requirement on the system, and bakpuf does not check it.
The logic bench's case "manipulated mask under LOCK" shows the behaviour described here: with
LOCK high it clears each kept cell's MASK_IN bit in turn, and KEY is unchanged exactly for the
cells that hold 0.

## Characteristics

The figures come from one `.ci/run` on a clean clone at 5970e06, both `signoff run`
configurations, except where the run column names another command. Corners are tt (1.8 V,
25 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V,
125 C, low). "Extracted core" means the whole-circuit bench simulated `puf_core` from its
Magic extraction (capacitance only) and every other block from its schematic. Rows marked
(project) are the project's own aims beside the specification's rows.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| read_sign: sign errors of +3 mV and -3 mV reads, 16 cells | 0 | 0 | tt, slow_cold, fast_hot | extracted core | read |
| read_time: word line to settled DOUT | at most 100 ns | 79.2 ns | slow_cold (worst) | extracted core | read |
| core_read_sign: the same on the drawn core alone, bench-side trim | 0 | 0 | slow_cold | extracted core | core_read |
| offset_after_cal: offset at a cell's gates after calibration, against a bench current on a bit line | at most 2 mV | 0.625 mV (0.125 mV at tt and slow_cold) | fast_hot (worst) | extracted core | cal |
| cal_cycles: reset release to CAL_DONE | at most 64 | 55 | every corner | extracted core | cal |
| offset_trimmed_mc: offset left by the best code, 20 mismatch samples | at most 2 mV | 0.55 mV | slow_cold | schematic | trim |
| offset_before_trim: offset before trim, same samples (stretch) | reported | 0.08 to 2.24 mV | slow_cold | schematic | trim |
| ota_phase_margin: gate-line OTA in NORM, SKP and calibration | at least 55 deg | 82.9 deg | tt (worst) | extracted core as load | ota |
| supply_read: supply current while reading | at most 100 uA | 70.5 uA, of which the controller 17.2 uA | tt | extracted core, controller as standard cells | supply |
| supply_powerdown: power-down current (stretch) | at most 200 nA | 30.1 nA, of which bench-side output buffers 23.2 nA | tt | extracted core, controller as standard cells | supply |
| enrol_mask: cells kept or dropped against bench offsets of 10 and 60 mV | 0 errors | 0 (8 of 16 kept) | tt | extracted core, controller in d_cosim | enrol |
| enrol_key (project): key bits from the key read-out | 0 errors | 0 | tt | extracted core, controller in d_cosim | enrol |
| model_keep: cells kept at s = 30 mV, arrays of 4096 | at least 65 % | 70.3 % | tt | model | model |
| model_ber: worst bit error rate of kept cells, -40 to 125 C, 1.62 to 1.98 V | at most 1 % | 0.091 % pooled over 16 arrays and 0.236 % in the worst array, at sigma(kappa) = 0.130 mV/K (break-even 0.207 mV/K), 0 % on kit data alone | tt | model | model |
| model_agreement: shift of a matched cell's decision threshold for a current-factor step of +-5 %, transistors against m(T, V) times the step, -40, 25 and 125 C | at most 1 mV | 0.075 mV | tt | model and schematic | model |
| model_correlation: magnitude of the intraclass correlation of kept cells' bits within a column (stretch) | at most 0.05 | 0.0013 (signed +0.0013, standard error 0.0021) | tt | model | model |
| logic_bench, logic_reset: testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | none | RTL in Icarus | logic |
| logic_setup_slow, logic_hold_slow: slack at the slow Liberty corner | at least 0 ns | 5.07 ns, 0.230 ns | ss, 1.60 V, 100 C | routed controller | flow |
| logic_setup_fast, logic_hold_fast: slack at the fast Liberty corner | at least 0 ns | 8.21 ns, 0.221 ns | ff, 1.95 V, -40 C | routed controller | flow |
| logic_routed: violations after detailed routing | 0 | 0 | none | routed controller | flow |
| preamp_gain (project): DC gain, cell gates to bit lines, codes 0, 16, 31 | at least 5 | 8.98 | slow_cold (worst) | extracted core | core_dc |
| preamp_gain_mismatch (project): the same at the selected cell's flip point, 20 mismatch samples | at least 5 | 6.84 (lowest sample) | slow_cold | extracted core | core_dc |
| dac_mid_offset (project): offset at code 16 with no mismatch | at most 1.5 mV | 0.75 mV | fast_hot (worst) | extracted core | core_dc |
| bitline_level (project): bit-line common mode, codes 0, 16, 31 | at least 0.8 V | 0.868 V | slow_cold | extracted core | core_dc |
| bitline_level_mismatch (project): bit-line common mode at the flip point, same samples | at least 0.8 V | 0.833 V (lowest sample) | slow_cold | extracted core | core_dc |
| search_cs_shift (project): CS of a search against a matched cell's read, code 16 | at most 30 mV | 14.5 mV (2.1 mV at tt, 4.5 mV at fast_hot) | slow_cold (worst) | extracted core | core_dc |
| read_bitline_level (project): bit-line common mode at the decision | at least 0.8 V | 0.859 V | slow_cold | extracted core | read |
| read_decision_margin (project): BLA - BLB at the decision for 3 mV | at least 15 mV | 16.8 mV (19.3 mV at slow_cold) | fast_hot (worst) | extracted core | read |
| read_decision_margin_ff_low (project): the same at ff, 1.62 V, 125 C | at least 15 mV | 17.8 mV | fast_hot at 1.62 V | extracted core | read |
| cal_residual (project): offset after calibration | at most 1 mV | 0.625 mV | fast_hot (worst) | extracted core | cal |
| cal_status (project): CAL_FAIL and REFUSED low after both calibrations in range | 0 flags | 0 | every corner | extracted core | cal |
| cal_fail_flag (project): CAL_FAIL and REFUSED set past the range, both raw reads refused | 0 flags | 0 | tt | extracted core | cal_fail |
| cal_cycles_end_check (project): reset release to CAL_DONE with the end check | at most 64 | 61 | tt | extracted core | cal_fail |
| search_residual (project): offset left by the replayed two searches with read noise, what 99 % of 2000 start-ups stay within, 20 samples | at most 2 mV | 1.76 mV (0.39 mV without noise) | slow_cold | schematic | trim |
| trim_range (project): nearer end of the trim range, 20 samples | at least 8.8 mV | 12.60 mV | slow_cold | schematic | trim |
| trim_offset_spread (project): sigma of the untrimmed offset, 20 samples | at most 1.95 mV | 0.98 mV | slow_cold | schematic | trim |
| ladder_current (project): ladder feed current | 9.5 to 10.5 uA | 9.62 to 10.21 uA | slow_cold to fast_hot | schematic | ota |
| clock_coupling_balance (project): CLKB coupling into BLA less BLB | at most 0.02 fF | -0.003 fF | none | extracted core | core_read |
| drawn core: DRC errors (KLayout and Magic), LVS | 0, match | 0, match | none | layout | bakpuf_core |
| controller calibration at reltol 1e-4 | CAL_DONE by cycle 64 | 55 (calibration current 17.2 uA, 17.7 uA at reltol 5e-4), run at 11a2f57 | tt | controller as standard cells | `make ctrl-margin` |

Every row is met, and `signoff/pending` is empty. `signoff run --release` on both
configurations at 0a4efcb (the same design, with the lock compared) ended SIGNOFF PASS with
the same figures.

The calibration reads the reference pair straight and then exchanged through a second cascode
pair, and the code in use is the mean of the two results, so a cell no longer inherits the
pair's own offset. The trim bench replays both searches on its 20 samples at slow_cold
(schematic, the pair's mismatch included) in 2000 seeded start-ups each. Every read adds a
normal noise of the sample's own read noise, 0.92 to 1.17 mV rms at the gates, taken by the
model's method (the preamplifier's output noise from 1 kHz and the latch's input noise up to
125 MHz, both over the preamplifier's gain). In the worst sample 99 % of start-ups leave at
most 1.76 mV at a matched cell (search_residual), the rms is 0.48 to 0.69 mV, and the worst of
all 40000 start-ups is 2.54 mV. Without noise the worst sample leaves 0.39 mV. The cal bench draws 400 nA from BLA and then 600 nA from BLB
through calibration and reads, about +6 and -9 mV at the gates, and scores a cell's flip point
against zero. The cal_fail bench draws 2.5 uA, past the range, and sees CAL_FAIL and REFUSED
set and both raw reads refused.

The controller's share of supply_read comes from its stand-alone run at reltol 5e-4, because
at the sign-off tolerance of 1e-4 its 82 cycles outlast signoff's time-out for a bench, and at
1e-3 the two-search controller loses its sequence. At 1e-4 (`make ctrl-margin` at 11a2f57)
its calibration takes 55 cycles and draws 17.2 uA. The margin run's figures are taken from
its own output, because signoff sim refuses the figures of a bench that does not read the
netlist it supplies, and the controller's netlist comes from `make ctrl-spice`.

Other figures of the same run:

| quantity | value | corner | source |
|---|---|---|---|
| sigma of the cell pair's threshold mismatch, 256 pairs | 78.9 mV | tt | schematic (model bench) |
| skew s, over -40 to 125 C and 1.62 to 1.98 V | 30.4 mV (29.1 to 32.1 mV) | tt | schematic (model bench) |
| noise at the gates, preamplifier and latch (the latch's share an estimate from .noise) | 1.60 mV rms at worst | tt | schematic (model bench) |
| DAC LSB at the cell gates, 20 samples | 0.93 to 1.17 mV | slow_cold | schematic (trim) |
| controller current while reading, idle, in calibration | 17.2 uA, 1.54 uA, 17.7 uA (reltol 5e-4) | tt | controller as standard cells (supply) |
| synthesised controller | 300 sky130_fd_sc_hd cells (budget 300), 5 of them dlclkp_1 | | Yosys (`make ctrl-spice` in the same run) |
| drawn core | 10622 um2 | | layout (bakpuf_core) |

The kit carries no temperature coefficient of mismatch and no current-factor mismatch, so the
model takes three terms from published data, and the bit error rate on kit data alone is
printed beside the gating one. The bit error rate rests on sigma(kappa), the temperature
coefficient of a pair's threshold mismatch. It is bounded by the only silicon figure at hand,
a mean error of 5.2 % of unscreened cells after temperature shifts on a 90 nm two-stage PUF
("Report on novel cell and architecture concepts based on technology dependent research",
HINT deliverable D2.1, section 2.3.4). Charged whole to a threshold drift over the largest
excursion from enrolment (100 K), that gives sigma(kappa) = tan(0.052 pi) sigma_X / 100 K =
0.130 mV/K. The report does not state the excursion of its measurement, and one below about
63 K would put the bound past the break-even of 0.207 mV/K. sigma(dbeta/beta) = 9.2 % (A_beta
of 2.3 %um from Pelgrom, Duinmaijer and Welbers, "Matching properties of MOS transistors") has
not been checked against its source, and doubling it with its temperature coefficient gives
0.237 %. The column model, its parameters and its tests are described in `doc/model.md`.


## Curves

The trim transfer over 20 mismatch samples at slow_cold (schematic, trim bench):

![trim transfer](plots/trim_slow_cold.png)

The kept share and the worst bit error rate against the skew, the flip rate of kept cells
against temperature at s = 30 mV, and the bit error rate pooled and in the worst array against
sigma(kappa), with the gating value and the 1 % limit (model, from the model bench at tt):

![model](plots/model_tt.png)

The first six reads after calibration at slow_cold, strong reads of +-150 mV and +-3 mV reads
of cell 0 (extracted core, read bench):

![reads at slow_cold](plots/read_slow_cold.png)

The drawn core (`make layout-plot`):

![puf_core layout](plots/puf_core_layout.png)

The plots were drawn by `scripts/plot_trim.py`, `scripts/plot_model.py` and
`scripts/plot_read.py` from the run folders of the CI run at 5970e06 (`make plots` draws them
from fresh runs).

