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
            ▼ 10 uA
   skew_ladder (res_high_po) ─ VCASC ──────────────► wl_drv ─► WL[15:0], WLR
     TP = VC + 15 mV ─┐
     VC ─► gate_ota ──┼─ GL ──────────────────────┐
     TN = VC - 15 mV ─┘                           ▼ GR (VSS while WLR is low)
                   skew_mux ── GA, GB ─► 16 x puf_cell   puf_refpair    (puf_core, drawn)
                   NORM/SKP/SKN            │ BLA, BLB       │ CS
                                           ▼                ▼
                   trim_dac ── IDA, IDB ─► sa_preamp ─► sa_latch ─► SA
                     ▲ CODE[4:0], CAL                      ▲ LCLK
                     └──────────────── puf_ctrl ───────────┘
                          calibration search, reads, EN handling
```

## Operation

After RST_N is released with EN high (or when EN rises) the controller selects the
reference pair, waits 16 cycles for the gate line to settle, and runs a binary search of
the DAC code, three reads a bit with a majority vote. CAL_DONE rises 49 cycles after the
release. A read (RD high with ADDR and SKEW) selects one cell for two cycles, and a request
in the second cycle is ignored. The latch decides at the second falling edge, 75 ns after
the word line, once the bit lines have settled, and DOUT and DVALID follow at the next rising
edge. The search reads the reference pair with the same timing. DOUT is 1 when side A of the
cell conducts more. A read before CAL_DONE, or with SKEW = 11, is refused and gives no DVALID.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IBIAS | in | 10 uA from the bench, taken only while EN is high |
| CLK | in | 20 MHz |
| RST_N | in | asynchronous assert, synchronous release |
| EN | in | low holds the controller in reset with its clocks gated and cuts the bias |
| RD, ADDR[3:0], SKEW[1:0] | in | read request, cell, skew (00 none, 01 +s, 10 -s, 11 refused) |
| DOUT, DVALID | out | read result, two cycles after the read |
| CAL_DONE, TRIM[4:0] | out | calibration finished, code in use |

## Design

The preamplifier loads each bit line with a pfet bleed and an lvt diode. The bleeds are
copies of a replica fed by four units of the tail's own bias, so they carry a fixed 95 % of
half the tail at every corner and the diodes carry the rest near strong inversion. The gain
from the cell gates to the bit lines is then set by the diode and not by the supply or the
temperature, and the bit lines stay above 0.8 V at slow_cold. A read holds its word line for
two cycles and the latch decides 75 ns after it rises, when the drawn bit lines (about 70 fF
of wire each) have settled. The calibration search reads the reference pair with the same
timing, three reads a bit.

## Results

The figures below come from one whole `.ci/run` on a clean clone of this tree (both
`signoff run` configurations). Corners are tt (1.8 V, 25 C), slow_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast_hot (ff, 1.98 V, 125 C, low). The drawn core is
simulated from its Magic extraction (capacitance only) in every whole-circuit bench, and
the other blocks from their schematics with junction areas. signoff's own table calls these
runs "on the schematic" because most blocks are, so the source column says which part was
extracted. The trim bench places the reference pair, preamplifier, DAC and latch apart and
simulates their schematics. Rows that are not met yet, and parts not built yet, are listed
in `signoff/pending`.

| figure | limit | result | corner | run | source |
|---|---|---|---|---|---|
| sign errors of +3 mV and -3 mV reads, 16 cells | 0 | 0 | tt, slow_cold, fast_hot | read | extracted core |
| read time, word line to settled output | at most 100 ns | 79.4 ns | slow_cold (worst) | read | extracted core |
| bit-line difference at the decision for 3 mV at the gates | at least 15 mV (project) | 17.4 mV | slow_cold (worst) | read | extracted core |
| the same at ff, 1.62 V, 125 C | at least 15 mV (project) | 17.8 mV | fast_hot at 1.62 V | read | extracted core |
| bit-line common mode at the decision | at least 0.8 V (project) | 0.829 V | slow_cold | read | extracted core |
| lowest bit-line common mode during reads | (none) | 0.772 V, 2.5 ns after a 240 mV gate step | slow_cold | read | extracted core |
| DC gain from the cell gates to the bit lines, codes 0, 16, 31 | at least 5 (project) | 7.69 to 9.26 | slow_cold worst | core_dc | extracted core |
| bit-line common mode, codes 0, 16, 31 | at least 0.8 V (project) | 0.838 V | slow_cold | core_dc | extracted core |
| offset at code 16 with no mismatch | at most 1.5 mV (project) | 0.56 to 0.75 mV | every corner | core_dc | extracted core |
| offset after calibration, at the cell gates | at most 2 mV | 1.125 mV | slow_cold (worst; 0.375 mV at tt and fast_hot) | cal | extracted core |
| the same against the project's aim | at most 1 mV (project) | 1.125 mV, not met | slow_cold | cal | extracted core |
| cycles from reset release to CAL_DONE | at most 64 | 49 | every corner | cal | extracted core |
| offset left by the best trim code, 20 mismatch samples | at most 2 mV | 0.85 mV | slow_cold | trim | schematic |
| offset before trim, same samples | (stretch, reported) | 0.44 to 3.75 mV, sigma 1.95 mV | slow_cold | trim | schematic |
| of which the preamplifier and DAC in DC, and the latch | (none) | sigma 2.15 mV and 1.16 mV | slow_cold | trim | schematic |
| nearer end of the trim range, same samples | at least 8.8 mV (project, 4.5 sigma) | 8.87 mV | slow_cold | trim | schematic |
| offset left by the replayed 5-bit search, same samples | (none) | 1.73 mV | slow_cold | trim | schematic |
| reference pair's own offset, same samples | (none) | -1.24 to +0.91 mV | slow_cold | trim | schematic |
| DAC LSB and largest step, same samples | (none) | 0.82 to 1.12 mV, 2.73 mV | slow_cold | trim | schematic |
| OTA phase margin, worst of NORM, SKP and calibration | at least 55 deg | 83.6 deg | fast_hot (worst) | ota | extracted core as load |
| supply current while reading, bench bias included | at most 100 uA | 60.0 uA | tt | supply | extracted core |
| of which the synthesised controller | (none) | 13.4 uA | tt | supply | standard cells |
| supply current in power-down, clock running | at most 200 nA (stretch) | 15.7 nA | tt | supply | extracted core |
| enrolment mask errors, offsets of 10 mV and 60 mV | 0 | 0 (8 of 16 kept) | tt | enrol | extracted core |
| controller testbench failures and unknowns after reset | 0 and 0 | 0 and 0 | none | logic | RTL in Icarus |
| drawn core: DRC errors (KLayout and Magic), LVS | 0, match | 0, match | none | bakpuf_core | layout |
| drawn core: sign errors of +/-3 mV reads, bench-side trim | 0 | 0 | slow_cold | core_read | extracted core |
| drawn core: area, wiring capacitance of BLA and BLB | (none) | 5412 um2, 69.5 and 69.9 fF | none | bakpuf_core, `signoff extract` | layout |
| sigma X of the cell pair, 256 cells; share kept at 30 mV | (sets the skew) | 87.8 mV; 71.9 % | tt | `make sigma` | schematic |

Three faults are planted and each was caught in that run: two DAC bits exchanged (fails the
DAC's mid-code row), the search's polarity inverted (fails the logic bench), and, in the
drawn core, BLA run for 130 um beside the latch's inverted clock (fails core_read with 16 of
32 reads wrong). The crossings of process, supply, temperature and passives that the corners
leave out are recorded in `doc/crossings.md`, and each design failure met on the way is in
`doc/failures.md`.

The plot below is the trim DAC's transfer over 20 mismatch samples at slow_cold, written by
`scripts/plot_trim.py` from the trim run (`make plots`), and the second is the drawn core
(`make layout-plot`).

![trim DAC at slow_cold](doc/plots/trim_slow_cold.png)

![puf_core layout](doc/plots/puf_core_layout.png)

### Run times

Each bench at one corner, in the CI run on 8 cores with both configurations side by side
(29.5 minutes in all).

| bench | time at one corner |
|---|---|
| read (7 us with the controller in d_cosim) | 5.5 to 7.3 min |
| cal (two calibrations and two ramps, 9.7 us) | 8.6 min |
| enrol | 7.3 min |
| supply (whole circuit, then the controller as standard cells) | 8.6 min |
| trim, one mismatch sample | 3.6 to 4.4 min |
| core_dc | 1.2 to 1.9 min |
| ota | 10 s |
| core_read on the extracted core | 2.4 min |

## Tools

The project needs ngspice 45 with its XSPICE Icarus bridge (ivlng), Icarus Verilog, Yosys,
Magic, netgen, KLayout and the kit sky130A under `$PDK_ROOT`, plus Python 3.11 with numpy,
scipy, matplotlib and pytest. It is signed off by `signoff`, the sign-off command installed
on the design machines, with two configurations: `signoff/bakpuf.toml` for the whole circuit
and `signoff/bakpuf_core.toml` for the drawn core. Only a last line of SIGNOFF PASS from
`signoff run` on a configuration is a sign-off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Commands

| command | what it does |
|---|---|
| `make demo` | the whole column at tt with the controller in d_cosim: calibration, enrolment of 16 cells, and normal reads of the kept cells |
| `make test` | pytest, then `signoff run` on both configurations side by side, with every bench and planted fault |
| `make layout` | the drawn core's GDS from `layout/puf_core.tcl`, under `build/layout` |
| `make crossings` | each block's shortest bench at slow_cold and three crossings, by hand |
| `make sigma` | mismatch of 256 cell pairs at tt, and the skew step that keeps 70 % of them |
| `make logic` | the controller's self-checking Icarus testbench |

`.ci/run` installs the Python packages, builds the d_cosim module, the synthesised controller
and the layout, runs `make test` and prints `signoff/pending`.
