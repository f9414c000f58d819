# bakpuf

bakpuf is a physically unclonable key anchor for SKY130 (sky130A, 1.8 V devices). It holds
a device key in the random threshold mismatch of sixteen cells, each a pair of minimum-size
nfet_01v8 devices under lvt cascodes. One shared sense amplifier reads the column. Its offset
is trimmed by a 5-bit current DAC after every reset, and cells that might flip are dropped at
enrolment by reading each one with its pair skewed by +30 mV and by -30 mV and keeping only
those that read the same both ways. The column, the preamplifier and the latch form the drawn
core `puf_core`, laid out by a Magic script from the kit's device generators.

```
 IBIAS ─► bias ──NBIAS/PBIAS──► tails, bleed replica, DAC reference, ladder feed
            │ EN cuts IBIAS and every mirror
            ▼ 10 uA, 2.5 uA
   skew_ladder (res_high_po) ─ VCASC ──────────────► wl_drv ─► WL[15:0], WLR, WLX
     TP = VC + 15 mV ─┐
     VC ─► gate_ota ──┼─ GL ──────────────────────┐
     TN = VC - 15 mV ─┘                           ▼ GR (VSS while WLR and WLX are low)
     (VR in place of VC while WLR or WLX is high)
                   skew_mux ── GA, GB ─► 16 x puf_cell   puf_refpair    (puf_core, drawn)
                   NORM/SKP/SKN            │ BLA, BLB       │ CS
                                           ▼                ▼
                   trim_dac ── IDA, IDB ─► sa_preamp ─► sa_latch ─► SA
                     ▲ CODE[4:0], CAL                      ▲ LCLK
                     └──────────────── puf_ctrl ───────────┘
                  calibration search, reads, enrolment, key read-out, EN handling
```

## Operation

After RST_N is released with EN high (or when EN rises) the controller selects the
reference pair, waits 16 cycles for the gate line to settle, and runs two binary searches of
the DAC code, the first with the pair read straight (WLR) and the second with it exchanged
(WLX). Bits 4 to 2 take one read each and bits 1 and 0 three reads with a majority vote. The
code in use is the mean of the two results with CAL as its half LSB, which cancels the
reference pair's own offset. CAL_DONE rises 55 cycles after the release. When the mean lands
on an end of the range, three reads with END high check the code one LSB further out, and
CAL_FAIL rises with CAL_DONE (61 cycles) if the offset lies beyond it. CAL_FAIL refuses every
request until a reset. Every read selects one cell for two cycles, and the latch decides at the second
falling edge, 75 ns after the word line, once the bit lines have settled. The search reads
the reference pair with the same timing. A bit is 1 when side A of the cell conducts more.

ENROL reads every cell at +s and at -s and sets MASK to 1 where the two reads agree, then
raises ENROL_DONE (66 cycles). The mask is helper data that the system keeps outside
bakpuf. KEYRD takes MASK_IN, reads the kept cells in NORM and raises KEY_VALID with KEY,
whose dropped bits are 0 (33 cycles for eight kept cells). ENROL and KEYRD start a command
on their rising edge, so a request held high runs once, while RD is level-sensitive. The raw
read port (RD, ADDR, SKEW) stays for test. A request before CAL_DONE, during another command
or while EN is low is refused, and EN low or RST_N aborts a command with no ENROL_DONE,
KEY_VALID or DVALID. The core clock runs only while a search, command or read is pending.

LOCK is tied to the system's life-cycle fuse. While it is high, RD and ENROL are refused and
only KEYRD is served, so the raw port cannot read the key out. REFUSED is set by a refused
request and cleared by the next accepted one or a reset. Its exact rule, and the system's
duty to bind MASK_IN into its key derivation, are in the datasheet's Requests and Security
sections.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IBIAS | in | 10 uA from the bench, taken only while EN is high |
| CLK | in | 20 MHz |
| RST_N | in | asynchronous assert, synchronous release |
| EN | in | low holds the controller in reset with its clocks gated and cuts the bias |
| ENROL | in | rising edge: enrol every cell |
| MASK[15:0], ENROL_DONE | out | 1 for a kept cell, valid while ENROL_DONE is high |
| KEYRD, MASK_IN[15:0] | in | rising edge: read the cells that MASK_IN keeps |
| KEY[15:0], KEY_VALID | out | key bits, 0 for a dropped cell, valid while KEY_VALID is high |
| LOCK | in | high refuses RD and ENROL and still serves KEYRD (life-cycle fuse) |
| REFUSED | out | a request was refused since the last accepted request or reset |
| RD, ADDR[3:0], SKEW[1:0] | in | raw read of one cell for test (SKEW 00 none, 01 +s, 10 -s, 11 refused) |
| DOUT, DVALID | out | raw read result, two cycles after the read |
| CAL_DONE, TRIM[4:0] | out | calibration finished, code in use |
| CAL_FAIL | out | offset beyond the trim range, set with CAL_DONE, every request refused until reset |
| WLX | internal | to the analog block's WLIN17, reference pair read exchanged |
| END | internal | to the analog block, trim one LSB past the end that CODE4 points to |

