# bakpuf

bakpuf is a physically unclonable key anchor for SKY130 (sky130A, 1.8 V devices). It holds
a device key in the random threshold mismatch of sixteen cells, each a cascoded pair of
minimum-size nfet_01v8 devices. One shared sense amplifier reads the column. Its offset is
trimmed by a 5-bit current DAC after every reset, and cells that might flip are dropped at
enrolment by reading each one with its pair skewed by +30 mV and by -30 mV and keeping only
those that read the same both ways.

```
 IBIAS ─► bias ──NBIAS/PBIAS──► tails, bleeds, DAC reference, ladder feed
            │ EN cuts IBIAS and every mirror
            ▼ 10 uA
   skew_ladder (res_high_po) ─ VCASC ──────────────► wl_drv ─► WL[15:0], WLR
     TP = VC + 15 mV ─┐
     VC ─► gate_ota ──┼─ GL ──────────────────────┐
     TN = VC - 15 mV ─┘                           ▼ GR (VSS while WLR is low)
                   skew_mux ── GA, GB ─► 16 x puf_cell   puf_refpair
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

## Results

Every figure below is from a schematic simulation with junction areas and estimated wire
loads, run by `signoff sim signoff/bakpuf.toml BENCH` at the corner given, except where the
source column says otherwise. Corners are tt (1.8 V, 25 C), slow_cold (ss, 1.62 V, -40 C)
and fast_hot (ff, 1.98 V, 125 C). Rows that are not met yet, and parts not built yet, are
listed in `signoff/pending`.

| figure | limit | result | corner | run | source |
|---|---|---|---|---|---|
| sign errors of +3 mV and -3 mV reads, 16 cells | 0 | 0 | tt, slow_cold, fast_hot | read | schematic |
| read time, word line to settled output | at most 100 ns | 27.9 ns | slow_cold (worst) | read | schematic |
| lowest bit-line common mode during reads | (0.8 V in the plan) | 0.91 V | slow_cold | read | schematic |
| offset after calibration, at the cell gates | at most 2 mV | 1.63 mV | slow_cold (worst) | cal | schematic |
| cycles from reset release to CAL_DONE | at most 64 | 49 | every corner | cal | schematic |
| offset left by the best trim code, 20 mismatch samples | at most 2 mV | 0.58 mV | slow_cold | trim | schematic |
| offset left by the replayed 5-bit search, same samples | (none) | 1.59 mV | slow_cold | trim | schematic |
| offset before trim, same samples | (stretch, reported) | 0.75 to 8.2 mV | slow_cold | trim | schematic |
| reference pair's own offset, same samples | (none) | -1.27 to +0.88 mV | slow_cold | trim | schematic |
| DAC LSB and largest step, same samples | (none) | 1.16 to 1.58 mV, 2.66 mV | slow_cold | trim | schematic |
| OTA phase margin, worst of NORM, SKP and calibration | at least 55 deg | 83.5 deg | fast_hot (worst) | ota | schematic |
| supply current while reading, bench bias included | at most 100 uA | 55.6 uA | tt | supply | schematic |
| of which the synthesised controller | (none) | 13.0 uA | tt | supply | schematic, standard cells |
| supply current in power-down, clock running | at most 200 nA (stretch) | 15.6 nA | tt | supply | schematic |
| enrolment mask errors, offsets of 10 mV and 60 mV | 0 | 0 (8 of 16 kept) | tt | enrol | schematic |
| controller testbench failures and unknowns after reset | 0 and 0 | 0 and 0 | none | logic | RTL in Icarus |
| sigma X of the cell pair, 256 cells | (sets the skew) | 78.9 mV | tt | `make sigma` | schematic |

The figures come from one whole `signoff run signoff/bakpuf.toml` on these netlists, except
sigma X. The model rows (kept share, bit error rate over temperature and supply, agreement
with the transistors, correlation) and the controller's OpenROAD flow are not built yet, and
they stand in `signoff/pending` with the other parts still to come. The plot below is the
trim DAC's transfer over the 20 mismatch samples at slow_cold, written by
`scripts/plot_trim.py` from the trim run (`make plots`).

![trim DAC at slow_cold](doc/plots/trim_slow_cold.png)

## Tools

The project needs ngspice 45 with its XSPICE Icarus bridge (ivlng), Icarus Verilog, Yosys
and the kit sky130A under `$PDK_ROOT`, plus Python 3.11 with numpy, scipy, matplotlib and
pytest. It is signed off by `signoff`, the sign-off command installed on the design
machines. Only a last line of SIGNOFF PASS from `signoff run signoff/bakpuf.toml` is a
sign-off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

| command | what it does |
|---|---|
| `make demo` | the whole column at tt with the controller in d_cosim: calibration, enrolment of 16 cells, and normal reads of the kept cells |
| `make test` | pytest, then `signoff run signoff/bakpuf.toml` with every bench and planted fault |
| `make sigma` | mismatch of 256 cell pairs at tt, and the skew step that keeps 70 % of them |
| `make logic` | the controller's self-checking Icarus testbench |

`.ci/run` installs the Python packages, builds the d_cosim module and the synthesised
controller, runs `make test` and prints `signoff/pending`.
