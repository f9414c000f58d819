Design review
=============

The plan was reviewed before design work by readers who had no part in it and who were
given only the requirements and the plan. They worked cases by hand from the kit's model
cards and ran no simulation. A second reading of the plan and the specification added two
more cases (S1, S2). Every case below held for the plan as written. The table gives the
fix that was taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 28 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain lvt diode load needs about 0.6 V of overdrive for a gain of 4, so the bit
       lines fall near 0.45 V at slow_cold and the latch's NMOS inputs stay off.
     - blocks read_sign at slow_cold
     - A pfet_01v8 bleed from PBIAS carries most of each branch and the lvt diode the rest,
       so the bit lines stay near 0.8 V or above at every code.
     - read bench (bit-line common mode printed, some reads after a 150 mV read)
   * - R2
     - The search reads only the reference pair, so the pair's own offset lands in every
       cell and a figure taken at its gates cannot see it.
     - blocks offset_trimmed_mc as an honest figure
     - The reference pair is about 100 um² a device, drawn at the W/L that gives a cell's
       gm, with wide lvt cascodes that keep it saturated. The trim bench takes the
       half-difference of the flip points with the pair's drains straight and exchanged, and
       replays the search on the straight ones. Settling before the search is 16 cycles for
       the large gate load.
     - trim bench, ota bench (calibration load)
   * - R3
     - Clearing a bit on a majority of 1 ends on the largest code that reads 0, which
       leaves up to one LSB instead of half of one.
     - degrades margin
     - The DAC sinks one extra unit from side B while CAL is high, so the search rounds.
     - cal bench, logic bench (final code against the ideal code)
   * - R4
     - Corner runs have no mismatch, so the search always nulls zero and a DAC with two bits
       exchanged still passes offset_after_cal.
     - blocks offset_after_cal as a test
     - The reference pair's gates are ports, and the cal bench injects +6.3 mV and
       -9.7 mV there and scores the flip point of a cell against the injected value.
     - cal bench, planted fault with two DAC bits exchanged
   * - R5
     - EN reached only the bias block, so a reset released with EN low calibrates an
       unbiased column, EN rising after CAL_DONE allows early reads, and the clocked
       controller draws microamperes in power-down.
     - ruins the key in use
     - EN low holds the controller in reset with its clock and LCLK gated, EN rising
       recalibrates, and IBIAS is cut in power-down.
     - logic bench cases, supply bench (power-down figure)
   * - R6
     - The OTA tied OUT to INN inside the block, so no bench could break the loop.
     - blocks ota_phase_margin
     - INN is a port, and the follower tie is made in bakpuf_analog.
     - ota bench
   * - R7
     - The kit scales threshold mismatch by about 4 at 0.42/0.15, so sigma X is near 78 mV
       and the planned skew would keep 92 % of cells.
     - wrong selection and headroom budgets
     - The skew is set from sigma X measured on the cell pair, and the enrolment offsets
       are 10 mV and 60 mV. CS is allowed 0.3 V +/- 0.12 V.
     - enrol bench, cell_sigma bench
   * - R8
     - The supply budget left out the PMOS reference branch and underrated the controller,
       and a transistor-level controller inside the whole-circuit deck would not finish.
     - blocks supply_read through CPU time
     - A 2.5 uA reference mirrored 1:4, a gated controller clock, and a supply bench that
       adds a short transistor-level run of the synthesised controller to the analog current.
     - supply bench
   * - S1
     - A deselected reference pair keeps its gates on GL and its sources on CS, about
       1.7 pF between them. A read after a cell with a very different threshold then has to
       move CS through that load from a 4 uA OTA, so the latch fires before the new cell
       conducts. Corner benches use identical cells, so no row sees it.
     - blocks read_sign on a real die
     - skew_mux drives the reference gates (GR) from GL only while WLR is high and pulls
       them to VSS otherwise. The read bench steps the common mode of GA and GB by
       +/-120 mV between successive reads.
     - read bench
   * - S2
     - The gating bit error rate would leave out mobility mismatch and the temperature
       coefficients of threshold and mobility, which the kit does not model, so model_ber
       would print nearly zero by construction.
     - hides a miss of model_ber
     - The model must compute model.ber_pct with nonzero mobility mismatch and threshold and
       mobility temperature coefficients taken from a cited source and labelled as
       assumptions, and print the kit-only figure beside it.
     - model bench at tt: ber_pct carries sigma(dbeta/beta) = 9.2 %, sigma(kappa) =
       0.1 mV/K and sigma(nu) = 463 ppm/K as labelled assumptions (0.019 %), and
       ber_kit_only_pct is printed beside it (0 %)

