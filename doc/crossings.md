# Corner crossings

The locked corners pair each process with the supply, temperature and passives that push it
the same way (slow_cold is ss at 1.62 V, -40 C with high resistors and capacitors, fast_hot
is ff at 1.98 V, 125 C with low ones). A crossing is a combination that the specification's
ranges allow but no locked corner holds, such as fast transistors at the lowest supply or
passives skewed against the transistors. We run each block's shortest bench once at
slow_cold and at three crossings, by hand and outside CI.

| crossing | process | VDD (V) | temp (C) | res, cap |
|---|---|---|---|---|
| slow_cold | ss | 1.62 | -40 | high |
| fast_hot_low_vdd | ff | 1.62 | 125 | low |
| slow_cold_rc_low | ss | 1.62 | -40 | low |
| fast_hot_rc_high | ff | 1.98 | 125 | high |

## Running them

`make crossings` runs every bench below through `signoff sim` on `benches/crossings.toml`.
That configuration includes `signoff/bakpuf.toml`, so the cells, benches, rows and limits are
the sign-off's own, and adds the three crossings. It is kept out of `signoff/` because CI
runs every configuration there. The target uses three cores, every deck runs one ngspice
thread, and the mismatch seeds are signoff's fixed ones.

- `signoff sim` refuses a single mismatch sample (`--samples 0, or 2 or more`), so trim runs
  samples 1 and 2 at each crossing.
- `--samples` also adds mismatch runs to benches that have no sampled row, so only trim is
  given it.
- `supply` runs at fast_hot_low_vdd alone.