The datasheet (`doc/datasheet.md`) gives the operating conditions, the timing and every
result with its source. The column model is described in `doc/model.md`.

## Design

The preamplifier loads each bit line with a pfet bleed and an lvt diode. The bleeds are
copies of a replica fed by eight units of the tail's own bias, so each carries the whole of
half the tail at every corner, and at a cell's flip point the diodes carry half the trim
DAC's current, near 0.5 uA. The gain from the cell gates to the bit lines is then set by the
diode and the DAC and not by the supply or the temperature. What the tail and the bleeds
miss each other by adds to the diode's current, so the replica and bleed fingers are long
(0.6/4) to keep its spread low, and the bit lines stay above 0.8 V and the gain above 5 in
each of 20 mismatch samples at slow_cold. The diodes are long (two 1.6/3 fingers a side),
because their threshold mismatch reaches the cell gates beside the latch's and sets the
untrimmed offset that the trim range is sized for. Every device that the layout draws as
fingers is written as those fingers in the schematics, because the kit bins its models by
width. A read holds its word line for two cycles and the latch decides 75 ns after it rises,
when the drawn bit lines (about 97 fF each in the extraction) have settled. The calibration
searches read the reference pair with the same timing. The pair has a second cascode pair
beside the first, with the drains crossed, so the exchanged search sees the pair's own offset
with its sign turned and the mean of the two codes leaves the amplifier's offset alone. The
skew mux drives the reference gates while either select is high. The DAC has two more units
for the end check, switched to IDA at code 31 and to IDB at code 0 while END is high.

## Results