Review of the first landing
---------------------------

The landed schematic was read again with its waveforms at each corner and with runs of the
project's benches under other stimulus. Six cases were shown beyond the rows.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 28 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - 3 mV at the cell gates gave 18.6 mV at the latch at tt and 14.1 mV at slow_cold, but
       4.6 mV at fast_hot and 4.3 mV at ff, 1.62 V, 125 C, because the bleeds carried nearly
       the whole branch and ran in triode with the bit lines near VDD.
     - thin margin on read_sign
     - The bleeds are copies of a replica of the tail, so the lvt diodes carry a fixed share
       near strong inversion, and the cell cascodes are lvt. The DC gain is at least 5 at
       every code and corner, and the latch is given at least 15 mV for 3 mV.
     - core_dc bench (rows preamp_gain, bitline_level); read bench (rows read_decision_margin
       and read_decision_margin_ff_low)
   * - D2
     - The calibration left 1.63 mV at slow_cold against a rounding bound near 0.7 mV.
     - margin on offset_after_cal
     - The search and the reads decide at one instant, 75 ns after the bit lines are
       released, with settled bit lines. The rest is the reference pair's gm against a
       cell's (1.085 at slow_cold, 0.942 at fast_hot, because the pair is long and the cell
       short) on top of half an LSB of rounding. The residual is 0.375 mV at tt and
       fast_hot and 1.125 mV at slow_cold. A longer pair that centres the ratio changed no
       search decision, so after three recorded attempts the row stays listed against the
       project's 1 mV.
     - cal bench at every corner (row offset_after_cal and the project row cal_residual)
   * - D3
     - ``benches/core_dc.sp`` placed puf_column without its include and modelled the DAC
       with ideal sources, and no target ran it.
     - a bench that nothing runs
     - Replaced by a configured DC bench of the real column, preamplifier, DAC and latch,
       which prints the gain and the bit-line levels at codes 0, 16 and 31.
     - core_dc bench at every corner
   * - D4
     - The trim range reached 11.9 mV on its near side against untrimmed offsets up to
       8.2 mV over 20 samples, about three sigma.
     - yield on offset_trimmed_mc
     - The settled preamplifier gain divides the latch's share, and the trim bench reports
       the preamplifier's and the latch's shares (sigma 2.15 mV and 1.16 mV over 20 samples).
       The nearer end of the range is 8.87 mV against a sigma of 1.95 mV, 4.56 sigma. Larger
       diodes did not reduce the preamplifier's share, whose source is not found yet.
     - trim bench (rows trim_range and trim_offset_spread)
   * - D5
     - Both clock gates of the controller are hand-written latches, and one transistor-level
       run at reltol = 1e-3 never reached CAL_DONE.
     - a controller that may hang on silicon
     - The core clock and the word-line, mask and key registers are gated by
       sky130_fd_sc_hd__dlclkp_1 cells, which the flow times as clock-gating checks, and the
       core clock stops while nothing is pending. The synthesised controller reaches
       CAL_DONE at cycle 55 at reltol = 5e-4 and 1e-4.
     - supply bench at 5e-4 (ctrl_cal_cycles_loose); margin bench at 1e-4 by hand
       (``make ctrl-margin``, ctrl_cal_cycles); flow bench
   * - D6
     - The bit lines jump above VDD when the latch resets and dip at each decision, common
       mode on the schematic but differential in layout if the latch's input coupling is
       uneven.
     - layout sensitivity of read_sign
     - The latch's input pair is a cross-quad and the two bit lines are routed as mirror
       images between VSS shields. Their extracted wire capacitances are 69.5 fF and 69.9 fF.
     - core_read on the extracted core; the planted layout fault runs one bit line beside
       the latch clock's inverted line

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 28 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At fast_hot the bit lines settled at a DC gain near 1.5, so no later decision could
       reach 15 mV at the latch.
     - the D1 goal fails at fast_hot
     - The bit-line common mode is set by the bleed replica, not by the diode's threshold,
       for a settled gain of 7.7 to 10.3 over the corners.
     - core_dc and read benches at every corner and at ff, 1.62 V, 125 C
   * - E2
     - A decision at the second falling edge makes each search read two cycles, which with
       five votes a bit ends at cycle 74.
     - blocks cal_cycles
     - Three votes a bit, each read two cycles like a cell read, so CAL_DONE stays at
       cycle 49.
     - cal bench (cal_cycles); logic bench
   * - E3
     - A dlclkp clocked from the inverted clock holds LCLK low through power-down when EN
       falls with CLK low and the enable set.
     - would break the logic bench
     - LCLK comes from a dlclkp on the inverted clock followed by a NAND that the
       synchroniser's first stage forces high. Forcing it from the reset alone was not enough,
       because EN rising while CLK is low would release a stale low LCLK.
     - logic bench EN and RST_N cases, with CLK low and high at the release
   * - E4
     - With the core drawn, the trim bench could fall back to schematics quietly, and the
       supply bench's nodeset named an inner node of the SR latch that the extraction renames.
     - schematic figures passed off as drawn ones
     - The trim bench takes every block from the netlist that signoff supplies and fails when
       one is missing, and says that it simulates schematics. The supply bench sets the SR
       latch through DOUT.
     - trim and supply benches; test of the trim bench's includes
   * - E5
     - CI would pass 30 minutes with the drawn core, its fault and the longer cal bench.
     - CI over its aim
     - A 0.5 ns print step (the figures moved by 0.003 mV), shorter calibration ramps, a trim
       bench that exchanges the drains at three codes only, the DAC fault aimed at a DC row,
       and both configurations run side by side. The whole .ci/run took 29.5 minutes on a
       clean clone.
     - CI wall time on a clean clone

