# Design failures

Each failure met while building the column, with its cause and the fix that was taken.

## Reference pair stronger than a cell

- Symptom: the cal bench at tt put the flip point of cell 5 at 9.7 mV after a calibration
  against +6.3 mV injected at the reference pair, and at -15.3 mV against -9.7 mV. The
  search had nulled 1.54 times the injected offset.
- Cause: the reference pair was drawn at the cell's W/L of 2.8 with long devices. The
  0.15 um cell is velocity-limited, so at 5 uA the long device had 1.54 times its gm
  (DC sweep of both devices with their source at 0.3 V). An offset nulled at the pair's
  gates then reaches a cell's gates scaled by that ratio, and so does the pair's own
  mismatch.
- Fix: units of W/L = 0.72 (6.0/8.33, still about 100 um2 a device). The DC gain from the
  pair's gates to the bit lines is then 0.985, 1.003 and 1.027 times a cell's at tt,
  slow_cold and fast_hot (operating points of the pair, a cell, the preamplifier, the DAC
  and the latch, with the lvt cascodes below).

## Read figures counted DVALID edges

- Symptom: the first read bench run reported 1 read back out of 40.
- Cause: DVALID stays high through back-to-back reads, so counting its rising edges
  undercounts.
- Fix: DVALID and DOUT are sampled once a cycle, half a cycle after the edge that follows
  each read, and the set of answered cycles must equal the schedule.

## Read time of a repeated cell

- Symptom: with the word lines summed into one trace, reads of the same cell in two
  successive cycles showed no word-line edge and had no start time.
- Cause: a cell read again keeps its word line high.
- Fix: each word line is saved on its own. A read starts at the selected word line's rising
  edge, or at the gate step when the line was already high.

## Loop gain without a unity crossing

- Symptom: the OTA bench interpolated the phase at 0 dB by hand, and when a sweep was cut
  short it extrapolated and still printed a margin.
- Cause: no check that the crossing existed.
- Fix: `meas ... when loop_db=0` on the combined loop gain, whose failure voids the run, and
  `pm_deg` taken from the three states only when all three were measured.

## Clock-gate latches lost their reset in synthesis

- Symptom: with the SystemVerilog frontend `read_slang`, the reset of the clock-gate
  latches was folded into their enables and mapped to plain latches with a glitch path.
- Fix: the controller is read with Yosys's Verilog frontend (`read_verilog -sv`).

## Reference pair out of saturation

- Symptom: over 20 mismatch samples of the trim bench at slow_cold, the reference pair's
  own offset spread from -10.7 mV to +12.1 mV (sigma 5.2 mV), and the search, which reads
  that pair, landed on codes that left up to 9.9 mV on a matched cell. Two samples sent the
  search to code 0 and code 31.
- Cause: with minimum nfet_01v8 cascodes the pair had about 0.15 V across it and was out
  of saturation, so the cascodes' own mismatch (49 mV in one sample) set its current.
- Fix: nfet_01v8_lvt cascodes of 4/0.5, which leave the pair about 0.35 V at every corner
  (operating point at tt, slow_cold and fast_hot). With this, the DAC units below and the
  pair's units still at W/L 0.82, the same 20 samples gave a reference offset within
  -1.27 mV and +0.87 mV (sigma 0.53 mV) and a replayed search residual of at most 1.5 mV.

## DAC steps at the major transitions

- Symptom: in the same 20 samples the largest code step reached 4.4 mV against a mean LSB
  of 1.0 mV.
- Cause: the 0.42/4 sink units ran deep in weak inversion at 45 nA, where their threshold
  mismatch turns into a large current mismatch.
- Fix: units of 0.42/12. The largest step fell to 2.5 mV and the smallest is 0.94 mV.

## Starved bit line at slow_cold

- Symptom: at slow_cold 8 of the 32 reads at +3 mV and -3 mV failed, each one right after
  a read at -150 mV or +150 mV. The bit lines were still 145 mV apart, the wrong way, when
  the latch decided.
- Cause: the bleed carries about three quarters of each branch, so a bit line driven to
  VDD by a full-steer read is pulled back only by the diode's share.
- Fix: sa_latch shorts the bit lines through an lvt transmission gate once either side has
  regenerated, until LCLK resets it with the next cell selected. The read bench then had
  no error at any corner.

## Power-down current of the controller

