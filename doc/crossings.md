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
enter it. signoff states every measured figure below as "on the schematic". From
5da2ab295c5622a87bf773de794866f2999a65bc on, the configuration holds the drawn `puf_core`
as `signoff/bakpuf.toml` does, so core_dc, ota, read and supply simulate the core extracted
by Magic and the other blocks from their schematics (each run's `cells.spice` shows which).
The trim bench places the reference pair, preamplifier, DAC and latch apart, so its figures
come from schematics.

## Results at 78505e6

The preamplifier's bleeds became the whole of half the tail and its diode loads two 1.6/3
fingers a side at 78505e6, so core_dc, trim and read were run again at slow_cold and the three
crossings from a clean export of 78505e68136a4741db73ccbde2457d346c3aa598 (`make -s build`, then the three `signoff sim`
commands of `make crossings`, with 3 cores, at a load of 6 to 9 on 8 cores). ota and supply
were not run again. The ladder, OTA and bias are unchanged, and the supply current rises by
the bleeds' extra 0.5 uA. core_dc and read simulate the core extracted by Magic, and trim the
schematics.

| block | bench | figure | limit | slow_cold | fast_hot_low_vdd | slow_cold_rc_low | fast_hot_rc_high | met |
|---|---|---|---|---|---|---|---|---|
| preamplifier and bit lines | core_dc | gain_min | >= 5 | 8.98 | 9.42 | 9.91 | 9.73 | yes |
| preamplifier and bit lines | core_dc | bl_common_min_v | >= 0.8 V | 0.868 V | 1.309 V | 0.881 V | 1.671 V | yes |
| preamplifier and DAC | core_dc | offset_code16_abs_mv | <= 1.5 mV | 0.55 mV | 0.73 mV | 0.56 mV | 0.73 mV | yes |
| sense amplifier and DAC | trim | offset_after_abs_mv, samples 1 and 2 | <= 2 mV | 0.55, 0.35 mV | 0.39, 0.34 mV | 0.42, 0.26 mV | 0.47, 0.12 mV | yes |
| sense amplifier and DAC | trim | range_near_mv, samples 1 and 2 | >= 8.8 mV | 15.6, 14.6 mV | 24.8, 21.4 mV | 15.9, 14.8 mV | 25.3, 21.5 mV | yes |
| whole column | read | sign_errors | 0 | 0 | 0 | 0 | 0 | yes |
| whole column | read | t_read_ns | <= 100 ns | 79.2 ns | 78.5 ns | 79.0 ns | 78.2 ns | yes |
| whole column | read | bl_decision_min_mv | >= 15 mV | 19.3 mV | 18.0 mV | 21.5 mV | 19.7 mV | yes |
| whole column | read | bl_common_decision_min_v | >= 0.8 V | 0.859 V | 1.304 V | 0.872 V | 1.670 V | yes |

Every binding figure meets its row at every crossing. The read's decision margin rose from
17.4 to 19.3 mV at slow_cold and from 17.8 to 18.0 mV at fast_hot_low_vdd, and at 1.62 V
fast_hot_rc_high gives 18.7 mV. As before, the trim bench's two-sample trim_offset_spread
(0.64 to 2.62 mV) is not the row's 20-sample figure.

## Results at 4c0bdd1

This is the set that closes the corners. ota was run from the work tree at 0696bb3, whose
netlists, benches and layout script give the same extracted core as 4c0bdd1, and trim, read
and supply from a clean export of 4c0bdd110b447917b1ebe32d36d6e2788304b26a. core_dc was run
again from the work tree at 7e9a0a0, after the preamplifier's bleed replica and diode loads
were resized, the latch was written as its fingers, the ladder feed was widened and the bench
became one of operating points. That run used `--samples 0`, because the bench's two sampled
rows are held at slow_cold alone, and four cores (`make crossings` runs it the same way). Its rows
come from it, and the other benches' rows still describe the earlier front end. The logs
are in `build/crossings/BENCH/spec/BENCH/CROSSING/` of each export or work tree.

| block | bench | figure | limit | slow_cold | fast_hot_low_vdd | slow_cold_rc_low | fast_hot_rc_high | met |
|---|---|---|---|---|---|---|---|---|
| preamplifier and bit lines | core_dc | gain_min | >= 5 | 6.87 | 7.16 | 7.26 | 7.37 | yes |
| preamplifier and bit lines | core_dc | bl_common_min_v | >= 0.8 V | 0.863 V | 1.310 V | 0.872 V | 1.670 V | yes |
| preamplifier and DAC | core_dc | offset_code16_abs_mv | <= 1.5 mV | 0.55 mV | 0.73 mV | 0.56 mV | 0.73 mV | yes |
| gate-line OTA | ota | pm_deg | >= 55 deg | 86.1 deg | 84.1 deg | 85.0 deg | 84.8 deg | yes |
| sense amplifier and DAC | trim | offset_after_abs_mv, samples 1 and 2 | <= 2 mV | 0.16, 0.23 mV | 0.10, 0.16 mV | 0.10, 0.14 mV | 0.31, 0.23 mV | yes |
| sense amplifier and DAC | trim | range_near_mv, samples 1 and 2 | >= 8.8 mV | 13.3, 15.5 mV | 21.8, 22.8 mV | 13.1, 15.1 mV | 22.4, 22.8 mV | yes |
| whole column | read | sign_errors | 0 | 0 | 0 | 0 | 0 | yes |
| whole column | read | t_read_ns | <= 100 ns | 79.4 ns | 78.5 ns | 79.1 ns | 78.2 ns | yes |
| whole column | read | bl_decision_min_mv | >= 15 mV | 17.4 mV | 17.8 mV | 17.4 mV | 19.5 mV | yes |
| whole column | read | bl_common_decision_min_v | >= 0.8 V | 0.829 V | 1.277 V | 0.835 V | 1.642 V | yes |
| whole column | supply | idd_read_ua | <= 100 uA | not run | 66.8 uA | not run | not run | yes |
| whole column | supply | idd_pd_na | <= 200 nA (stretch, tt only) | not run | 5628 nA | not run | not run | no |

No block stopped working at a crossing, and every binding figure meets its row. The smallest
margins are the read's decision margin at slow_cold (17.4 mV against 15 mV) and its bit-line
level at the decision (0.829 V against 0.8 V), both at the locked corner rather than at a
crossing. The read bench also ran each crossing at 1.62 V for the row
read_decision_margin_ff_low, which moves only fast_hot_rc_high (18.0 mV, 1.266 V).

Two printed misses are not misses of a row at these crossings:

- The trim bench's trim_offset_spread is the sigma of the untrimmed offset over the samples
  run, so with two samples it gives 2.5 to 3.6 mV against 1.95 mV. The row is held on 20
  samples at slow_cold, where CI gives 1.95 mV.
- The power-down current is 5628 nA at fast_hot_low_vdd, of which 4830 nA is leakage of the
  output buffers and 661 nA of the analog blocks. Its row is a stretch row specified at tt.

The replayed 5-bit search (search_residual_abs_mv) leaves up to 1.38 mV at
fast_hot_low_vdd and 1.25 mV at fast_hot_rc_high, where it ends one code from the best one
and the DAC step is about 1.6 mV. It has no row of its own. The calibration's residual on the
whole circuit is held by offset_after_cal and cal_residual at the locked corners.

## Earlier runs

The same target ran at e8192801ebe934d034baba4cedae8d802a046263 (schematics) and at
5da2ab2 (the first drawn core). Their figures agree with the table above where they were
judged, except that the read's decision margin at the fast crossings was 21.4 and 23.9 mV
before the read moved to two cycles. Three benches failed then, and were mended before the
set above:

- ota printed an operating point with `v(cs)`, which was no longer a net of the bench once
  the core was placed as `puf_core`. It now probes the bit lines.
- trim sent ngspice's standard output and error to one file, so a note about gmin stepping
  could land inside a printed flip point and the parser rejected the line. The streams are
  now split.
- supply expected five latch clocks in its controller window, where the search with
  two-cycle reads gives three.

## Run times

The times are wall-clock times on a machine that carried other simulations at the same time
(load of 3 to 7 on 8 cores).

| bench | runs | cores | set |
|---|---|---|---|
| core_dc | 4 | 4 | 8 s |
| ota | 4 | 3 | 23 s |
| trim | 8 | 4 | 9.9 min |
| read | 8 | 3 | 20.7 min |
| supply | 1 (three decks at once) | 3 | 11.9 min |