Review of the drawn core, model and controller as landed
--------------------------------------------------------

The landed column was read and run on scratch copies, with the core rebuilt and extracted
and the front end's operating points taken at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 28 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Each diode load carries half the tail minus a bleed set to 95 % of it, so the
       mismatch of tail, replica and bleeds lands on the diode's 0.8 uA. Over 20 samples of
       core_dc at slow_cold on the extracted core the bit-line common mode at the flip point
       was 0.836 V with a sigma of 29 mV, about 0.75 V at 3 sigma, and no bench ran the
       front end with mismatch.
     - margin of read_sign on silicon
     - Eight replica units into 32 bleed fingers, every bleed and replica finger 0.6/4, and
       diode loads of two 0.8/1.5 fingers a side. The same run gives 0.870 V with a sigma of
       20 mV (lowest sample 0.840 V) and a gain of 5.73 or more. Under T1 the bleeds became
       the whole of half the tail, so the diode's current is half the DAC's, and the diodes
       two 1.6/3 fingers a side.
     - core_dc with 20 mismatch samples at slow_cold (preamp_gain_mismatch and
       bitline_level_mismatch, each sample)
   * - A2
     - The reference pair's own offset (sigma 0.51 mV over 20 samples at slow_cold) reaches
       every cell, on top of up to half an LSB of rounding, so the 3-sigma die is near 2.2 mV
       against the 2 mV row, and the trim bench's search residual, which keeps it, has no
       row. The search also runs with CS 0.18 V higher than a read.
     - offset_after_cal on silicon
     - A second cascode pair with crossed drains (WLX), drawn beside the first in the
       reference pair, and two searches whose mean cancels the pair's offset (G1). The trim
       bench replays both searches on its 20 samples, with the pair read through each
       cascode pair and the read noise of the sample (G3). While WLR or WLX is high the
       gate-line OTA follows VR, which a second ladder string sets over a replica of one
       reference unit, so the search runs at a read's CS.
     - trim bench's 20 samples at slow_cold (search_residual, each sample); core_dc at every
       corner (search_cs_shift); LVS of the drawn core with the new cascodes
   * - A3
     - The latch's input pair, its cross-coupled pairs and the reference cascodes are single
       devices in the schematic but two fingers in the layout. The kit bins its models by
       width, and two 2/0.5 lvt fingers carry 14 % less current than one 4/0.5 at ss, -40 C.
     - schematic-only figures describe another latch
     - Every device that the layout splits is written as its fingers, the cascodes with
       their shared drain. The trim bench then gave the untrimmed offset a sigma of 2.28 mV
       at slow_cold against the project's 1.95 mV, which T1 closes.
     - trim bench; LVS of the drawn core
   * - A4
     - The latch's CLKB couples 0.403 fF into BLA and 0.145 fF into BLB in the extracted core
       (beside INA and over half the axis), about 4 mV of kick at the bit lines at every
       decision.
     - trim range spent on layout
     - The tail's clock runs under a VSS shield and as far right of the axis as left of it.
       The extracted core gives 0.142 fF and 0.146 fF.
     - clock_coupling_balance (core_read prints the coupling from the run's extracted core)
   * - A5
     - The ladder's feed runs with Vsd 0.146 V against Vdsat 0.138 V at slow_cold and carries
       9.3 uA instead of 10 uA.
     - skew and gate-line levels drift at slow_cold
     - Feed and reference units of 20/2 (Vdsat 0.078 V against Vsd 0.125 V at slow_cold),
       9.62 uA at slow_cold and 10.21 uA at fast_hot.
     - ladder_current (ota bench at every corner)
   * - M1
     - The gating bit error rate rests on one typed-in constant, sigma(kappa) = 0.1 mV/K for
       the temperature coefficient of a pair's threshold mismatch. Twice that value puts 7 of
       16 arrays above 1 %.
     - model_ber rests on an unsourced number
     - sigma(kappa) is bounded by the only silicon figure in the references, the 5.2 % mean
       temperature error of unscreened cells in "Report on novel cell and architecture
       concepts based on technology dependent research" (HINT deliverable D2.1, section
       2.3.4). Charged whole to a drift of X over the largest excursion from enrolment
       (100 K), it gives tan(0.052 pi) sigma_X / 100 K, computed from the bench's own
       sigma_X (0.130 mV/K for 78.9 mV). The bench prints the bit error rate against
       sigma(kappa) with its break-even, the worst single array beside the pooled figure, and
       the rate with sigma(dbeta/beta), which is labelled as not checked against its source,
       doubled.
     - model bench (model_ber, ber_worst_array_pct, sigma_kappa_break_even_mv_per_k);
       tests of the drift bound and the sweep
   * - M2
     - The agreement figure compares each transistor flip point with -X - r taken from the same
       run, so no model function enters, and it runs only at 25 C and 1.8 V.
     - model_agreement cannot fail
     - A matched cell's decision threshold is found through the preamplifier, the DAC at code
       16 and the latch at -40, 25 and 125 C with a current-factor step of +5 % and -5 % on its
       pair (instance multipliers of 1 + step/2 and 1 - step/2), and its shift is held against
       the model's m(T, V) times the step. The first run showed m 10 % high, because the column
       deck took gm from the drain currents with the bit lines swinging. The deck now takes the
       pair devices' own gm at balance, and the largest difference is 0.075 mV.
     - model bench (model_agreement); tests/test_model_bench.py (threshold_errors known answers)
   * - M3
     - The model's tests pass with the bit error rate halved, divided by all cells, the worst
       taken over part of the points, a sigma doubled or a square root of two dropped, and the
       "both orders" test reverses a list into the same list.
     - tests that catch no factor of two
     - Known answers that hold within 20 %: sigma_X 60 mV, s 30 mV and sigma(kappa) 0.2 mV/K
       give 1.03 % at 125 C. The worst is tested with the peak first, in the middle and last.
       Each listed slip was applied to a copy of the model and fails at least one test.
     - tests/test_puf_model.py
   * - M4
     - The extraction of m = I/gm, the LSB, the noise referral and the reference pairs' share
       of the sweep has no test, so a doubled m or an unreferred noise leaves every row met.
     - model figures from unchecked code
     - Known-answer and garbled-input tests on small column logs, sweeps and noise files. The
       share is read from the four gate sources of the mismatch deck, and the bench stops if
       it cannot be read. A doubled m or LSB, an unreferred noise, a kept sign of the gain and
       an inverted share each fail a test.
     - tests/test_model_bench.py
   * - M5
     - The correlation figure is the mean of \|rho\| over pairs of positions, whose floor for
       independent bits is sqrt(2/pi)/sqrt(N), so it measures the sample size.
     - the stretch row measures sample size
     - A signed intraclass correlation, ICC(1) of a one-way analysis of variance with the
       columns as groups, on the kept cells' enrolled bits, with its standard error from a
       seeded bootstrap over columns. corr_abs_mean is its magnitude.
     - model bench (model_correlation, corr_icc, corr_icc_se); known-answer tests of the ICC