- Symptom: the supply bench at tt gave 0.92 uA in power-down with CLK running, against
  the 200 nA of the stretch row. Before that, an ideal 10 uA bench source on IBIAS drove the
  open pin to about 200 V and put 9.8 uA through the off switch's junction.
- Cause: EN held the controller in reset but its synchroniser flops, clock-gate latches and
  the gates on CLK still toggled. The IBIAS figure was a bench fault.
- Fix: `CLK & EN` clocks the whole controller, and the bench feeds IBIAS from a pfet mirror
  on its own supply, whose pin current is added to the supply figures. The same bench then
  gave 15.6 nA.

## A calibration that misses made the cal bench crash

- Symptom: with the DAC's bits 0 and 4 exchanged (planted fault), the ramp after the
  calibration never flipped, the post script stopped with an error, and signoff counted the
  crash as no catch.
- Fix: a ramp that never flips gives a residual of half a step past its end, with its sign,
  which is a bound on the offset. The fault then failed offset_after_cal with 8.1 mV.

## Bit-line gain collapsed when hot

- Symptom: at fast_hot 3 mV at the cell gates gave only 4.6 mV at the latch when it decided
  (read bench, `bl_decision_min_mv`, schematic), and a DC operating point gave a gain of 3.7.
- Cause: the bleeds were copies of the 2.5 uA PMOS reference, about 94 % of a branch at tt
  but more than the whole branch at 125 C, so the 0.42/0.35 lvt diodes carried 0.1 to 0.9 uA
  in weak inversion. At 125 C their Vsg was 0.18 V and the bleeds ran in triode with the bit
  lines at 1.8 V of 1.98 V.
- Fix: a local replica sets the bleeds from the tail's own unit (four NBIAS units into 16
  bleed fingers, 19 fingers a bleed), so the diodes carry a fixed share of the branch, and the
  diodes are 1.2/1.5, near strong inversion. The DC gain is then 8.0 to 10.3 over the three
  corners (`core_dc`).

## A wide device is not nineteen fingers

- Symptom: the first replica-biased bleed carried 4.13 uA where 19/8 of the replica's 2 uA
  was meant (`core_dc` at tt, operating point).
- Cause: the bleed and its replica were written as single devices of 11.4 um and 4.8 um, and
  the kit's models are binned by width, so the two do not scale.
- Fix: every bleed and replica finger is its own 0.6 um device in the schematic, as drawn.

## Gain lost when a cell's gates sit 120 mV high

- Symptom: at slow_cold the reads that the read bench makes with the gates' common mode
  120 mV above the ladder's gave 11.7 mV at the latch for 3 mV, against 40 mV or more at
  -120 mV. A DC sweep at the same points gave a gain of 5.3 against 6.4 at the nominal common
  mode.
- Cause: the common source CS follows the gates, and with nfet_01v8 cascodes the pair's drains
  sat at 0.44 V, leaving the pair 0.13 V across it. The tail also took more current there,
  which the diodes had to carry.
- Fix: nfet_01v8_lvt cascodes raise the pair's drains to 0.56 V at slow_cold.

## Half an LSB on every read

- Symptom: with no mismatch the calibration ends on code 15 or 16, and each read then carries
  about 0.7 mV of offset at slow_cold, which took a quarter of the decision margin.
- Cause: every code leaves an odd number of DAC units between the sides, so a balanced
  amplifier is always half an LSB off after the search, and the LSB was 1.4 mV.
- Fix: the DAC's unit is 36 nA (28 diode units), an LSB of about 1.1 mV, which keeps a range
  of 15.5 LSB each way.

## Bit lines unsettled at the decision on the drawn core

- Symptom: with the extracted core the read bench gave 14.6 mV at the latch for 3 mV at
  slow_cold and 3.9 mV at fast_hot, against 17.4 mV and 19.9 mV on the schematic, and the
  +3 mV and -3 mV reads at fast_hot differed as if 2.3 mV of offset were left. A DC sweep of
  the same extracted core gave the schematic's gain and offset to within 0.01 mV.
- Cause: the drawn bit lines carry about 70 fF of wire each, five times the estimate, so
  with a gain of 8 their time constant is about 18 ns and a decision 25 ns after the word line
  caught them part way.
- Fix: a read holds its word line for two cycles and the latch decides at the second falling
  edge, 75 ns after the word line. The search reads the reference pair on the same timing
  with three votes a bit, so calibration still ends at cycle 49. The extracted core then gave
  17.4 mV at slow_cold and 19.3 mV at fast_hot.