Each set was run from a clean export of its commit, so that edits in the work tree could not
enter it. signoff states every measured figure below as "on the schematic". At
e8192801ebe934d034baba4cedae8d802a046263 every block was simulated from its schematic. From
5da2ab295c5622a87bf773de794866f2999a65bc on, the configuration holds the drawn `puf_core`
as `signoff/bakpuf.toml` does, so core_dc, ota, read and supply simulate the core extracted
by Magic and the other blocks from their schematics (each run's `cells.spice` shows which).

## Results at e819280

The logs are in `build/crossings/BENCH/spec/BENCH/CROSSING/`.

| block | bench | crossing | figure | limit | result | met |
|---|---|---|---|---|---|---|
| preamplifier and bit lines | core_dc | slow_cold | core_dc.gain_min | >= 5 | 7.66 | yes |
| preamplifier and bit lines | core_dc | fast_hot_low_vdd | core_dc.gain_min | >= 5 | 8.91 | yes |
| preamplifier and bit lines | core_dc | slow_cold_rc_low | core_dc.gain_min | >= 5 | 8.06 | yes |
| preamplifier and bit lines | core_dc | fast_hot_rc_high | core_dc.gain_min | >= 5 | 9.22 | yes |
| preamplifier and bit lines | core_dc | slow_cold | core_dc.bl_common_min_v | >= 0.8 V | 0.837 V | yes |
| preamplifier and bit lines | core_dc | fast_hot_low_vdd | core_dc.bl_common_min_v | >= 0.8 V | 1.269 V | yes |
| preamplifier and bit lines | core_dc | slow_cold_rc_low | core_dc.bl_common_min_v | >= 0.8 V | 0.847 V | yes |
| preamplifier and bit lines | core_dc | fast_hot_rc_high | core_dc.bl_common_min_v | >= 0.8 V | 1.628 V | yes |
| gate-line OTA | ota | slow_cold | ota.pm_deg | >= 55 deg | bench error, no figure | not measured |
| gate-line OTA | ota | fast_hot_low_vdd | ota.pm_deg | >= 55 deg | bench error, no figure | not measured |
| gate-line OTA | ota | slow_cold_rc_low | ota.pm_deg | >= 55 deg | bench error, no figure | not measured |
| gate-line OTA | ota | fast_hot_rc_high | ota.pm_deg | >= 55 deg | bench error, no figure | not measured |
| sense amplifier and DAC | trim | slow_cold | trim.offset_after_abs_mv | <= 2 mV | 0.156, 0.219 mV | yes |
| sense amplifier and DAC | trim | fast_hot_low_vdd | trim.offset_after_abs_mv | <= 2 mV | bench error in both samples | not measured |
| sense amplifier and DAC | trim | slow_cold_rc_low | trim.offset_after_abs_mv | <= 2 mV | 0.109, 0.141 mV | yes |
| sense amplifier and DAC | trim | fast_hot_rc_high | trim.offset_after_abs_mv | <= 2 mV | bench error in sample 1, 0.266 mV in sample 2 | not measured |
| whole column | read | slow_cold | read.sign_errors | 0 | 0 | yes |
| whole column | read | fast_hot_low_vdd | read.sign_errors | 0 | 0 | yes |
| whole column | read | slow_cold_rc_low | read.sign_errors | 0 | 0 | yes |
| whole column | read | fast_hot_rc_high | read.sign_errors | 0 | 0 | yes |
| whole column | read | slow_cold | read.t_read_ns | <= 100 ns | 28.2 ns | yes |
| whole column | read | fast_hot_low_vdd | read.t_read_ns | <= 100 ns | 27.8 ns | yes |
| whole column | read | slow_cold_rc_low | read.t_read_ns | <= 100 ns | 28.0 ns | yes |
| whole column | read | fast_hot_rc_high | read.t_read_ns | <= 100 ns | 27.7 ns | yes |
| whole column | read | slow_cold | read.bl_decision_min_mv | >= 15 mV | 17.4 mV | yes |
| whole column | read | fast_hot_low_vdd | read.bl_decision_min_mv | >= 15 mV | 21.4 mV | yes |
| whole column | read | slow_cold_rc_low | read.bl_decision_min_mv | >= 15 mV | 17.7 mV | yes |
| whole column | read | fast_hot_rc_high | read.bl_decision_min_mv | >= 15 mV | 23.9 mV | yes |
| whole column | supply | fast_hot_low_vdd | supply.idd_read_ua | <= 100 uA | 66.0 uA | yes |
| whole column | supply | fast_hot_low_vdd | supply.idd_pd_na | <= 200 nA (stretch, tt only) | 5455 nA | no |

No block stopped working at a crossing, and the logs of the failed benches agree. Every
binding figure that was measured meets its row, and the smallest margin is the read decision
margin at slow_cold (17.4 mV against 15 mV). Six results are open because their benches
failed, and none of them is counted as met. The power-down current misses its stretch row.

## Results at 5da2ab2

The same target was run again after the read was moved to two cycles with the decision 75 ns
after the word line. The logs are in `build/crossings_head/`.

| figure | limit | slow_cold | fast_hot_low_vdd | slow_cold_rc_low | fast_hot_rc_high | met |
|---|---|---|---|---|---|---|
| core_dc.gain_min | >= 5 | 7.69 | 8.50 | 8.09 | 8.79 | yes |
| core_dc.bl_common_min_v | >= 0.8 V | 0.838 V | 1.288 V | 0.848 V | 1.647 V | yes |
| ota.pm_deg | >= 55 deg | bench error | bench error | bench error | bench error | not measured |
| trim.offset_after_abs_mv | <= 2 mV | 0.156 mV, bench error | 0.117, 0.156 mV | bench error in both | 0.313, 0.234 mV | not measured |
| read.sign_errors | 0 | 0 | 0 | 0 | 0 | yes |
| read.t_read_ns | <= 100 ns | 79.4 ns | 78.5 ns | 79.1 ns | 78.2 ns | yes |
| read.bl_decision_min_mv | >= 15 mV | 17.4 mV | 17.8 mV | 17.4 mV | 19.5 mV | yes |
| supply.idd_read_ua | <= 100 uA | not run | bench error | not run | not run | not measured |

The read time now includes the 75 ns wait, and the decision margin at the fast crossings
fell from 21.4 and 23.9 mV to 17.8 and 19.5 mV. The smallest margin is still 17.4 mV at
slow_cold.

## Bench failures

**ota** (both commits). Every run prints `Error: &v(cs): no such variable` (at tt too, where
it was tried at e819280), and signoff voids it. The deck echoes an operating point that
includes `v(cs)`, and `cs` is no longer a net of the bench since the core was placed as
`puf_core`. The loop analysis itself
completes. At e819280 the logs give `pm_deg` of 86.2, 84.1, 85.0 and 84.8 deg at the four
crossings (84.7 deg at tt), with unity-gain frequencies between 7.6 and 27.5 MHz, and at
5da2ab2 they give 86.1, 84.1, 85.0 and 84.8 deg. These values were read from the logs and
were not judged by signoff.

**trim** (both commits). The bench's parser rejected a line such as
`flip exchanged 2Note: Starting dynamic gmin stepping`. The bench sends ngspice's standard
output and error to one file, so a note about gmin stepping can land inside a printed flip
point. The notes appear in every trim log, and which runs are hit differs between the two
sets (the fast crossings at e819280, slow_cold sample 2 and slow_cold_rc_low at 5da2ab2), so
the 20-sample rows in CI can fail the same way. The simulations themselves finished. With
those notes stripped from the logs, the bench's own parser gives the following, again not
judged by signoff:

| commit | crossing | sample | offset_after_abs_mv | search_residual_abs_mv | lsb_mv |
|---|---|---|---|---|---|
| e819280 | fast_hot_low_vdd | 1 | 0.109 | 1.406 | 1.55 |
| e819280 | fast_hot_low_vdd | 2 | 0.172 | 0.172 | 1.64 |
| e819280 | fast_hot_rc_high | 1 | 0.281 | 1.250 | 1.58 |
| 5da2ab2 | slow_cold | 2 | 0.195 | 0.195 | 1.09 |
| 5da2ab2 | slow_cold_rc_low | 1 | 0.117 | 0.742 | 0.99 |
| 5da2ab2 | slow_cold_rc_low | 2 | 0.156 | 0.156 | 1.06 |

**supply** (5da2ab2). The bench stops with `ctrl: 3 latch clocks, 5 expected`, at tt as well
as at fast_hot_low_vdd. It expects five latch clocks in its 27-cycle controller window, where
the search with two-cycle reads gives three.

Later commits change the ota, trim and supply benches, and these runs do not cover them.

## Other observations

- In sample 1 the trim search ends one code from the best one at every crossing, as in the
  open item cal_state_offset. It leaves 0.73 to 0.78 mV at ss and 1.25 to 1.41 mV at ff,
  where the DAC step is about 1.6 mV against about 1.0 mV at ss.
- The nearer end of the trim range (the smaller of `range_low_mv` and `range_high_mv` in
  magnitude) is 13.1 mV at its lowest (slow_cold_rc_low, sample 1), against the 10 mV of
  trim_range.
- The read bench's `bl_common_min_v` at slow_cold is 0.763 V at e819280 and 0.772 V at
  5da2ab2, below the 0.8 V of bitline_level (0.797 V and 0.813 V at slow_cold_rc_low). That
  row is defined on core_dc at zero input, so no row is missed.
- The power-down current at fast_hot_low_vdd is 5455 nA at e819280, of which 4830 nA is in
  the output buffers and 497 nA in the analog blocks. Its row is a stretch row specified at
  tt only.

## Run times

The times are wall-clock times on a shared machine that carried other simulations at the
same time (load of 3 to 10 on 8 cores), so they run longer than on an idle one. Both sets
used three cores.

| bench | runs | time per run, e819280 | set, e819280 | time per run, 5da2ab2 | set, 5da2ab2 |
|---|---|---|---|---|---|
| core_dc | 4 | 45 to 111 s | 2.6 min | 51 to 125 s | 2.8 min |
| ota | 4 | 8 to 11 s | 18 s | 10 to 14 s | 23 s |
| trim | 8 | 339 to 501 s | 22.5 min | 308 to 604 s | 19.9 min |
| read | 4 | 789 to 841 s | 27.2 min | 309 to 437 s | 11.5 min |
| supply | 1 (three decks at once) | 394 s | 6.7 min | 455 s | 7.6 min |
