Design review
=============

The plan of nyacol was reviewed before any circuit was designed, by reading the specification and the plan
and working concrete cases through it at the worst corners. A second reading of the plan added two cases
(R12 and R13). This table keeps each failing case, its severity, the fix that went into the design, and the
bench that covers it with its figure. Figures name their run: ``CI`` is the sign-off run of ``make check``
in this release's CI run (``build/signoff/nyacol/spec/table.md``), and the other runs are named in the row.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - R1
     - M_SEL, not M_RST, limits the pixel reset: at ss 1.08 V 0 C it passes only half of I_LOAD, so V_PD settles low and follows M_SEL's mismatch.
     - blocker
     - M_SEL 1 um wide, M_AMP 2/1 um, I_LOAD 0.15 uA, boost sized for at least VDD + 0.8 V at 1.08 V.
     - pixel bench at ss: sel_current_ratio 0.995 (row pixel_reset_current, at least 0.95), vsig_margin_v 0.175 V (row pixel_load_saturated, at least 0), CI.
   * - R2
     - A boost capacitor of 1.5 times the line load gives too little boost once the inverted channels of 128 gates are counted.
     - blocker
     - cap_cmim of 1.84 pF, over 3 times the 0.47 pF line with inverted channels even at -10% MIM.
     - boost bench at 1.08 V: margin_v 0.840 V (tt), 0.824 V (ss), 0.805 V (ff), CI.
   * - R3
     - A row-driver PMOS with its well on the line forward-biases by the full supply while the line is low; with its well at VDD the boost clamps.
     - blocker
     - Well switch pair that follows the higher of VDD and the line, precharge gate held at the well while the line is low, stacked 0.5/1 um hv pull-down.
     - boost bench at ff: static_current_na 0.063 nA, forward_bias_v 0.041 V, CI. The planted fault well_switch_to_vdd drops margin_v below 0.6 V (faults check, CI).
   * - R4
     - The 5-step MSB-first trim search truncates by up to one DAC step, 1.58% of gain error with drift.
     - blocker
     - Sixth measurement at c + 1, the nearer difference kept; cascoded DAC units and bias mirrors.
     - ramp_trim prints trim_code, d_code_diff, d_next_diff and gain_error_pct -0.28 % (tt), +0.15 % (ss), -1.03 % (ff), CI. ramp_trim now searches on the model (benches/trim_procedure_tb.sv) with each code's slope from transistor runs at 27 C and 1.2 V, and sweeps the untrimmed slope at code 12 from 0.8 to 1.2 of nominal: worst gain error after trim +0.90 % (tt), +0.89 % (ss) and -0.69 % (ff), and with three mismatch samples -0.67 to -0.20 % (tt), -0.70 to +0.11 % (ss) and -0.81 to -0.33 % (ff) at the corner (row ramp_gain_mismatch), CI.
   * - R5
     - Trim conversions starting at 0.40 and 0.65 V leave the buffer's input range and can need more than 511 counts.
     - major
     - Trim starts at 0.20 and 0.45 V; a count saturated at 511 reads as a slow slope. The pixel is reset at 0.22 V, because after a reset at 0.20 V a slow part's reset count of 85 left the right code's signal count at 511 or past it.
     - ramp_trim searches with those starts and reads a saturated count as 511, and its model bench sweeps the untrimmed slope at code 12 from 0.8 to 1.2 of nominal; cover_low_pct 21.7 % and cover_high_pct 21.2 % at worst, CI. With the pixel reset at 0.20 V a mismatch sample at ss read -1.59 % (CI run of an earlier release), and with it at 0.22 V the reset counts are 51 to 54 at ss and the three samples read -0.27 to +0.46 % (signoff sim run).
   * - R6
     - Window mode moved the pixel reset level with VRAMP, so one window code could not cover both conversions.
     - blocker
     - VRAMP held at V_START through the pixel reset; separate WIN_SIGNAL and WIN_RESET; VRAMP source below 10 kOhm.
     - row bench at tt: reset_level_v 0.4307 V against 0.431 V, reset_above_window 11 (4 to 12 expected), CI.
   * - R7
     - The buffer's phase margin was judged on the light load only; after the row crosses the line carries about 4.5 pF.
     - major
     - Loop run at both states with the select switches; line copies carry their columns' VSIG capacitance; the lower margin is the figure.
     - buffer_loop: phase_margin_deg 88.9 deg (tt), 90.2 deg (ss), 84.2 deg (ff), CI. rowline prints ringing_mv.
   * - R8
     - A 16-row FPN sample with the clock and co-simulated logic takes about 48 minutes.
     - major
     - FPN benches without the logic, counts from trip instants on the clock grid, dark and mid-scale as separate benches; the row bench cross-checks logic codes against trip instants.
     - row bench at tt: logic_minus_trip_signal 0, logic_minus_trip_reset 0, CI. CI prints each bench's wall time.
   * - R9
     - With the ramp ending at 0.10 V the weak-inversion discharge mirror bends the last codes, which a constant-slope model hides.
     - major
     - Ramp end at 0.15 V; mirror drain held at RAMP by a small amplifier.
     - ramp_trim: linearity_lsb 0.026 LSB (tt), 0.121 LSB (ff), CI. The model takes S0 and S1 from the ramp generator and buffer on the row line. model_inl: 0.87 LSB (tt), 0.86 LSB (ss), 1.30 LSB (ff), CI. Before the VSIG clamp, M_AMP's gate leak from a drain at VDD bent the crossing at ff and the INL read 5.59 LSB (doc/design_failures.md, Column state and references).
   * - R10
     - The ramp line couples into the floating photodiode (k about 3%), so a DC-forced V_X sweep misses 23 to 29 mV.
     - major
     - V_X is taken with the photodiode floating. The row bench reads it as the line's level at the comparator's trip in the run.
     - pixel bench: coupling_k 0.091 at ss (M_AMP off, line from 0.6 V to VDD); row bench at tt: pd_signal_v, pd_reset_v and cds_error_lsb -0.96 LSB, CI.
   * - R11
     - A short-channel PMOS input pair tops out at 0.41 to 0.49 V at ss 1.08 V 0 C.
     - major
     - PMOS pair 20/1 um with its n-well on the common source.
     - buffer_range at ss: input_top_v 0.688 V (row buffer_input_top, at least 0.55 V), CI.
   * - R12
     - A very bright pixel reads CDS = 0: the signal conversion sees no crossing (511), the reset conversion of a pixel still discharging by light sees none either (511), and 511 - 511 = 0 reads as black.
     - major
     - column_digital outputs CDS = 511 whenever the signal conversion sees no crossing, whatever the reset count.
     - tests/logic cases 'window, neither crosses' and 'window, signal misses' (make test) give CDS = 511.
   * - R13
     - The gain row is judged at the code the model's search picks, but ramp_trim searches on the ramp alone; the real procedure's second count includes the M_RST step and latency and can saturate, so it may pick a code about 3% fast.
     - major
     - The trim search runs on the model, with each code's slope from the ramp generator's transistor runs and the reset residues at both reset levels from pixel resets, all at 27 C and 1.2 V of the corner's process. ramp_trim then runs the transistor ramp at the corner with the code that the model picked.
     - ramp_trim (scripts/ramp_trim_bench.py): trim_code 15 at tt, 22 at ss and 8 at ff, gain_error_pct -0.28 % (tt), +0.15 % (ss), -1.03 % (ff), CI.