## A logic bench read with no defined answer

- Symptom: with three votes a bit the logic bench failed one noisy SKP read of cell 7.
- Cause: the bench put cell 7 at -30.5 mV, 0.5 mV from the threshold of a +30 mV skewed read,
  under 0.3 mV rms of decision noise, so its expected bit was not defined. Five votes had
  passed it by chance.
- Fix: the bench's cell offsets keep every read, skewed ones included, 3 mV or more from the
  threshold, as its comment already claimed.

## Trim runs lost to split log lines

- Symptom: 8 of 20 mismatch samples of the trim bench stopped with a garbled line such as
  `flip exchanged 10Note: Starting dynamic gmin stepping`.
- Cause: ngspice writes its notes to stderr unbuffered and its echo to stdout buffered, and
  with both in one file a note could land inside an echoed flip line. The settled preamplifier
  needs gmin stepping at about half of its operating points at slow_cold, so notes became common.
- Fix: the bench keeps ngspice's two streams in separate files, parses the flip lines from
  stdout only and scans both for errors.

## A larger diode did not reduce the untrimmed offset

- Symptom: over 20 mismatch samples at slow_cold the untrimmed offset had a sigma of
  1.95 mV, of which the trim bench gave the preamplifier's DC share a sigma of 2.15 mV and
  the latch's 1.16 mV, so the trim range of 8.9 mV on its nearer side was only 4.56 sigma.
- Cause: not found. Diodes of four times the area at the same W/L (two 1.3/3 fingers a
  side, with an n-tap row added for LU.3) left the preamplifier's share of the first four
  samples within 0.5 mV of what it was, so the diodes are not its main source. The bleeds'
  0.6 um fingers are the next suspect, and the DAC's two half groups at code 16 the third.
- Fix: none taken. The diodes stay 1.2/1.5, and the trim rows hold the range at 4.5 times
  the measured spread.
- Later finding: a paired run on the same 20 draws gives the diode loads 1.21 mV of the 2.28 mV
  spread and halves their share at four times the area (below), so the four samples compared
  here did not show it.

## Reference pair matched in voltage gain but not in transconductance

- Symptom: the cal bench on the extracted core leaves 1.125 mV at slow_cold against the
  project's 1 mV, with the sign of the injected offset (+1.125 mV after +6.3 mV, -1.125 mV
  after -9.7 mV), while the DC gains from the pair's gates and from a cell's gates to the bit
  lines agree within 1.3 % there.
- Cause: the reference pair is long and has no halo, so its source (CS) sits at 0.435 V where
  a cell's sits at 0.257 V at slow_cold. The tail sink then carries more current in the search
  than in a read, the diodes take the difference, and the bit-line load falls by 7 %. A DC
  sweep of the flip point at codes 16 and 17 in each mode, which does not depend on the load,
  gives the pair 1.085 times a cell's gm at slow_cold, 1.020 at tt and 0.942 at fast_hot. An
  offset nulled at the pair reaches a cell scaled by that ratio. In the slow_cold run the
  first search also balanced 0.46 LSB from its final code, which is the rounding bound.
- Fix: none that meets the row. Units of 6.0/8.6 instead of 6.0/8.33, which centre the ratio
  between slow_cold and fast_hot (1.076 and 0.933 in the same sweep), changed no decision of
  either search and left 1.125, 0.375 and 0.375 mV at slow_cold, tt and fast_hot, so the pair
  stays at 8.33. With a rounding bound of half an LSB (0.52 mV at slow_cold) and a ratio that
  spans 14 % over the corners, the worst case of the bench's +-9.7 mV injection is about
  1.2 mV for any single length of the pair.

## The flow bench refused a second routing pass

- Symptom: with the controller's clock-gate cells the flow routed cleanly, and the flow bench
  stopped with "2 counts under detailedroute__route__drc_errors".
- Cause: after the antenna repair ORFS routes again and appends that pass's metrics to the
  same file, so the final violation count appears once a pass.
- Fix: the bench takes the last pass's count, which is the routed design's, and its tests give
  two passes in both orders.

## Controller outputs stuck in d_cosim

- Symptom: once MASK and KEY were added to the d_cosim wrapper, the enrol bench at tt saw no
  CAL_DONE and no latch clock, and LCLK sat at 0 V although the reset holds it high.
- Cause: the Icarus shim of d_cosim passes one 32-bit word of each port, and the single output
  port had grown to 64 bits. Every output above bit 31 kept its first value.