Review of the plan for the column's release
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 28 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - One search that votes straight and exchanged reads of the reference pair in one pass
       ties whenever the amplifier's offset is smaller than the pair's, because each vote
       then follows the pair's sign. Four times the reference pair's area would shrink the
       pair's offset enough, but its gate capacitance cannot settle by cycle 64.
     - the pair's offset is left in every cell
     - One settle, then a straight search and an exchanged search (WLX selects a second
       cascode pair that swaps the pair's drains), and the mean of the two codes with CAL as
       its last bit. The mean nulls the amplifier's offset alone to half an LSB, and CAL_DONE
       rises at cycle 55.
     - logic bench cases "pair cancelled, amplifier ... mV, pair ... mV" (eight amplifier and
       pair offsets of both signs, pair offsets up to 11.2 mV against amplifiers of 0.4 mV)
       and the calibration count in every reset case. On the whole circuit, the cal bench
       and the trim bench's search_residual (A2).
   * - G2
     - Exchanging the pair's drains also cancels the +6.3 mV and -9.7 mV that the cal bench
       injected at GRA - GRB, so its figure would read the injection back at every corner.
     - offset_after_cal could no longer be tested
     - The cal bench draws 400 nA from BLA, then 600 nA from BLB, about +6 and -9 mV at the
       gates, through the calibration and the ramp, and scores the ramped cell's flip point
       against zero. A third calibration draws 2.5 uA, well past the range, and expects
       CAL_FAIL, REFUSED and no served read. The DAC fault is still caught by core_dc's mid-code
       row.
     - cal bench at every corner (offset_after_cal, cal_residual, cal_cycles, cal_status)
   * - G3
     - A CAL_FAIL decided by one read at the end code flags dies within half an LSB of the
       end at random, because a single decision there is set by noise.
     - good dies failed at random
     - Three votes at the end code with END high, which moves the threshold one LSB outside
       the range, and CAL_FAIL only on a majority that still reads the wrong way. A die
       within an LSB of an end is not flagged.
     - logic bench cases "within an LSB past the end, amplifier 16.2 mV" and "... -16.2 mV"
       (no CAL_FAIL, reads as normal) and "beyond the end, amplifier ... mV". On the whole
       circuit, the cal_fail bench past the range (cal_fail_flag). The trim bench replays
       both searches in 2000 seeded start-ups a sample, each read with the noise that the
       model's method gives at the sample's operating point, and search_residual holds the
       residual that 99 % of them stay within.
   * - G4
     - With LOCK high, KEYRD still takes MASK_IN from outside, and a dropped cell reads 0, so
       clearing MASK_IN[i] leaves the key unchanged exactly when cell i holds 0. Whoever can
       rewrite the stored mask learns a key bit a boot.
     - leaks the key under LOCK
     - The datasheet's Security section makes binding MASK_IN into the system's key
       derivation a system requirement, so that any changed mask gives an unrelated key. The
       controller is unchanged.
     - logic bench case "manipulated mask under LOCK", which clears each kept cell's MASK_IN
       bit in turn and finds KEY unchanged exactly for the cells that hold 0
   * - G5
     - A clean-clone .ci/run took 60 to 68 minutes on 8 cores, with the supply bench (27
       minutes) starting after the trim samples and ending the run, against an aim of 30.
     - CI over its aim
     - Each bench was timed alone at one corner (read 2.5 to 3 minutes, cal 3.5, a trim
       sample 2, supply 10), which showed the runs themselves near the budget. core_dc
       became operating points, the whole-circuit decks cap their step at 2 ns (read
       figures within 0.003 mV at tt), and the supply bench runs its three plain decks side
       by side. The whole .ci/run took 23.2 minutes on a clean clone at 7e9a0a0.
     - CI wall time on a clean clone, and the README's run-time table


Review of the release's first landing
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 28 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A sigma from the trim bench's 20 samples at slow_cold carries a standard error of about
       16 %, and a second fixed-seed draw of 20 samples differs by 13 %, so the project's
       1.95 mV row is met or missed by the draw.
     - the trim range's 4.5 sigma rests on the draw
     - Fixed at the second of three attempts. Threshold sensitivities of every device, summed
       over the 20 draws, gave the latch's input pair 1.38 mV, the diode loads 1.21 mV and the
       bleeds 0.72 mV, and the cross-coupled lvt pfets 0.02 mV. Each bleed now carries the
       whole of half the tail, so a diode carries half the DAC's current (0.46 uA at
       slow_cold) and the gain rises from 6.9 to 9.0, and the diodes are two 1.6/3 fingers a
       side. The 20 samples give 1.12 mV on a scratch copy with the landed netlists, and the
       kit's matching coefficients an expected sigma of 1.22 mV (1.93 mV before). Once the
       exchanged cascodes and the DAC's end-check sink added devices, the draws changed and
       the CI run at eacb475 gives 1.43 mV.
     - trim bench's 20 samples at slow_cold (trim_offset_spread); read and core_dc rows