The figures below come from one whole `.ci/run` on a clean clone at 5970e06 (both
`signoff run` configurations, SIGNOFF PASS and SIGNOFF PASS), except where the run column
names another command. Corners
are tt (1.8 V, 25 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and
fast_hot (ff, 1.98 V, 125 C, low). The drawn core is simulated from its Magic extraction
(capacitance only) in every whole-circuit bench, and the other blocks from their schematics
with junction areas. signoff's own table calls these runs "on the schematic" because most
blocks are, so the source column says which part was extracted. The trim and model benches
place single blocks and simulate their schematics. Every row is met, and `signoff/pending`
is empty. The datasheet (`doc/datasheet.md`) holds the same table with each row's
limit in the specification's terms.

| figure | limit | result | corner | run | source |
|---|---|---|---|---|---|
| sign errors of +3 mV and -3 mV reads, 16 cells | 0 | 0 | tt, slow_cold, fast_hot | read | extracted core |
| read time, word line to settled output | at most 100 ns | 79.2 ns | slow_cold (worst) | read | extracted core |
| bit-line difference at the decision for 3 mV at the gates | at least 15 mV (project) | 16.8 mV at fast_hot, 19.3 mV at slow_cold, 17.8 mV at ff, 1.62 V, 125 C | fast_hot (worst) | read | extracted core |
| bit-line common mode at the decision | at least 0.8 V (project) | 0.859 V | slow_cold | read | extracted core |
| DC gain from the cell gates to the bit lines, codes 0, 16, 31 | at least 5 (project) | 8.98 | slow_cold (worst) | core_dc | extracted core |
| bit-line common mode, codes 0, 16, 31 | at least 0.8 V (project) | 0.868 V | slow_cold | core_dc | extracted core |
| DC gain at the selected cell's flip point, 20 mismatch samples | at least 5 (project) | 6.84 (lowest sample) | slow_cold | core_dc | extracted core |
| bit-line common mode at the flip point, same samples | at least 0.8 V (project) | 0.833 V (lowest sample) | slow_cold | core_dc | extracted core |
| offset at code 16 with no mismatch | at most 1.5 mV (project) | 0.55 to 0.75 mV | every corner | core_dc | extracted core |
| CS with the reference pair selected for a search, against a matched cell's read, code 16 | at most 30 mV (project) | 2.1 to 14.5 mV | slow_cold (worst) | core_dc | extracted core |
| offset after calibration at a cell's gates, against a bench current on a bit line | at most 2 mV; 1 mV (project) | 0.625 mV (0.125 mV at tt and slow_cold) | fast_hot (worst) | cal | extracted core |
| cycles from reset release to CAL_DONE | at most 64 | 55 | every corner | cal | extracted core |
| CAL_FAIL and REFUSED low after calibrations in range | 0 flags (project) | 0 | every corner | cal | extracted core |
| calibration past the range: CAL_FAIL, REFUSED, both raw reads refused | 0 flags (project) | 0, CAL_DONE at cycle 61 (at most 64) | tt | cal_fail | extracted core |
| offset left by the best trim code, 20 mismatch samples | at most 2 mV | 0.55 mV | slow_cold | trim | schematic |
| offset left by the replayed straight and exchanged searches with read noise, what 99 % of 2000 start-ups stay within, same samples | at most 2 mV (project) | 1.76 mV (0.39 mV without noise) | slow_cold | trim | schematic |
| offset before trim, same samples | (stretch, reported) | 0.08 to 2.24 mV, sigma 0.98 mV (project: at most 1.95) | slow_cold | trim | schematic |
| nearer end of the trim range, same samples | at least 8.8 mV (project, 4.5 sigma) | 12.60 mV | slow_cold | trim | schematic |
| OTA phase margin, worst of NORM, SKP and calibration | at least 55 deg | 82.9 deg | tt (worst) | ota | extracted core as load |
| ladder feed current | 9.5 to 10.5 uA (project) | 9.62 to 10.21 uA | slow_cold to fast_hot | ota | schematic |
| supply current while reading, bench bias included | at most 100 uA | 70.5 uA, of which the controller 17.2 uA | tt | supply | extracted core |
| supply current in power-down, clock running | at most 200 nA (stretch) | 30.1 nA, of which bench-side output buffers 23.2 nA | tt | supply | extracted core |
| enrolment mask and key errors, offsets of 10 mV and 60 mV | 0 | 0 and 0 (8 of 16 kept) | tt | enrol | extracted core, sequencer in d_cosim |
| cells kept at s = 30 mV, arrays of 4096 | at least 65 % | 70.3 % | tt | model | model |
| worst bit error rate of kept cells over temperature and supply | at most 1 % | 0.091 % pooled, 0.236 % in the worst of 16 arrays, at sigma(kappa) = 0.130 mV/K from a silicon bound (break-even 0.207 mV/K); 0 % on kit data alone | tt | model | model |
| shift of a matched cell's decision threshold for a +-5 % current-factor step, transistors against the model, -40, 25 and 125 C | at most 1 mV | 0.075 mV | tt | model | model and schematic |
| correlation of kept cells sharing one amplifier, magnitude of the intraclass correlation | at most 0.05 (stretch) | 0.0013 (signed +0.0013, standard error 0.0021) | tt | model | model |
| controller testbench failures and unknowns after reset | 0 and 0 | 0 and 0 | none | logic | RTL in Icarus |
| controller setup and hold slack, slow and fast Liberty corners | at least 0 ns | 5.07 and 0.230 ns; 8.21 and 0.221 ns | none | flow | routed controller |
| controller routing violations | 0 | 0 | none | flow | routed controller |
| drawn core: DRC errors (KLayout and Magic), LVS | 0, match | 0, match | none | bakpuf_core | layout |
| drawn core: sign errors of +/-3 mV reads, bench-side trim | 0 | 0 | slow_cold | core_read | extracted core |
| drawn core: coupling of the latch clock CLKB into BLA less BLB | at most 0.02 fF (project) | -0.003 fF (0.142 and 0.146 fF) | none | core_read | extracted core |
| controller calibration at reltol 1e-4 | CAL_DONE by cycle 64 | 55 (calibration current 17.2 uA, 17.7 uA at reltol 5e-4), run at 11a2f57 | tt | `make ctrl-margin` | standard cells |
| sigma X of the cell pair, 256 cells | (sets the skew) | 78.9 mV (model bench), 87.8 mV (`make sigma` at 32c7acc) | tt | model, `make sigma` | schematic |

Four faults are planted and each was caught in that run: two DAC bits exchanged (fails the
DAC's mid-code row), the search's polarity inverted (fails the logic bench), the ladder's
step resistors drawn twice as long (fails model_keep), and, in the drawn core, BLA run for
130 um beside the latch's inverted clock (fails core_read with 16 of 32 reads wrong). The
crossings of process, supply, temperature and passives that the corners leave out are
recorded in `doc/crossings.md`, and each design failure met on the way is in
`doc/failures.md`.

The plots are the trim DAC's transfer over 20 mismatch samples at slow_cold, the model's kept
share and error rates at tt, the first reads after calibration at slow_cold, and the drawn
core. They are written by `scripts/plot_trim.py`, `scripts/plot_model.py` and
`scripts/plot_read.py` from the run folders of the CI run above (`make plots` makes them
from fresh runs) and by `make layout-plot`.

![trim DAC at slow_cold](doc/plots/trim_slow_cold.png)

![model at tt](doc/plots/model_tt.png)

![reads at slow_cold](doc/plots/read_slow_cold.png)

![puf_core layout](doc/plots/puf_core_layout.png)

### Release

`signoff run --release` was run on both configurations in the project's tree at 0a4efcb, which
differs from 5970e06 only in a note of `doc/failures.md`, with the lock compared against the
specification's locked limits. Both ended SIGNOFF PASS: bakpuf with lock, spec (36 of 36) and
faults (3 of 3), and bakpuf_core with lock, pex, lvs, drc, spec (3 of 3) and faults (1 of 1).
Every row's figure equals the CI run's above.

### Run times

Each bench at one corner, in the CI run at 5970e06 on 8 cores with the main configuration on
eight jobs and the drawn core's on two beside it. The whole `.ci/run` took 27.1 minutes,
against an aim of 30. The run before it, at 11a2f57 with the same circuit and the earlier
model, took 24.3 minutes, and a last one at b8717d2, where only documents and a comment in
the controller had changed, took 25.1 minutes and gave the same figure in every row.

| bench | time at one corner |
|---|---|
| read (7.3 us with the controller in d_cosim) | 4.6 to 5.7 min |
| cal (two calibrations and two ramps, 10.3 us) | 6.1 to 6.8 min |
| cal_fail (one calibration past the range and two refused reads) | 2.3 min |
| enrol (calibration, enrolment and key read) | 7.2 min |
| supply (whole circuit, the controller at reltol 5e-4 and power-down, side by side) | 13.0 min |
| trim, one mismatch sample (with the noisy replay) | 2.3 to 4.7 min |
| model (with the sigma(kappa) sweep) | 3.0 min |
| flow (two OpenROAD threads) | 3.7 min |
| core_dc, a corner or a mismatch sample | 12 to 50 s |
| ota | 6 s |
| core_read on the extracted core | 1.3 min |

The supply bench is the longest, because its controller runs at transistor level for 82
cycles, and signoff starts it after the trim samples, in the order of the specification's
rows. Eight jobs for the main configuration bring that start forward, and the run ends with
it. An earlier clean-clone run at 289e328 took 28.3 minutes, with every bench about 30 %
slower under other load on the machine (supply 15.4 minutes, cal 6.6), so the margin to 30
minutes is thin, and the supply bench's transistor-level controller is where time can still
be taken. The whole-circuit decks cap their time step at 2 ns, which left every read figure at tt
within 0.003 mV of the 0.5 ns cap, and core_dc takes operating points instead of DC sweeps.

## Tools

The project needs ngspice 45 with its XSPICE Icarus bridge (ivlng), Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (platform sky130hd), Magic, netgen,
KLayout and the kit sky130A under `$PDK_ROOT`, plus Python 3.11 with numpy, scipy,
matplotlib and pytest. It is signed off by `signoff`, the sign-off command installed
on the design machines, with two configurations: `signoff/bakpuf.toml` for the whole circuit
and `signoff/bakpuf_core.toml` for the drawn core. Only a last line of SIGNOFF PASS from
`signoff run` on a configuration is a sign-off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Commands

| command | what it does |
|---|---|
| `make demo` | the whole column at tt with the controller in d_cosim: calibration, enrolment of 16 cells by the sequencer, and a key read with the mask it returned; prints the mask and the key |
| `make test` | pytest, then `signoff run` on both configurations side by side, with every bench and planted fault |
| `make layout` | the drawn core's GDS from `layout/puf_core.tcl`, under `build/layout` |
| `make crossings` | each block's shortest bench at slow_cold and three crossings, by hand |
| `make sigma` | mismatch of 256 cell pairs at tt, and the skew step that keeps 70 % of them |
| `make logic` | the controller's self-checking Icarus testbench; fails unless its failures and unknown outputs are 0 |
| `make logic-figures` | the same simulation for signoff's logic bench, which prints the figures and fails only when the simulation gives none |
| `make flow` | the controller through the stock ORFS flow for sky130hd, with its slacks at the slow and fast corners and the router's violations |
| `make plots` | the datasheet's curves from fresh trim, model and read runs |
| `make ctrl-margin` | the synthesised controller's calibration at reltol 1e-4, by hand (about 25 minutes); signoff fails the run after printing its figures, because the bench takes the controller from `make ctrl-spice` |

`.ci/run` installs the Python packages, builds the d_cosim module, the synthesised controller
and the layout, runs `make test` and prints `signoff/pending`.