- Fix: the wrapper gives the outputs three ports of 30, 17 and 17 bits, in the order of the deck's
  output vector. A short deck of the wrapper alone then showed ENROL_DONE after 66 cycles and
  KEY equal to the MASK_IN given with every decision at 1.

## Supply bench past signoff's time-out

- Symptom: in the CI run at 4cd3775 the supply bench had not finished after 30 minutes, so
  supply_read gave no value and the configuration failed.
- Cause: the synthesised controller grew to 286 cells, and its stand-alone run at reltol 1e-4
  through calibration, idle and eight reads (76 cycles) took about 22 s a cycle. It started
  late, behind the trim bench's 20 samples.
- Fix: the supply bench runs the controller at reltol 1e-3 through calibration, idle and reads
  for its currents and the CAL_DONE check, and the calibration at 1e-4 moved to the margin bench
  (`make ctrl-margin`), which is run by hand and recorded.

## Bit lines under 0.8 V at 3 sigma of mismatch

- Symptom: over 20 mismatch samples of core_dc at slow_cold on the extracted core, the
  bit-line common mode at the selected cell's flip point was 0.836 V on average with a sigma
  of 29 mV and a lowest sample of 0.806 V, so about 0.75 V at 3 sigma against the project's
  0.8 V. The gain spread from 6.3 to 12.7 with it. The corner runs, which have no mismatch,
  gave 0.838 V and showed nothing.
- Cause: each diode load carries half the tail and half the DAC minus a bleed set to 95 % of
  half the tail, so its 0.8 uA is the difference of two nearly equal mirrored currents. A
  probe of the schematic at slow_cold with the reference pair selected gave the diodes
  0.77 uA with a sigma of 0.115 uA: about 0.085 uA from the tail's own units and 0.11 uA on
  each bleed from the replica's four units and its 16 fingers of 0.6/2. A lower bleed share
  does not help, because the gain is roughly the branch current over the diode current and
  falls below 5 near 1 uA.
- Fix: the replica has eight tail units and 32 bleed fingers, and every bleed and replica
  finger is 0.6/4, which halves the bleeds' spread (0.065 uA in the same probe). The diode
  loads are two 0.8/1.5 fingers a side instead of two 0.6/1.5, which lifts the bit lines by
  25 mV and spends a tenth of the gain. The same 20-sample run then gives 0.870 V on average,
  a sigma of 20 mV and a lowest sample of 0.840 V, with the gain from 5.73 to 12.0. Two rows
  hold the level and the gain in each of the 20 samples, and core_dc became a bench of
  operating points so that a sample takes seconds. The tail's own units remain the largest
  term.
- The lower gain costs read margin. `signoff sim signoff/bakpuf.toml read --corner
  slow_cold,fast_hot` on the extracted core at 1a5416c gives 0 sign errors, a read time of
  79.3 ns, a bit-line level of 0.856 V at the decision, and a decision margin of 15.7 mV at
  slow_cold, 15.6 mV at fast_hot and 15.1 mV at ff, 1.62 V, 125 C, against 15 mV (17.4 and
  17.8 mV before). The replica adds 4 uA to the supply current.

## Schematic latch unlike the drawn one

- Symptom: the latch's input pair, its cross-coupled pairs and the reference pair's cascodes
  were single devices in the schematics and two fingers each in the layout, and LVS still
  matched because netgen merges parallel devices.
- Cause: the kit bins its models by width, so two 2/0.5 lvt fingers carry 14 % less current
  than one 4/0.5 at ss, -40 C. The trim and model benches, which place the schematics,
  described another latch than the extracted core.
- Fix: every device that the layout splits is written as its fingers (the cascodes with their
  shared drain), and LVS matches device for device.

## Latch clock coupled into one bit line

- Symptom: in the extracted core CLKB coupled 0.403 fF into BLA and 0.145 fF into BLB, about
  4 mV of kick at the bit lines at every decision, which the trim had to absorb.
- Cause: the tail's clock line ran in the channel below the input pair next to INA and only
  from the clock riser to the axis, so INB was far from it and the right half had no clock.
- Fix: a VSS line now lies between the input lines and the clock, and the clock line reaches
  as far right of the axis as left. The extracted coupling is 0.142 fF into BLA and 0.146 fF
  into BLB (core_read at slow_cold, extracted core), and core_read prints it.

## Ladder feed at the edge of saturation

