Design review
=============

The plan of nyacol was reviewed before any circuit was designed, by reading the specification and the plan
and working concrete cases through it at the worst corners. A second reading of the plan added two cases
(R12 and R13). This table keeps each failing case, its severity, the fix that went into the design, and the
bench that covers it with its figure. Figures name their run: ``CI`` is the sign-off run of ``make check``
on this release (``build/signoff/nyacol/spec/table.md``), and the other runs are named in the row.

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
     - pixel bench at ss: sel_current_ratio 0.995 (row pixel_reset_current, at least 0.95), vsig_margin_v 0.176 V (row pixel_load_saturated, at least 0), CI.
   * - R2
     - A boost capacitor of 1.5 times the line load gives too little boost once the inverted channels of 128 gates are counted.
     - blocker
     - cap_cmim of 1.84 pF, over 3 times the 0.47 pF line with inverted channels even at -10% MIM.
     - boost bench at 1.08 V: margin_v 0.841 V (tt), 0.828 V (ss), 0.806 V (ff), CI.
   * - R3
     - A row-driver PMOS with its well on the line forward-biases by the full supply while the line is low; with its well at VDD the boost clamps.
     - blocker
     - Well switch pair that follows the higher of VDD and the line, precharge gate held at the well while the line is low, stacked 0.5/1 um hv pull-down.
     - boost bench at ff: static_current_na 0.063 nA, forward_bias_v 0.041 V, CI. The planted fault well_switch_to_vdd drops margin_v below 0.6 V (faults check, CI).
   * - R4
     - The 5-step MSB-first trim search truncates by up to one DAC step, 1.58% of gain error with drift.
     - blocker
     - Sixth measurement at c + 1, the nearer difference kept; cascoded DAC units and bias mirrors.
     - ramp_trim prints trim_code, d_code_diff, d_next_diff and gain_error_pct -0.41% (tt), +0.60% (ss), -0.29% (ff), CI. The model sweep of the untrimmed slope is not built yet (pending).
   * - R5
     - Trim conversions starting at 0.40 and 0.65 V leave the buffer's input range and can need more than 511 counts.
     - major
     - Trim starts at 0.20 and 0.45 V; a count saturated at 511 reads as a slow slope.
     - ramp_trim searches with those starts and reads a saturated count as 511; cover_low_pct 21.8% and cover_high_pct 21.4% at tt, CI. The 20% untrimmed-slope cases are not run yet.
   * - R6
     - Window mode moved the pixel reset level with VRAMP, so one window code could not cover both conversions.
     - blocker
     - VRAMP held at V_START through the pixel reset; separate WIN_SIGNAL and WIN_RESET; VRAMP source below 10 kOhm.
     - row bench at tt: reset_level_v 0.4312 V against 0.431 V, reset_above_window 6 (4 to 12 expected), CI.
   * - R7
     - The buffer's phase margin was judged on the light load only; after the row crosses the line carries about 4.5 pF.
     - major
     - Loop run at both states with the select switches; line copies carry their columns' VSIG capacitance; the lower margin is the figure.
     - buffer_loop: phase_margin_deg 79.2 deg (tt), 80.6 deg (ss), 75.6 deg (ff), CI. rowline prints ringing_mv.
   * - R8
     - A 16-row FPN sample with the clock and co-simulated logic takes about 48 minutes.
     - major
     - FPN benches without the logic, counts from trip instants on the clock grid, dark and mid-scale as separate benches; the row bench cross-checks logic codes against trip instants.
     - row bench at tt: logic_minus_trip_signal 0, logic_minus_trip_reset 0, CI. CI prints each bench's wall time.
   * - R9
     - With the ramp ending at 0.10 V the weak-inversion discharge mirror bends the last codes, which a constant-slope model hides.
     - major
     - Ramp end at 0.15 V; mirror drain held at RAMP by a small amplifier.
     - ramp_trim: linearity_lsb 0.035 LSB (tt), 0.124 LSB (ff), CI. The model with S0 and S1 is not built yet (pending).
   * - R10
     - The ramp line couples into the floating photodiode (k about 3%), so a DC-forced V_X sweep misses 23 to 29 mV.
     - major
     - V_X is taken with the photodiode floating. The row bench reads it as the line's level at the comparator's trip in the run.
     - pixel bench: coupling_k 0.091 at ss (M_AMP off, line from 0.6 V to VDD); row bench at tt: pd_signal_v, pd_reset_v and cds_error_lsb -0.30 LSB, CI.
   * - R11
     - A short-channel PMOS input pair tops out at 0.41 to 0.49 V at ss 1.08 V 0 C.
     - major
     - PMOS pair 20/1 um with its n-well on the common source.
     - buffer_range at ss: input_top_v 0.682 V (row buffer_input_top, at least 0.55 V), CI.
   * - R12
     - A very bright pixel reads CDS = 0: the signal conversion sees no crossing (511), the reset conversion of a pixel still discharging by light sees none either (511), and 511 - 511 = 0 reads as black.
     - major
     - column_digital outputs CDS = 511 whenever the signal conversion sees no crossing, whatever the reset count.
     - tests/logic cases 'window, neither crosses' and 'window, signal misses' (make test) give CDS = 511.
   * - R13
     - The gain row is judged at the code the model's search picks, but ramp_trim searches on the ramp alone; the real procedure's second count includes the M_RST step and latency and can saturate, so it may pick a code about 3% fast.
     - major
     - Not fixed yet: the model needs a slope per TRIM code and the reset residue at VRAMP = 0.20 V from transistor runs, and ramp_trim must then use the model's code.
     - Open, listed in signoff/pending as trim_procedure_model. ramp_trim still searches on the ramp generator alone.

The reviewers also found sound, and this release did not contradict: the code order and sign (CDS positive
for light), the cancellation of M_AMP's threshold in CDS, the slope and timing arithmetic, the row-line drop,
column power (0.60 uW in CI against 0.8 uW planned) and ramp, buffer and driver power (60.7 uW in CI against
80 uW planned). The buffer's load step is printed by rowline as load_step_lsb (0.80 LSB at tt in a run of
``signoff sim signoff/nyacol.toml rowline --corner tt_1p20V_27C``), above the plan's 0.24 mV, and has no limit.