Review of the controller's requests and ports
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 28 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - An amplifier offset beyond the trim range ends the search at code 0 with 14.5 mV left
       at the gates. CAL_DONE rises, enrolment runs as normal and nothing tells the system.
     - a die outside the range enrols silently
     - An end check after the search (row G3) raises the new CAL_FAIL output with CAL_DONE,
       and while it is high RD, ENROL and KEYRD are each refused and set REFUSED. Only RST_N
       or EN low clears it.
     - logic bench cases "beyond the end, amplifier 17.5 mV", "... -17.5 mV", "... 21.7 mV"
       and "... -19.6 mV", each with a raw read, ENROL and KEYRD refused. On the whole
       circuit, the cal bench's third calibration (2.5 uA from BLA) at every corner
       (cal_status).
   * - C2
     - EN falling while CLK is high in a read's second cycle gives LCLK a falling edge at
       once, because the latch clock's gate already holds its enable and the synchroniser's
       first stage is cleared only after it. The latch makes a runt decision.
     - a runt latch clock at power-down
     - EN goes straight into the NAND that drives LCLK, so LCLK is high whenever EN is low
       and EN makes no falling edge on it.
     - logic bench monitor that fails when LCLK falls with EN low, and the cases "EN low with
       CLK high in a raw read's second cycle" and "... in an enrolment read's second cycle"
   * - C3
     - ``make logic`` exits 0 with 79 failures when the search_polarity fault is applied.
     - a failing testbench passes the build
     - ``make logic`` fails unless failures and unknown_after_reset are both 0. signoff voids
       every figure of a bench command that exits non-zero, so its logic bench runs ``make
       logic-figures``, which prints the same figures and fails only when the simulation
       gives none.
     - search_polarity fault through the logic bench (``signoff sim`` of the logic bench on
       a patched copy at 5ae2f73: logic_bench missed at 84, a value and not an error, and
       with the two-search calibration at f640325: missed at 516)
   * - C4
     - ENROL or KEYRD held as a level restarts the command when it ends: a second
       ENROL_DONE at edge 134, and KEY_VALID high for one cycle.
     - a held request repeats its command
     - ENROL and KEYRD start a command only at their rising edge, found against a registered
       copy of each pin, with the latency from the accepting edge unchanged. The core clock
       runs while a copy differs from its pin, so the copy also follows the request's fall.
     - logic bench cases "held ENROL" and "held KEYRD"
   * - C5
     - After a key read, 16 raw reads with SKEW = 00 return the key bits, because the raw
       port has no lock.
     - reads the key out
     - A LOCK input, tied to the system's life-cycle fuse, refuses RD and ENROL while KEYRD is
       still served. A refused request sets the new REFUSED output.
     - logic bench cases "LOCK" (the raw read-out refused under LOCK, and the same reads
       giving the key with LOCK low) and "REFUSED"