- Symptom: at slow_cold the ladder's feed had Vsd 0.148 V against a Vdsat of 0.138 V and gave
  9.27 uA instead of 10 uA, so the skew step and the gate-line levels moved there.
- Cause: the string puts VCASC near 1.47 V at 1.62 V, and the 5/2 units ran at Vdsat near
  0.14 V.
- Fix: feed and reference units of 20/2, Vdsat 0.078 V against Vsd 0.125 V. The feed gives
  9.62 uA at slow_cold (ota bench, schematic bias and ladder, Vdsat from the operating point of
  its deck). The rest of the loss is the feed's output conductance against a
  reference diode at 1.28 V, and the OTA bench holds the ladder current between 9.5 and 10.5 uA.

## Untrimmed offset wider once the latch was written as fingers

- Symptom: in the CI run at 04de7de the untrimmed offset over the trim bench's 20 samples at
  slow_cold had a sigma of 2.28 mV against the project's 1.95 mV (1.946 mV before), with the
  trim range still 10.33 mV on its near side. The latch's share of the offset spread by
  1.54 mV sigma at the gates, where two samples with the single-device latch had both given
  0.74 mV.
- Cause: the spread is real and has three main sources. We shifted the threshold (delvto) of
  every device of sa_preamp, trim_dac and sa_latch by +10 mV and -10 mV in turn, in the trim
  bench's own deck at slow_cold with mismatch off, and bisected the flip point at codes 15 and
  16 to 0.001 mV. These sensitivities, summed over each sample's own threshold draws, predict
  the untrimmed offset of the 20 samples with a correlation of 0.994 (sigma 2.34 mV against
  2.28 mV measured, schematic, scratch copy at 5c48e62). Over the same draws the shares are:
  - the latch's input pair, 1.38 mV (0.11 mV at the gates for 1 mV on one finger)
  - the lvt diode loads, 1.21 mV (0.065 mV per mV)
  - the bleeds, 0.72 mV (0.032 mV per mV, 38 fingers)
  - the latch's cross-coupled nfets, 0.23 mV
  - the cross-coupled lvt pfets, 0.02 mV (0.0005 mV per mV, so not the cause)
  - the DAC, 0.05 mV, because codes 15 and 16 put every bit on opposite sides.

  With the kit's matching coefficients in place of the draws the same sensitivities give an
  expected sigma of 1.93 mV, so the design sits at its row and the CI figure is a high draw.
- First attempt, not landed. Resized devices keep their mismatch
  draws in the same order, so each candidate was scored on the CI's own 20 draws (first figure)
  and by its expected sigma (second), with the sensitivities of the changed groups simulated again:

  | change | CI's 20 draws, predicted | expected |
  |---|---|---|
  | as landed | 2.34 mV | 1.93 mV |
  | input pair fingers 2/1.0 | 2.20 mV | 1.85 mV |
  | input pair fingers 2/2.0 | 2.12 mV | 1.80 mV |
  | input pair fingers 4/0.5 | 2.20 mV | 1.85 mV |
  | diode fingers 1.13/2.12 | 1.97 mV | 1.64 mV |
  | diode fingers 1.39/2.6 | 1.77 mV | 1.49 mV |
  | diode fingers 1.6/3 | 1.66 mV | 1.41 mV |
  | diode fingers 2/3 | 1.69 mV | 1.44 mV |
  | diode fingers 1.13/2.12, bleed and replica fingers 1.2/8 | 1.84 mV | 1.49 mV |

  A larger or longer input pair raises its own sensitivity or the diodes' (0.11 to 0.17 mV per
  mV at L = 2 um), so it gains little. The diodes gain most, but a longer lvt pfet has a higher
  threshold (0.621 V at L = 1.5 um and 0.641 V at 3 um, ss, -40 C). Schematic runs of read and
  core_dc at slow_cold and fast_hot (`signoff sim --schematic`) gave:

  | diode fingers | margin, slow_cold | margin, ff 1.62 V 125 C | bit lines at the flip point, lowest of 20 samples |
  |---|---|---|---|
  | 0.8/1.5 (as landed) | 15.57 mV | 15.01 mV | 0.835 V |
  | 1.4/2.6 | 15.41 mV | 16.13 mV | 0.812 V |
  | 1.6/3 | 15.47 mV | 16.37 mV | 0.808 V |
  | 2/3 | 14.40 mV | 15.01 mV | 0.826 V |

  The extracted core's lowest sample in the CI run at 7e9a0a0 (0.826 V) sat 9 mV under the
  as-landed schematic, so 1.6/3 would leave about 0.80 V against the project's 0.8 V on the
  drawn core, and 2/3 misses the 15 mV margin. Drawn at 1.6/3 the core still matched in LVS
  and passed core_read, but the wider diode row left p-diffusion more than 15 um from an n-tap
  (LU.3) in 16 places, and the planted layout fault shorted BLA to VSS on the new geometry. The
  diodes stay 0.8/1.5. The next attempt needs about 30 mV more bit-line level at slow_cold for
  diodes of four times the area, or the latch's share lowered without loading the bit lines.