The reviewers also found sound, and this release did not contradict: the code order and sign (CDS positive
for light), the cancellation of M_AMP's threshold in CDS, the slope and timing arithmetic, the row-line drop,
column power (0.81 uW in the CI run of the trim rows' release against 0.8 uW planned, the VSIG clamp included) and ramp,
buffer and driver power (203 uW in that run against 80 uW planned, after the buffer's current was raised and its load cascoded for
the banding case, and with the reference follower and the buffer's own bias branch). The buffer's load step is printed by
rowline as load_step_lsb (0.18 LSB at tt and 0.27 LSB at ff, CI), above the plan's 0.24 mV, and has no limit.

Review of the first cut
-----------------------

The first cut of the whole circuit was reviewed by reading its netlists, its sign-off run and the logs of its FPN
runs, and by short runs of one pixel with its load, comparator and bias. The plan was revised with it (column
state and VREF, VBP, idle line level, window check, layout). This table keeps those cases and the figures of
this release. ``CI`` is again the sign-off run of ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - F12
     - VREF followed VDD while VSIG after a pixel reset sits at V_PD, so at ff 1.32 V 70 C the reset conversion never tripped, and at ss a window opened with VSIG only 10 to 50 mV above VREF.
     - blocker
     - VREF from a replica of M_AMP held in reset on the selected line's sense node, 16 copies at four times I_LOAD, so it sits n U_T ln 4 below the pixel's reset level at every corner and follows the line.
     - row: cds_error_lsb -0.96 (tt), 0.49 (ss), 0.11 (ff), 1.65 at 1.0 V, rows conversion_typical and conversion_corners, CI. The trim's MODE = 1 conversion from 0.20 V, after the pixel reset at VRAMP = 0.22 V, trips 27.4 (tt), 49.5 (ss) and 22.3 codes in (ff) at 27 C 1.2 V (row trim_start_trip, trim_rows), CI.
   * - F13
     - A conversion's trip depended on where VSIG started, and the FPN pre-reset left rows in different states, so 15 of 16 dark signal conversions at ss missed their windows.
     - blocker
     - Every row is reset by a whole previous row (reset conversion included), with the same interval and exposure for every row. A precharge or clamp of VSIG near the reset level was tried three ways and each made the start worse (doc/design_failures.md, section Column state and references). The clamp now in the comparator cell sits a PMOS threshold above VREF, for M_AMP's gate leak, and is off near the crossing. With VREF from the replica and VBP stiff, VSIG reaches its own equilibrium within each ramp reset, and the window bench shows that the code does not depend on where the window opens.
     - fpn_dark sigma_lsb 0.34 to 0.45 LSB and fpn_mid 0.34 to 0.58 LSB at ss over three samples (CI), with each pixel's V_PD and VSIG printed after its previous row, after its own reset and at each window start. The drawn column alone: column_fpn_dark 0.25 to 0.34 LSB, CI. Reset lag after a saturated photodiode 0.00 LSB at every corner (row reset_lag, at most 0.5 LSB), CI.
   * - F14
     - VBP was kicked by 50 to 70 mV whenever the row's column lines swung together, and was still settling 13 us after the start.
     - blocker
     - 20 pF of cap_cmim from VBP to VDD, and the load reference at 4.8 uA (32 load copies), so VBP recovers with a time constant near 0.15 us. Benches start their first row at 10.1 us, after the bias has settled (row bench, row S20).
     - VBP's largest excursion during a row, vbp_excursion_mv 2.1 mV in the row bench at tt, 12.3 mV at ss and 1.2 mV at ff, CI. Banding with the other 127 columns dark against saturated, every measured row after the same idle gap: reset -0.14 to +0.08 LSB and dark CDS -0.03 (tt), +0.22 (ss) and -0.48 (ff) LSB (rows banding_reset and banding_cds, at most 0.5 LSB), CI. The dark CDS at ff read -1.18 LSB before the VSIG clamp, which now keeps the far columns' lines about 0.4 V above VREF before their crossing instead of at VDD.
   * - F15
     - Idle lines at VDD charged the floating photodiodes through M_AMP's gate overlap.
     - blocker
     - park_level holds idle lines at a fixed level from a follower on a diode stack (0.17 uA), which does not follow VRAMP. The follower is four 4/1 um devices so the level sits near the dark photodiode.
     - idle: idle_shift_lsb -3.82 (tt), -1.58 (ss), -2.81 LSB (ff) after 5.25 ms against 20 us, drift -0.40 mV/ms at tt (row idle_shift, at most 4 LSB); park_v 0.547 V at tt (row park_level), CI.
   * - F16
     - Window mode was assumed, not shown, to stand in for full-ramp conversions.
     - major
     - Shown on the whole circuit.
     - window, each case after a previous row like the scout's: window_spread_lsb 0.24 (tt), 0.26 (ss) and 0.37 LSB (ff) for crossings 2, 4, 8 and 12 codes into the window (row window_spread, at most 1 LSB), CI. In the release before, the 2-code case's reset window found the comparator set at tt and ss, and the row was listed as out of reach after three precharge and clamp attempts (doc/design_failures.md). ``make full-row`` at tt: full_minus_window_lsb -9.07 LSB on this release's design, from the row before, not from the window (row S22).
   * - F17
     - The ramp generator's drain-hold amplifier is a feedback loop with no stability run.
     - major
     - Loop broken in ac at the top, middle and bottom of the ramp.
     - ramp_loop: phase_margin_deg 78.7 (tt), 79.4 (ss), 77.8 deg (ff) with the 1u/16u discharge mirror (row ramp_loop_phase_margin, at least 60 deg), CI. The crossings of doc/crossings.md give 85.8 to 86.8 deg.
   * - F18
     - The CI time of the FPN runs was not recomputed.
     - major
     - FPN samples only at ss. The column-alone bench drives its lines from the bench. The bench wall times are a table in the README.
     - The bench-driven whole-circuit decks and the row bench limit the step to 100 ns instead of 40 and 20 ns, the whole-circuit runs solve with KLU, and the window scouts run at reltol=3e-4. The runs took 197 minutes of one core and CI 26.4 minutes on 8 cores two releases before. With the far comparators, the trim search in every whole-circuit run, row_gap and trim_rows, they take 226 minutes of one core, the six FPN samples 18.3 to 19.7 minutes each, and the CI run of this release took 30.4 minutes on 8 cores (CI), above the 200 minutes and 30 minutes that CI is held to. CI's time stands in signoff/pending as not met. The README's table gives each bench's wall time.
   * - F19
     - buffer_range took its operating point from ngspice's transient fallback.
     - minor
     - The input is swept as a slow transient from a start at zero with uic.
     - buffer_range at ss: input_top_v 0.688 V (row buffer_input_top), and no fallback note in the sign-off run, CI.

Review of the drawn column, the model, the logic and the shared references
--------------------------------------------------------------------------

The release with the drawn column, the model, the trim procedure and the logic flow was reviewed by rerunning
its CI, by reading its netlists and sign-off logs, and by runs of the project's own benches on changed copies
of the far columns and of the light level. The revised plan (shared references, the trimmed code, the ramp
chain's layout) was then read against the specification. This table keeps those cases with the fix of this
release and its figure. ``CI`` is again the sign-off run of ``make check``. ``Before`` figures come from the
review's runs, which carried the far comparators in copies of the benches, or from review copies of this
release named in the row.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - S20
     - The far columns carried no comparators, so VBN and VREF, each shared by 128 comparators, never carried a whole row's gates or kickback. With them added, the row read 0.77 (tt), 2.58 (ss) and 1.07 LSB (ff), 2.79 LSB at 1.0 V, and the dark CDS banded by -3.63 LSB at ff (+9.3 LSB with only VBN loaded).
     - blocker
     - spice/far_columns.spice carries every device of a column, the comparator included, as one lumped copy with m = 127, its output on 0.64 pF. VBN feeds only the comparators, from ten diode units with 20 pF of cap_cmim to VSS. The ramp buffer, park_level and the new reference_follower take VBN_BUFFER, a diode of their own, because on VBN the buffer's bias moved the row line while the row decided. reference_follower, a two-stage follower at 6.6 uA, drives VREF from the replica's level (doc/design_failures.md, section Shared references).
     - history: banding_cds -0.03 (tt), +0.22 (ss), -0.48 LSB (ff), banding_reset -0.06, -0.14 and +0.08 LSB (rows banding_cds and banding_reset, at most 0.5 LSB); row: cds_error_lsb -0.96 (tt), 0.49 (ss), 0.11 LSB (ff), 1.65 LSB at 1.0 V, CI. The references bench, one column deciding with the row's other 127 and its own bias, reads -0.12, -0.17 and +0.21 LSB against 3.9 LSB at ff with the replica alone and the buffer on VBN (plain runs, not part of CI). The row bench prints the bias's settling from power-up, bias_settle_us 5.4 (tt), 6.2 (ss) and 4.6 us (ff), CI, and fails where it passes the first row at 10.1 us.
   * - S21
     - Every whole-circuit bench converted at code 12, while the search picks 15 (tt), 22 (ss) and 8 (ff), so the FPN rows were not after trim and at ss every code spanned 13% less voltage.
     - major
     - Each whole-circuit bench (fpn_dark, fpn_mid, row, row_gap, window, history, model_match, power) runs the trim search for its process and mismatch sample itself, as ramp_trim does (about 25 s), and converts at the code it picks. trim_start keeps code 12, because the search runs that conversion at every code it tries.
     - Every such bench prints trim_code: 15 (tt), 22 (ss) and 8 (ff), and 22, 20 and 23 in the three FPN samples at ss, CI.
   * - S22
     - The crossing corners, the full-row comparison and the plots come from an earlier design.
     - major
     - Rerun on the release's design. verification/crossings.toml runs ramp_trim through its script, as the sign-off does, since the plain deck it named no longer held the ramp generator.
     - ``make crossings`` on commit 48b02c8: 13 rows met at the four crossings, ramp_gain -0.69 to -0.08 % and ramp_loop_phase_margin 77.8 to 79.5 deg among them (doc/crossings.md). ``make plots`` on the same commit redrew doc/ramp.png (worst deviation from a line 0.026 LSB) and doc/row_line.png (rs 0.928 V above VDD). ``make full-row`` at tt: full_minus_window_lsb -9.07 LSB, because a pixel leaks after its trip in a full row's reset conversion and the next row's signal then crosses 9.3 codes later. It is listed as open in doc/design_failures.md (Previous-row mode), and no spec row covers full-mode conversions.
   * - S23
     - sigma_lsb is taken from integer codes, so quantisation alone gives 0.29 to 0.41 LSB and a pixel FPN below the grid is invisible.
     - minor
     - fpn_dark and fpn_mid also print sigma_fine_lsb, the sigma of the CDS taken from the trip instants as fractional codes.
     - sigma_fine_lsb 0.024 to 0.034 LSB in fpn_dark and 0.14 to 0.16 LSB in fpn_mid at ss over three samples, against sigma_lsb 0.34 to 0.58 LSB from the integer codes, CI. The measurement has tests with a known answer, with swapped edges and with garbled input (tests/test_measure.py, FineCds).
   * - S24
     - The model agrees at mid-scale and is checked only there. Two held-out light levels read +1, +1 (tt) and -2 LSB (ff).
     - minor
     - None in the plan. The datasheet states that the model is compared with the transistors at mid-scale.
     - The held-out levels were not rerun in this release. model_match at mid-scale: +1 (tt), +2 (ss) and -1 LSB (ff) (row model_agreement, within 2 LSB), CI.
   * - S25
     - The buffer's loop closed only through the selected row's sense switch, so between rows the replica charged the floating sense node, the bus railed low and a select pulled the parked line toward 0 V.
     - major
     - A seventeenth ramp select, on while no SEL is (a NOR of the 16 selects in standard cells), ties BUS to SENSE between rows.
     - row_gap at tt, the row bench's pixel after a 12 us gap and after a normal row's 127 us gap: at each select the line falls from the park level (0.549 V) only to the window start (0.2425 V), the bus from 0.449 to 0.237 V and the sense node from 0.450 to 0.243 V (the ramp now sits at V_START while idle), VBP stays within 2.5 mV, and gap_cds_lsb is 0.11 LSB (row gap_cds, at most 0.5 LSB), CI. A review copy without the idle select read the sense node at 1.21 V before the select, the line at 8.5 mV after it, VBP within 14.9 mV, and gap_cds_lsb 0.17 LSB (signoff sim run).
   * - S26
     - banding_cds already read -0.35 LSB at ff without the far comparators, so a VREF allowance of 0.25 LSB alone would not fit, and VREF's excursion follows the line.
     - major
     - VREF, VBN and VBP together may add 0.15 LSB at ff. Every whole-circuit bench prints VREF minus the sense node over each conversion against its value at the window start, and VBN's and VBP's deviations from their levels before the row.
     - In the 16-code windows of the row, window, history and FPN benches, vref_deviation_mv reads 0.72 to 0.94 mV, vbn_deviation_mv 8.4 to 11.6 mV (15.6 to 16.5 mV in the FPN runs), and vbp_deviation_mv 0.4 to 2.5 mV at tt and ff and 7.7 to 10.4 mV at 1.08 and 1.0 V, where the loads leave triode at the row's crossings, CI. VREF minus the sense node moves in proportion to the window's length, about 0.07 mV a code of ramp, so it reads 4.1 to 4.4 mV over the 64-code windows of row_gap and model_match and 34.4 mV over the power bench's full conversion. banding_cds at ff reads -0.48 LSB, 0.13 LSB beyond the -0.35 LSB before the far comparators, CI.
   * - S27
     - More replica current through the sense switch would lower VREF's impedance but put the line up to 15 mV below the ramp at its top, about 3% of gain at ss.
     - major
     - The replica keeps 0.6 uA on the sense node. The follower, on its own bias branch, gives the low impedance.
     - ramp_trim carries the replica's current on the line: ramp_gain -1.03 to +0.15 % over the corners, and -0.81 to +0.11 % with the DAC's mismatch (rows ramp_gain and ramp_gain_mismatch), CI. reference_loop: phase_margin_deg 66.0 (tt), 68.1 (ss), 63.9 deg (ff) (row reference_loop_phase_margin, at least 60 deg), CI.
   * - S28
     - The trim's conversion from 0.20 V runs the ramp past its discharge mirror's range, so the MODE = 1 conversion may start late and the search keep a code up to 0.5% fast. The search runs only on the model.
     - blocker
     - The sequencer resets the ramp to VRAMP while idle, so the drain-hold loop recovers between rows. The tester waits 50 us before each trial, converts the reset level from 0.45 V first, with the pixel reset at 0.22 V, and then runs the MODE = 1 conversion from 0.20 V. No measured conversion then follows a ramp below its range, and the pixel's leak after its trip falls outside the two trips (doc/design_failures.md, section Trim). trim_rows replaces trim_start and keeps its row.
     - trim_rows, one trial on the whole circuit at the searched code at 27 C and 1.2 V after the trial before's conversion from 0.20 V: difference 426, 427 and 425 against the model's 425, 426 and 425 at tt, ss and ff (row trim_rows_difference, within 1 count), the conversion from 0.20 V trips 27.4, 49.5 and 22.3 codes in (row trim_start_trip, at least 2), and the drain-hold error reads 0.05 to 0.12 mV 30 us into the wait, CI. In the plan's order the trial at tt read 366 against 425 with the ramp held while idle, and 431 against 425 with it reset while idle, the photodiode 3.2 mV lower at the second trip (signoff sim runs of the bench).
   * - S29
     - Drawn unit arrays in the ramp chain would push CI past its time.
     - major
     - Whole-circuit benches may simulate an extraction with parallel units merged back into instances with m.
     - Not built in this release: the ramp generator and the ramp buffer are not drawn yet, and their layouts and own rows are listed in signoff/pending.