- A scratch deck run by plain ngspice, without the `.spiceinit` that signoff writes (it sets
  `ngbehavior=hsa`), draws other mismatch values from the same seed. Sample 1's deck gave a
  flip point of -5.98 mV at code 16 that way and -4.34 mV under signoff, so a scratch run
  must take that file along before its samples are compared with the bench's.
- Second attempt, landed at 78505e6: each bleed is 20 fingers, the whole of half the tail, and
  the diodes are two 1.6/3 fingers a side. At a cell's flip point a diode then carries half
  the DAC's sum (0.46 uA at slow_cold in an operating point of core_dc, schematic) instead of
  about 0.77 uA, half the tail and half the DAC less a 4.75 uA bleed. Its gm falls, so the
  gain rises from 6.9 to 9.0 at slow_cold and the latch's and the diodes' shares at the gates
  fall with it, and its Vsg falls, so the bit lines rise by 33 mV at slow_cold and give back
  the 27 mV that the longer diodes take. The tail's and bleeds' mismatch still moves the
  diode's current, now by a larger fraction, and the lowest gain of core_dc's 20 samples is
  6.49 (schematic). Each step, from `signoff sim` on scratch copies with the netlists of
  78505e6 (schematic, except the last row, on the core extracted by Magic):

  | change | trim_offset_spread, 20 samples | lowest bit lines, core_dc's 20 samples | margin slow_cold | margin ff 1.62 V 125 C |
  |---|---|---|---|---|
  | as landed before | 2.28 mV | 0.835 V | 15.57 mV | 15.01 mV |
  | bleeds of 20 fingers | 1.35 mV | 0.856 V | 19.89 mV | 14.69 mV |
  | bleeds of 20 fingers, diodes 1.6/3 | 1.12 mV | 0.828 V | 19.78 mV | 19.81 mV |
  | the same, extracted core | (schematic) | 0.836 V | 19.33 mV | 17.99 mV |

  The bleeds alone lose decision margin at ff, 1.62 V, 125 C, for a reason not examined, and
  the longer diodes give it back. The extracted rows draw other mismatch values, because
  extraction renumbers the devices. With the kit's matching coefficients in place of the
  draws, the sensitivities simulated again on this design give an expected sigma of 1.22 mV
  (1.93 mV before): the latch's input pair 0.77 mV, the bleeds 0.76 mV, the diodes 0.54 mV and
  the cross-coupled nfets 0.21 mV. The 16 % standard error of a 20-sample sigma then leaves
  the row's 1.95 mV more than three standard errors away. In the layout the bleeds' n-well
  grew to 34 um, so an n-tap strip across it between the middle rows keeps LU.3, and the
  planted layout fault's route runs 1.6 um lower, under the latch, which moved down by the
  taller diode rows (at the old height it shorted BLA to VSS).
- The exchanged reference cascodes and the DAC's end-check sink, added later, change every
  sample's draws. The clean-clone CI run at eacb475 gives the row 1.43 mV over its 20 samples,
  within the spread that the expected sigma of 1.22 mV allows.

## CAL sink short of half a step

- Symptom: in the trim bench's 20 samples at slow_cold the CAL sink moved the flip point at
  code 16 by 0.16 to 0.55 mV against half an LSB of 0.41 to 0.56 mV, so the search's
  truncation seemed only partly turned into rounding.
- Cause: mostly the bench's resolution. Each flip point is bisected ten times over 80 mV, to
  0.078 mV, and the shift is the difference of two of them. With the front end of 78505e6 the
  same bench gives 0.47 to 0.63 mV against half LSBs of 0.44 to 0.58 mV, in steps of 0.078 mV.
  Bisected 18 times instead (a scratch deck per sample, built from the bench's own deck with
  only the straight flips at codes 15, 16 and 17 and the CAL flip at code 16), samples 1 to 8
  give a CAL shift of 0.42 to 0.59 mV, 0.81 to 1.08 times half the mean step from code 15 to
  code 17. What remains is the CAL unit's own mismatch against the units that switch at code
  16, about 6 % for one 0.42/12 unit at 36 nA, and the step's own DNL. The old front end's
  steps around code 16 spread from 0.31 to 2.4 mV in the same 20 samples, which widened the
  earlier figure.
- Fix: none needed. The CAL sink is one unit on IDB, half a code step by construction, and
  the search's rounding error from it is under 0.1 mV in the eight samples.

## A failing logic bench gave signoff no figures

- Symptom: once `make logic` failed on a failing testbench, `signoff sim` of the logic bench on
  a copy with the search_polarity fault applied reported logic_bench and logic_reset as not
  measured ("the command of bench logic exited with 2"), although the testbench had printed
  failures = 79.
- Cause: signoff voids every figure of a bench command that exits non-zero, so the planted
  fault would have shown as an error and not as a missed row.
- Fix: the bench runs `make logic-figures`, which prints the same figures and fails only when
  vvp fails or a figure is missing. A patched copy at 3847a63 then gave logic_bench missed at
  79 and logic_reset met at 0, and `make logic` still fails on it.

## Supply bench's SA pattern would have failed the two-search calibration

- Symptom: with the two-search controller, the supply bench's stand-alone run would have
  ended calibration with CAL_FAIL set, so its eight reads would all have been refused and the
  read window would have counted no latch clocks.
- Cause: the deck's SA toggles every cycle, and every search read decides on an even edge of
  that deck, so all 18 reads saw the same level. Both searches ended at the same end of the
  range, which starts the end check, and the check read the wrong way too.
- Fix: SA now changes phase at edge 39, between the searches, so the straight search ends at
  code 0 and the exchanged one at code 31. The mean is code 16 with CAL high and needs no end
  check. The pattern was checked in Icarus against the RTL at f640325 (CAL_DONE at edge 56,
  18 latch clocks), and the bench itself has not been run since.

## Controller over its cell budget

- Symptom: `make ctrl-spice` at f640325 gives 401 cells against the budget line of 300.
- Cause: the second search keeps the first code (5 flip-flops), and the exchange, end-check
  state, WLX, END and CAL_FAIL add six more. The 6-bit sum, the rounded mean and the end
  comparison add about 90 gates.
- Fix: the calibration phase is now read from WLR, WLX, END and CAL_DONE, the settle count
  and the straight code are kept in the command's cell counter, and the bit under test is the
  lowest set bit of CODE. The three reads of a bit are counted above the latch's read flag,
  and the count skips ahead when the first two agree, so one flip-flop holds the last result
  for the vote and for the enrolment's read at +s. SKP marks the enrolment's read at -s.
  `scripts/synth_ctrl.sh` now gives 300 cells (83 flip-flops, 5 dlclkp_1, 5 TRIM buffers),
  and `make logic` passes unchanged. An unbounded equivalence check (SymbiYosys, abc pdr, a
  scratch setup that is not part of the project) against the RTL at 0b87afc found no
  difference at any output. `make flow` routes without
  violations, with setup and hold slack of 5.065 and 0.230 ns at the slow corner and 8.213
  and 0.221 ns at the fast corner.
- Note: the count is sensitive to how the RTL is written. Rewrites with the same logic moved
  it between 300 and 312 cells, so a later edit of the controller should be checked against
  the budget again. The signal read_cell is no longer used, and removing it, or decoding the
  word lines from it again, gives 305 cells, so it stays with a comment saying so.

## Layout fault's route against the latch's metal

- Symptom: after the exchanged cascodes and the WLX level were added to the reference pair,
  the core moved 0.55 um down, and the planted bitline_beside_latch_clock patch drew its BLA
  route 0.3 um from met3 under the latch (met3.2 in KLayout and Magic). signoff still counted
  the fault as caught on core_read, but the patch's first lines claim that DRC and LVS pass.
- Cause: the patch gives the route's lowest y as an absolute coordinate, and the latch below
  it had moved.
- Fix: the route runs at -133.55 um, the same distance under the latch as before. DRC and LVS
  of a patched copy pass, and the fault is caught.

## Supply read deck left at the old calibration length

- Symptom: `signoff sim signoff/bakpuf.toml supply --corner tt` stopped with "read.txt: run
  ended at 4625.0 ns" once the first read of the column benches moved from 52 to 58 cycles
  after the release.
- Cause: `benches/supply_read.sp` is a plain deck whose clock, controls and stop were written
  from `schedule()` with the old calibration length, and the script measures against the
  schedule as it is now. Nothing compared the two.
- Fix: the deck's controls and stop were written again from the schedule, and a test now
  asserts that every control line and the stop of the deck match `schedule()`.

## Controller run lost its sequence at reltol 1e-3

- Symptom: the supply bench's stand-alone run of the synthesised controller (401 cells) at
  reltol 1e-3 reached CAL_DONE only after 69 cycles with 25 latch clocks, against 55 cycles
  and 18 clocks in the logic bench. The margin run of the same deck at 1e-4 (`make
  ctrl-margin`) gave 55 cycles.
- Cause: a tolerance artefact of the transistor-level run, not of the logic. The same deck
  cut at 60 cycles gave no CAL_DONE and 20 clocks at 1e-3, and CAL_DONE at edge 56 with 18
  clocks at 5e-4 (single runs in copies of the bench's run folder).
- Fix: the bench runs the controller at 5e-4, about 15 % slower than at 1e-3 (10.3 against
  9.0 minutes for 60 cycles alone).

## Read plot drawn from the wrong columns

- Symptom: the datasheet's plot of the first reads at slow_cold showed the bit lines as logic
  levels between 0 and 1.6 V.
- Cause: `scripts/plot_read.py` kept its own copy of the read deck's column order, and the deck
  had gained CAL_FAIL and REFUSED.
- Fix: the plot takes the order from the column benches' own list.

## Calibration searches at a higher CS than a read

- Symptom: with the reference pair's gates on GL, CS sat 0.06 V (fast_hot) to 0.18 V
  (slow_cold) higher during a search than under a matched cell. In eight mismatch samples of
  the trim bench at slow_cold, moving the pair's gates down by 0.177 V changed the amplifier's
  offset by -0.18 to +0.09 mV (sigma 0.09 mV, scratch copies of the deck, schematic).
- Cause: the pair's long units take their current at a lower gate-source voltage than a short
  cell. The tail sink's current follows its drain voltage, and the diode loads carry what the
  tail and the bleeds miss each other by, so the diodes' gain and the latch's share of the
  offset moved with CS.
- Fix: a second string in `skew_ladder` from a 2.5 uA copy of the bias reference, over a
  replica of one reference unit, sets VR, and the skew mux puts VR on the OTA's input while
  WLR or WLX is high. core_dc at slow_cold (schematic) gives 14.5 mV between the two CS
  levels. The rest is the cell's larger body effect.

## Latch noise beside the trim circuit landed on a regenerated state

- Symptom: the first trim run with read noise gave a latch noise of 820 to 940 mV at the gates
  in 7 of 20 samples and about 1 mV in the others, so the noisy replay's residual reached 16 mV.
- Cause: the evaluating latch that gives the input noise shared the trim deck's operating
  point. That point needs gmin stepping, which ran the latch into one of its regenerated
  states, and .noise then linearised a railed latch. The same latch alone at the same common
  mode converged straight to its balanced point (outputs 11 mV apart), but not with its
  inputs at 0.7 or 0.8 V.
- Fix: the latch is a second deck (`benches/trim_latch.sp`) that the trim deck loads as a
  second circuit for the noise analysis and then leaves, with a nodeset at half the supply on
  its outputs, which keeps the balanced point for inputs from 0.6 to 0.9 V. The bench checks
  that the latch's outputs lie within 0.1 V of each other, and fails otherwise.

## Model's m 10 % high

- Symptom: the agreement run with a current-factor step of +-5 % on a matched cell's pair
  shifted the transistors' decision threshold 9 % to 10 % less than m(T, V) times the step at
  -40, 25 and 125 C (0.504 mV apart at 125 C, against the limit of 1 mV).
- Cause: the column deck took gm as the change of the drain currents' imbalance over 1 mV either
  side of balance. The bit lines swing about ten times that input, and the cascodes pass less
  of the change, while a decision is taken with the bit lines balanced. A DC balance of the two
  drain currents with the same steps (a scratch run) gave the transistors' shifts within
  0.03 mV, so the difference lay in m.
- Fix: the column deck takes the two pair devices' own gm at balance. m fell from 78 to 70 mV
  at -40 C and from 105 to 93 mV at 125 C, and the agreement run gives 0.075 mV.
