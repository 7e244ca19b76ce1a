# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix that went in. Figures come from plain ngspice runs of the block (its bench or a short deck of the same cells) at the corner given, unless an entry names another run. Those plain runs are not part of CI.

## Bias

**Mirror ratios off by up to 25%.** The first bias fed IBIAS_R from a 0.83 um device mirrored off a 3.33 um input diode. IBIAS_R came out at 0.19 uA at ss and 0.31 uA at ff instead of 0.25 uA. Narrow-width threshold shifts differ between the two widths, and in weak inversion that moves the current. Every mirror now uses the same 1u/2u NMOS unit, repeated with m.

**30% more current at the output than in the diode.** With equal units the outputs still carried 0.34 uA for 0.25 uA at tt. The input diode sits at 0.19 V of drain and the outputs at about 0.6 V, and even L = 2u devices show that much drain-induced current. Every output now has a cascode whose gate is the input cascode diode's drain, and IBIAS_R reads 0.253, 0.251 and 0.257 uA at tt, ss and ff.

**VBN and IBIAS on one node.** A subcircuit cannot give two ports to one net, so the plan's separate VBN and IBIAS pins could not both be the input diode. VBN now has its own diode behind a PMOS turnaround at 0.3 uA.

## Column comparator

**Micro-amps of crowbar current in the output inverter.** With VSIG below VREF the mirror output STAGE only falls to the tail node, about 0.44 V at tt, so an inverter there stayed half on and the column drew 7.3 uA. The inverter became a PMOS stage with a quarter-unit NMOS sink (about 75 nA), and the column with its bias drew 2.8 uA at the same point.

## Row driver

**Well collapse at hand-over.** With the line-side well switch's gate at VDD, the well floated while the precharge gate charged from it. The well fell to 0.8 V, OUT forward-biased it by 0.62 V and the boost reached only 1.91 V at tt. The switch's gate now comes from the slow WELLB node, which turns it on before the precharge ends, and the switch is 4 um wide. The worst forward bias is 0.05 V.

**False leakage from the operating point.** A weakly held node made the operating point need gmin or source stepping, and ngspice then left a shunt in the transient, which showed as 0.11 nA of static current and 15 mV of droop. The boost benches start from zero with uic and a 1 us supply ramp.

**Step size error.** A 1 us step limit while the line holds gave a 9 mV droop error. The boost benches use 50 ns throughout.

**Idle drivers dominated the whole-circuit runs.** The first driver had 37 transistors, and with 30 of the 32 drivers idle a 20 us whole-circuit run took 56 s against 13 s with only the two active drivers. The driver was redrawn with 14 transistors: one input inverter, an RC delay node (a 0.3/10 um NMOS into 55 fF) whose falling edge orders well hand-over, end of precharge and boost, the precharge PMOS, its gate pair, the bottom-plate inverter, the well switch pair and the stacked pull-down.

**Well dip at the end of a row.** In the first lean draft the precharge gate fell to 0 V when IN fell, so the precharge PMOS turned on and dragged the floating well 0.22 V below VDD. A PMOS now holds that gate at the well while IN is low, and the dip is 0.045 V.

**Power-up well lag.** With the delay capacitor to VSS, WELLB stayed low during the supply ramp and pulled the well 0.295 V below the line at ss. The capacitor now goes to VDD, and the lag is 0.211 V during power-up only.

## Ramp generator

**Bent ramp.** A lone weak-inversion NMOS mirror changed its current by 7 to 25% between 0.15 and 0.45 V of drain. A small amplifier with a Miller capacitor now holds the mirror's input drain at the RAMP voltage.

**Slope rising 5% along the ramp at ff 70 C.** Off NMOS trim switches leaked from floating nodes into the DAC output. The trim switches are now PMOS at the supply end of each unit, with L = 1u, driven through inverters.

**Gate tunnelling into the ramp.** A thin-oxide run switch in the mirror output's drain passed about 1.1 nA into RAMP at ff 70 C (gain -3.4%). A thick-oxide switch there dropped 77 mV at ss. The run switch now sits in the mirror output's source, with a matching copy on the reference side, and both are thick oxide. The same change cured a 3.4 LSB droop of the held ramp.

**Gain drift with the DAC's mismatch.** With three mismatch samples at each corner, the gain error after the trim search reached -1.59 % at ff 1.32 V 70 C and +1.39 % at ss, against 1.5 % (first CI run of the row). The bench fed IBIAS_R from an ideal 0.25 uA with 100 MOhm to ground, which carries 2.6 % of the reference at 0.65 V, so the DAC current rose 3.9 %/V with the supply where the macro's cascoded sink does not. The 4u/4u discharge mirror ran in weak inversion, where an offset between its halves moves the slope by 3.0 %/mV at 27 C and that sensitivity drifts by -0.39 %/mV at ff 70 C (plain runs of the cell with a gate offset). The bench now sinks IBIAS_R through the bias cell as the macro does, the mirror is 1u/16u, the hold amplifier's load is 0.5u/16u, and the bias cell's ramp branch holds its copy's drain at the input diode's with a small amplifier. The gain error then read -0.67 to +0.53 % over the three samples at every corner (signoff sim runs of ramp_trim).

**The hold tail on VBP banded the row.** The bias ramp branch's amplifier first took its tail current from VBP. A row's swing kicks VBP by about 13 mV, which moved IBIAS_R by 2.9 % in mid-ramp, and the dark CDS banding at ss went from -0.15 to -1.8 LSB (history bench at ss). The tail now hangs on the turnaround, and the kick moves IBIAS_R by 0.6 %.

**KLU lost the ramp trim bench's operating point.** With KLU set for every run, the ramp trim bench's operating point failed at code 12 in one mismatch sample at tt, so one search step read as a saturated count. The default solver converges there, so only the whole-circuit runs use KLU.

## Ramp buffer

**Low first-stage gain.** The NMOS mirror load at L = 1u had poor output resistance at 0.3 V of drain. L = 8u raised the loop gain to about 66 dB.

**Load step above 1 LSB.** The step when a dark row's 19 uA comes on is set by the closed-loop output resistance. Raising the output pull-up from 34 to 46 uA brought it to 0.80 LSB at tt and 0.93 LSB at ss. A wide-swing cascoded load was tried and dropped, because its cascodes sat in triode below the output device's gate voltage.

**Loop break too small.** A 1 kH break inductor let the sense switch load the loop at 1 Hz, and the bench read 41 dB of gain. The break is 1 MH.

**A lone NMOS load held the loop gain.** In this kit an NMOS at 3.4 uA and 0.28 V of drain voltage showed 0.7 to 1.7 uS of output conductance for any length from 4u to 16u (plain DC sweeps at tt), three to eight times the PMOS input device's, so the first stage gave only about 37 dB and the line sat 0.28 mV higher against the ramp while a dark row's 19.7 uA flowed (history deck at ff, plain run). The load is now an 8u/4u mirror under 8u/1u cascodes, biased by a diode and a 35 um rhigh, and the output stage carries 1.5 times the current (M_OUT 60u/3u, pull-up 83 units). The line then sits about 0.08 mV higher instead (plain run). The follower error now moves with the input level by -0.6 to -1.2 mV/V where it moved by +0.1 to +0.6 mV/V (buffer_range deck swept with the pixels off, plain runs), and the ramp's last 0.06 V at ff lies outside the 1 LSB follower range (0.04 V before).

| Figure (signoff sim runs) | Corner | Last cut | Cascoded load |
|---|---|---|---|
| load_step_lsb (rowline) | tt, ss, ff | 0.45, 0.53, 0.42 | 0.31, 0.35, 0.30 |
| phase_margin_deg (buffer_loop) | tt, ss, ff | 81.3, 82.9, 76.5 | 84.4, 86.0, 79.6 |
| loop gain, pixels off, dB (buffer_loop) | tt, ss, ff | 65.5, 66.2, 63.4 | 73.9, 75.2, 71.0 |
| input_top_v (buffer_range) | ss | 0.636 | 0.683 |
| drivers_uw (power) | tt | 129.35 | 187.62 |

**The follower range ended at 0.21 V at ff.** With M_OUT at 60u/3u the buffer_range bench kept the follower error within 1 LSB down to 0.16 V at tt, 0.13 V at ss and only 0.21 V at ff, so the ramp's last 0.06 V at ff lay outside it. M_OUT's drain is the bus, which follows the ramp. With the input held at each level and the pixels conducting (buffer_range deck at ff, plain runs), M_OUT carried 166 uA and left saturation below about 0.25 V of drain. Its output conductance rose from 42 to 605 uS between 0.30 and 0.15 V of input, and FIRST rose from 0.311 to 0.355 V to hold its current. TAIL had fallen to 0.446 V, so M_INP kept only 0.09 V across it and went into triode (0.38 to 7.8 uS), and the follower error grew from 0.76 to 4.0 mV. At tt and ss M_OUT left saturation in the same way, but M_INP kept its headroom. A narrower input pair lifted TAIL but lowered the pair's gm, and the range at ff fell to 0.22 V (plain runs). M_OUT is now 90u/2u (W/L = 45), nearer weak inversion. At ff FIRST sits at 0.225 V, level with MIRROR, it rises 22 mV down to 0.15 V of input, and M_INP keeps 0.20 V across it. The load cascodes now sit at or below their saturation voltage, so R_CAS went from 35 to 30 um to move 26 mV of FIRST from the load to its cascode at tt. The loop gain at ff fell from 71.0 to 66.3 dB, and the line's offset under the row's current at the ramp's top rose from 0.08 to 0.14 mV at ff (buffer_range deck, pixels on minus off, plain runs).

The model's INL did not follow the range. With the line straight (the ramp_line fit's level deviation fell from 1.74 to 0.10 LSB at ff), model_inl reads 5.59 LSB at ff against 3.85 before, with the crossing fit unchanged. The transfer curve's bow keeps its shape, -3.2, +2.3 and -4.2 LSB at the top, middle and bottom before and -4.9, +2.6 and -5.8 LSB now. The buffer's bend at the ramp's bottom had been offsetting the crossing's own curvature (a2 of 0.25 /V at ff against 0.07 /V at tt), so the INL at ff comes from the crossing, not from the buffer.

| Figure (signoff sim runs) | Corner | M_OUT 60u/3u, R_CAS 35u | M_OUT 90u/2u, R_CAS 30u |
|---|---|---|---|
| input_bottom_v (buffer_range) | tt, ss, ff | 0.162, 0.134, 0.209 | 0.089, 0.073, 0.128 |
| input_top_v (buffer_range) | tt, ss, ff | 0.844, 0.683, 1.023 | 0.849, 0.688, 1.017 |
| phase_margin_deg (buffer_loop) | tt, ss, ff | 84.4, 86.0, 79.6 | 88.9, 90.2, 84.2 |
| loop gain, pixels off, dB (buffer_loop) | tt, ss, ff | 73.9, 75.2, 71.0 | 74.0, 76.3, 66.3 |
| load_step_lsb (rowline) | tt, ss, ff | 0.31, 0.35, 0.30 | 0.18, 0.22, 0.27 |
| drop_lsb (rowline) | tt, ss, ff | 0.209, 0.215, 0.204 | 0.209, 0.215, 0.204 |
| inl_lsb (model_inl) | tt, ss, ff | 0.89, 0.82, 3.85 | 1.09, 0.87, 5.59 |
| lag_lsb, banding_reset_lsb, banding_cds_lsb (history) | ff | 0.0085, 0.49, -1.183 | 0.002, 0.439, -1.212 |

## Whole circuit

**The co-simulation stalled at the first row.** ngspice's d_cosim with Icarus stops advancing once an output port wider than 32 bits changes (a 33-bit counter stalls, a 32-bit one runs). The logic had 34 outputs, 16 of them a one-hot row reset. The row reset is now one strobe, decoded with each row's select by kit AND gates in the macro, and the logic's output vector is 19 bits.

**No operating point.** With 1,500 devices and co-simulated logic the operating point failed every homotopy, and ngspice repeated its transient fallback without end. Every whole-circuit bench now starts from zero with uic, ramps its supplies over 1 us and lets bias and ramp settle for 4 us before the first row.

**Crossing levels from copies of the pixel did not match the run.** The first row bench took V_X from floating-photodiode copies of the pixel, load and comparator, started from the run's photodiode level. Referring that level to V_START with one coupling figure failed, because k = dV_PD/dV_line is 0.03 with M_AMP off and 0.09 to 0.13 near its crossing. Copies that replayed the line's history still tripped up to 30 mV away, because in window mode M_AMP already conducts in weak inversion while the ramp is held 8 codes above the crossing, so the trip depends on the column line's and M_AMP drain's history. The row bench now reads V_X as the row line's level where the comparator trips in the run itself, and cds_error_lsb came to -0.75 LSB at tt where the copies gave +12.

**Windows placed from the wrong reset level.** The scout copies were first reset with 10 ns edges at VDD + 0.75 V, and the run's crossings fell 13 and 14 codes into their 16-code windows at tt. The pixel reset does not settle fully in 15 periods, so the reset level depends on how far rr rises, how fast it falls and where the photodiode starts. The scout now resets its copies through real row drivers, from an exposed photodiode level, and at tt both crossings land 4 to 10 codes into their windows.

**Reset window at ss.** The scout's reset copy first ran a full ramp from V_START after an idle spell with the line at VDD. At ss 1.08 V 0 C that put the reset crossing at 0.395 V, but in the run the comparator had already tripped when the reset window opened at 0.401 V, and the reset count read 511. After its reset the pixel sits at its crossing, and its floating photodiode follows the line strongly, so the trip depends on the line's path. The scout's reset copy now stays selected, holds the line at the reset level through the reset and settling, steps 10 codes above it and ramps down, as a conversion does.

**FPN signal windows opened too late.** In a plain run of the fpn_mid bench at tt (`python3 scripts/fpn_bench.py mid`), all 16 reset conversions landed 6 to 7 codes into their window, but only 2 of the 16 signal conversions did, and the others crossed before their window opened. The bench's short pre-reset took the ramp straight to the reset level through VRAMP, while a real row runs it 32 counts from V_START, and the two paths leave the photodiode a few millivolts apart. The pre-reset is now the reset half of a row, ramp run included.

**A column with missed windows reported no spread.** In the first sign-off run one FPN sample missed all 32 windows, every code read 511, and the bench printed sigma_lsb = 0, which met the limit. The bench now stops with an error whenever a pixel misses a window, because such a column has no spread to report.

**FPN windows closed before the crossing.** In the first CI run with the shared references, the third mismatch sample at ss missed windows. 2 of 16 dark pixels and 4 of 16 mid-scale pixels crossed after their reset window had closed, so fpn_dark and fpn_mid gave no value. Each window opened 12 codes before row 0's crossing on the scout, which leaves about 4 codes after it. Across the three samples row 0 crossed in the column run from 1.7 codes before to 2.4 codes after its scout, at the same line level within 0.2 mV, and the 16 pixels of a sample spread over 3.1 codes, so the crossings ran from 3.1 codes before to 3.7 codes after the scout's. The FPN windows now open 8 codes before the scout's crossing, as in the other whole-circuit benches. A signoff sim run of fpn_mid at ss then converted all 16 pixels of all three samples, with sigma_lsb 0.58, 0.50 and 0.25 LSB, and the CI run of this release converted every pixel of both benches and gave the same three mid-scale figures.

## Column state and references

**VREF followed VDD.** The first VREF was a PMOS V_SG below VDD, while VSIG after a pixel reset sits at V_PD, so at ff 1.32 V 70 C the reset conversion never tripped and at ss a window opened with VSIG only 10 to 50 mV above VREF. VREF now comes from a replica of M_AMP held in reset on the ramp bus (16 copies at four times I_LOAD, so it sits n U_T ln 4 below the pixel's reset level) and follows the line, the process and the temperature.

**Precharge of VSIG to VDD overloaded the ramp buffer.** A 0.5/0.5 um PMOS pulled every column line to VDD during each ramp reset. In window mode the 127 dark far columns are already past their crossing at the signal window, so each drew what the switch could give through its M_AMP into the row line. The line sat 53 mV above the ramp during the ramp reset and fell to 0.04 V when the precharge let go, and the comparator tripped at the window start (debug run of the row bench at tt). The precharge to VDD was removed.

**Current-limited precharge kicked VBP.** A second attempt added about twice I_LOAD from a 1/8 um PMOS on VBP behind the switch. The buffer then held the line, but the 128 loads left triode together at each release and kicked VBP by 10 mV, which recovered over about 2 us. A crossing then moved with where the window opened: 8 codes after the window start it read 14 to 16 codes in, against a crossing 6 codes earlier from a 32-code lead (bench-driven runs of the macro at tt with the precharge ending 0 or 5 periods before the window). It was removed.

**A clamp of VSIG stole the reset current.** A third attempt clamped VSIG with a PMOS to VSS whose gate came from a second replica, eight times denser than the pixel. The clamp level came out only 25 mV above the pixel's reset level, so during the reset the clamp took about half of I_LOAD and the photodiode settled 31 mV low. The clamp's bias copy also sat at 40 mV at the ramp's low end, where its current sink could not work. It was removed.

**What holds the column state instead.** With VREF from the replica, VBP made stiff and every row reset by a whole previous row, VSIG reaches its own equilibrium within about 0.2 us of each ramp reset, so it needs no precharge. The remaining dependence on where the window opens came from VBP still recovering from the row select. The VBP reference now runs at 4.8 uA (32 load copies) on 20 pF to VDD. Bench-driven runs of the macro at tt then read the signal at codes 378.42, 378.03, 377.84 and 377.87 and the reset at 89.30, 89.36 and 89.50 for crossings 2, 4, 8 and 12 codes into the window, a CDS spread of 0.36 LSB for 4 to 12 codes. Before, at 1.2 uA, the CDS code spread by 1.65 LSB.

**Row banding through VREF.** With the replica first on the ramp bus, one pixel's dark CDS moved by 2.64 LSB when the other 127 columns of its row were saturated instead of dark (history bench at tt). The dark columns' 19 uA passes the force switch, so the bus sat 9 mV below the line, and VREF with it. The replica now sits on the sense node, which carries no row current, and the banding of the dark CDS fell to 0.54 LSB. The rest came from the ramp buffer's load step as the 127 columns cross together. Doubling the buffer's bias (its load step went from 0.80 to 0.45 LSB at tt, with 76 to 83 degrees of margin) brought it to 0.32 LSB.

**The line sat below the ramp at ss.** The replica's 0.6 uA through a 1 um sense switch put the row line 4.4 mV (7.5 LSB) below the ramp during the pixel reset at ss 1.08 V 0 C, and the reset window, placed from the line level at the scout's trip, opened 3.7 codes before the crossing, so the reset conversion of the row bench saw no crossing. The sense switch is now 4 um wide (1.4 LSB of error), and every window is placed from the scout's trip code instead of its line level.

**Idle pixels drifted toward the park level.** With idle lines parked at 0.51 V (tt), a dark pixel reselected after 5.25 ms crossed 5.8 LSB (tt), 2.4 LSB (ss) and 10.0 LSB (ff) away from one idle for 20 us, through M_AMP's gate leakage towards its source and drain (idle bench, first cut of park_level). Four follower devices instead of one raise the park level by about 45 mV, nearer the dark photodiode, and the shift fell to 3.8, 1.6 and 2.8 LSB.

**M_AMP's gate leaked into the photodiode at ff.** At ff 1.32 V 70 C a selected pixel's photodiode rose while M_AMP was off and its drain sat near VDD. In a plain run of the crossing sweep deck at ff with one more reading at V_START, it rose at 137 V/s for a photodiode at 0.48 V and at 204 V/s at 0.39 V, and at tt at 14.5 V/s and 16 V/s. With M_RST's source on the photodiode instead of the drain it was unchanged, and with M_AMP as a thick-oxide sg13_hv_nmos it was 0.1 V/s or less, so it was M_AMP's gate tunnelling from its drain. A plain run of one M_AMP at ff 70 C with its gate at 0.45 V and its source at 0.40 V read 0.12 pA with the drain at 0.7 V, 0.51 pA at 0.9 V and 3.36 pA at 1.3 V. A lower photodiode crossed later and leaked faster, which bent the crossing curve (a2 of 0.25 /V at ff against 0.07 /V at tt) and left the model's INL at 5.59 LSB at ff (signoff sim run of model_inl). A thick-oxide M_AMP never crossed before the ramp's end. The fix is a 0.5u/0.5u PMOS from VSIG to VSS with its gate on VREF, in the comparator cell and in the far columns. It holds VSIG about 0.4 V above VREF while M_AMP is off, so the drain sits near 0.9 V at ff instead of VDD, and it is off in the pixel reset (VSIG about 45 mV above VREF) and at the trip. The INL then read 0.84, 0.86 and 1.31 LSB at tt, ss and ff, with a2 of 0.073 /V at ff (signoff sim runs of model_inl). It costs about 0.19 uW a column while M_AMP is off. The clamp also made the far columns' swing at their crossing smaller, and banding_cds at ff went from -1.21 to -0.35 LSB and banding_reset from 0.44 to 0.03 LSB (signoff sim run of the history bench at ff). The earlier clamp from a second replica (above) sat only 25 mV above the reset level. This one sits a PMOS threshold above VREF.

**Banding at ff.** Before the VSIG clamp, one pixel's dark CDS moved by -1.18 LSB at ff 1.32 V 70 C when the other 127 columns of its row were saturated instead of dark (CI run of the release before), against 0.5 LSB. Three attempts did not bring it in: VREF's replica on the sense node, the doubled buffer bias and the cascoded buffer load. Plain runs at ff traced the rest to the row driver's boosted rr level, which depended on the row's light (2.4255 V after dark far columns, 2.4214 V after saturated ones), and to the far columns' swing at their crossing. With the clamp, the far columns' VSIG lines swing from about 0.9 V instead of VDD at their crossing, and the row reads -0.35 LSB at ff and banding_reset 0.03 LSB (signoff sim run of the history bench at ff, and the sign-off run of `make check` in this release). The bench gives the far_dark row the same idle gap as the far_saturated row and starts the far columns' photodiodes at 0.5 V.

## Shared references

**A bench line from an ideal source.** The references bench (one column deciding with the row's other 127, their comparators lumped with m = 127) first drove the row line's bus from a 100 Ohm source in place of the ramp buffer. The 127 dark far pixels' current then lifted the line by 8 mV against a row of saturated pixels, and the bench read 13.7 LSB of banding at ff that the buffer's loop never lets the macro see (plain run of the bench). The bench now drives the line through the ramp buffer and a ramp select, as the macro does.

**The ramp buffer on the comparators' VBN.** With the far comparators in and the buffer in the bench, the references bench read 3.9 LSB of banding at ff (plain run). As the 127 far comparators decided together, their output sinks left triode and kicked VBN by about 36 mV, and the ramp buffer, biased from VBN, moved the row line with it while the measured pixel was still deciding. With 20 pF of cap_cmim on VBN and the reference follower below, the bench still read 2.17, 1.70 and 1.91 LSB at tt, ss and ff, and with the buffer on a bias of its own -0.15, -0.16 and +0.10 LSB (plain runs). The buffer and park_level now take VBN_BUFFER, a second diode on the bias cell's turnaround. VBN keeps only the 128 comparators, with 20 pF to VSS and a diode of ten units, so its kick is about 10 mV and it charges in about 4 us from power-up.

**VREF pulled by the row's pairs and clamps.** With the buffer on its own bias and 20 pF on VBN, VREF from the replica alone still read 1.07, 1.05 and 1.42 LSB of banding at tt, ss and ff on the references bench (plain runs). While the far column lines fall toward VREF, the 127 pairs' VREF halves turn on and the 127 clamps turn off, and together they pulled VREF 6 to 8 mV below its value at the window start, against a replica that holds it with about 18 uS. More replica current would have dropped more voltage across the sense switch, so reference_follower, a two-stage follower on VBN_BUFFER, now drives VREF from the replica's level. The bench then read -0.12, -0.17 and +0.21 LSB.

**The follower's first margin.** The first follower had a 3 uA output stage and a 1.2 pF Miller capacitor, and reference_loop read 53 deg of phase margin at tt with the row's pairs conducting, against 60. A 2.4 pF capacitor gave 63 to 66 deg but halved the loop's bandwidth, and the references bench's banding at ff rose from 0.09 to 0.18 LSB. The output stage now carries 6 uA with the 1.2 pF capacitor, and the margin reads 64 to 68 deg at tt, ss and ff (signoff sim runs of reference_loop).

**Bias settling judged on the held line.** The row bench's first settling run took VREF minus the sense node, which settled only after 25 to 30 us at ff. Before the first row the ramp holds whatever level power-up left (about 55 mV) and leaks upward, and VREF minus the sense node moves with the line's level. The settling run now takes VREF against the replica's level, which it follows.

**The 2-code window at ss.** In the first sign-off run the window bench's signal conversion at ss 1.08 V 0 C, with its window opening 2 codes above the crossing, found the comparator already set. Its previous row was the case before it, whose windows differ from the scout's previous row, so each case now follows a previous row like the scout's. With the bias and buffer of that moment all four signal conversions then converted at ss (signoff sim run of the window bench at ss), but the reset conversions of the 2 and 4-code cases found the comparator set as their windows opened. With the final ramp mirror and buffer the 2-code signal conversion at ss finds it set again (CI run). VSIG at the reset window's opening read 0.668, 0.679, 0.700 and 0.721 V for the 2, 4, 8 and 12-code cases, 5.2 mV a code, so VSIG had settled there, and it settles below VREF up to at least 4 codes above the code at which a running ramp trips. Near its crossing VSIG follows the ramp with a lag of several codes at ss. A precharge of VSIG would start each conversion cleared, but the three precharge and clamp attempts above each made the start worse, so window_spread was listed as out of reach at ss, with its figures at tt and ff. With the later VSIG clamp on VREF (Column state and references), which holds VSIG about 0.4 V above VREF while M_AMP is off, the 2-code case's reset conversion found the comparator set as its window opened at ss and now also at tt, and the row read 0.33 LSB at ff (sign-off run of `make check` in the release before). Plain runs of the window deck at tt on the same windows, with and without the clamp, show why the 2-code case sits on an edge. While the line is held at the window start for about 1.2 us, VSIG settles to 2.6 mV (clamp) and 3.0 mV (no clamp) above VREF, and the comparator rises 0.65 us and 0.45 us before the window opens. Without the clamp the same case converted at tt in the release before only because its own scout placed the window a fraction of a code higher.

**Window spread at tt.** With the 1u/16u discharge mirror, the cascoded buffer and each window case after its own previous row, window_spread at tt rose from 0.14 to 0.96 LSB, against 1 LSB (CI run), nearly all of it in the case that opens 2 codes above the crossing, whose reset code reads 0.8 to 1.1 codes earlier than the other three. A run with the 4u/4u mirror kept and the new bias read 0.13 LSB at tt, with the ramp's gain error after trim reaching -1.20 % at ff instead of -0.67 % (signoff sim runs of the window and ramp_trim benches). The discharge mirror's size so trades the ramp's gain drift against the window's spread, and this release keeps the 1u/16u mirror. With the VSIG clamp the 2-code case at tt finds the comparator set as its reset window opens, as the paragraph above describes.

**The 2-code window converts again.** With the far comparators in, the reference follower on VREF and the ramp buffer on its own bias, every case of the window bench converts at every corner, and window_spread reads 0.19, 0.21 and 0.37 LSB at tt, ss and ff (signoff sim runs). Review copies at tt read 0.15 LSB at code 12 instead of the searched 15, and 0.22 LSB without the idle select, so neither of those made the difference. It came with the shared references' changes, and which of the follower and the buffer's own bias matters more was not separated. The row's out_of_reach list and its three attempt records were removed.

## Trim

**The trim's first row left the drain-hold loop saturated.** The first run of the procedure's two rows on the whole circuit, in the order of the plan (a full row converted from 0.20 V, then MODE = 1 from 0.45 V 0.8 us later), read a count difference of 366 against the model's 425 at tt (trim_rows at tt, `signoff sim`). The full row's signal conversion from 0.20 V ran the ramp toward 0 V, below the discharge mirror's range, and the drain-hold loop drove the mirror's gate to the rail. The loop then needs 20 to 30 us to come back, so the run to the reset level fell fast, the pixel's crossing came out 30 mV low and it tripped at count 79 instead of 29, and the MODE = 1 conversion started early. The sequencer now resets the ramp to VRAMP while idle instead of holding it, the tester waits 50 us before each trial, and the full row's signal conversion starts from 0.45 V.

**The pixel leaked between the trim's two trips.** With the loop recovered, the same order read 431 against 425 at tt (trim_rows at tt, `signoff sim`). After its trip in the conversion from 0.20 V the pixel kept its column line low for the rest of the full conversion, about 97 us, and its photodiode lost 3.2 mV before the MODE = 1 trip, 6 counts. The procedure now converts from 0.45 V first, where the pixel trips near the end of the conversion, and runs MODE = 1 from 0.20 V after it. The two trips then see the photodiode within 0.03 to 0.29 mV of each other.

**The crossing corners' ramp_trim no longer ran.** verification/crossings.toml still gave ramp_trim as the plain deck benches/ramp_trim.sp, which became the corner part of the ramp trim bench and no longer instantiates the ramp generator, so `make crossings` failed the three trim rows as errors. It now runs scripts/ramp_trim_bench.py, as the sign-off does.

## Simulation

**Reset levels depended on the time step.** In the column_fpn bench at tt, two of 16 identical pixels read their reset 1 and 5 codes late, and the column's mean moved by 2 codes between a 10 ns and a 5 ns step limit. ngspice's charge tolerance (chgtol) defaults to 1e-14 C, which is 1 mV on a 10 fF photodiode, so the charge injected by M_RST was integrated loosely. Every configuration and the plain runs now set chgtol=1e-15, with device bypass on. With it every pixel reads alike, and the column's CDS is within 0.17 LSB of a run with 5 ns steps. chgtol=1e-17 agreed within 0.01 LSB but doubled the whole-circuit run time.

**Windows placed from pixel copies missed the run.** Once the column state changed, the copies of benches/row_scout.sp placed the windows 5 to 8 codes away from where the macro crossed. The whole-circuit benches now scout on the macro itself: the copies give an estimate, the macro is run once with 64-code windows opening 32 codes above it, and the 16-code windows are placed from the crossings found there.

**buffer_range took its operating point from the transient fallback.** The buffer's DC operating point converges only by ngspice's transient method, so the DC sweep started from an unsettled state. The bench now sweeps INP as a slow transient (1 mV/us) from a start at zero with uic. input_top_v reads 0.644 V at ss 1.08 V 0 C where the DC sweep gave 0.682 V.

**ramp_loop's operating point fell back at a crossing corner.** At ss 1.32 V 0 C the operating point failed every method and the ac run read an impossible state. The bench now sets node sets from the levels it searches, raises the direct-iteration limit and turns the transient fallback off, so a failed operating point is an error.

**A digital clock broke the co-simulation.** Driving the logic's clock from a digital oscillator instead of an analog pulse took the row run from 295 to 178 s at tt, because the pulse's edges set four breakpoints a period. But ngspice then rejected analog steps that reached back past events that Icarus had already taken, and the shim reported a time reversal five times in the run (plain runs in a scratch folder). The row bench keeps the analog clock, with a 100 ns step limit.

## Model

**The crossing bent near V_START.** The model took the crossing as a quadratic in the photodiode level read with the line at V_START. In the crossing sweep (16 floating-photodiode copies on one bench ramp, `python3 scripts/model_parameters.py` at tt), dV_X/dV_PD was 1.02 to 1.10 for crossings from 0.16 to 0.30 V and rose to 3.1 from 0.40 to 0.44 V (2.65 at ss, signoff sim run), and a quadratic over 0.44 to 0.16 V missed by 25 LSB at tt. A photodiode whose M_AMP already conducts at V_START holds inversion charge under its gate, so a level read there is not a measure of the photodiode's charge. The fix reads each copy with the line at 0.75 V and 0.65 V, where M_AMP is off in every copy, and carries that level to V_START along the off-state coupling (0.079 to 0.082 at tt). Against that level the quadratic fits within 0.03 LSB over 0.42 to 0.16 V at tt (model_inl, signoff sim run). The mid-scale pixel of model_match is read at V_START before its row and referred to the same level through the sweep's own pairs of the two readings.

**The model read the schematic pixel.** With the pixel block runs on the schematic pixel, model_match read a model CDS code of 284 against 272 from the whole circuit at tt (signoff sim runs), while the same bench with the column's schematic read 290 against 289. The drawn column puts 0.8 fF from each photodiode to VSS and 0.16 fF from it to M_AMP's drain, which move the crossing against the photodiode level. The crossing and reset runs now take the pixel as drawn (one pixel's devices and the capacitors on its photodiode and drain, read from the extracted column in the run's netlist), and model_match reads -1 LSB at tt (signoff sim run).

**The trim's signal count ran into 511 on a slow part.** The trim reset its pixel with VRAMP at 0.20 V, as planned, and the reset count then read 82 to 88 on an ss part at 27 C and 1.2 V against about 60 on tt and ff parts. At the right code the signal count of 85 + 427 codes reached 511, which the search reads as a slow slope, so in one mismatch sample at ss it stepped past the right code and the ramp's gain error read -1.59 % (CI run, row ramp_gain_mismatch). The tester now holds VRAMP at 0.22 V through the pixel reset and still starts the two conversions at 0.20 and 0.45 V, so the difference is unchanged and the reset count at ss is 51 to 54. The three samples then read -0.27 to +0.46 % at ss (signoff sim run of ramp_trim).

**Photodiode read after the conversion.** model_match first read its pixel's photodiode at V_START after the signal conversion, and then just before the row. Both read 0.5445 V at tt, so the gap above was not the reading. The model's windows were first placed from the transistors' trip codes, and the model then missed its signal window, because with the ramp's -4 % untrimmed gain error a window code starts 15 codes away from the level that a full ramp reaches at the same count. The model's windows are now placed by level, as the tester places them.

**The model and the transistors converted in different windows.** model_match converted the transistors in the scout's 64-code windows, opening 32 codes above the pixel copies' estimate, and the model in its own 16-code windows, opening 8 codes above its own crossing. A window code moves the ramp's start by one nominal LSB while the untrimmed ramp runs 13 % slow at ss and 9 % fast at ff, so the same crossing read a code that depended on where its window opened, 2 to 4 codes over the 23 to 30 codes between the two placements. It read +3 at ss and -6 at ff (CI run). The model's row still converts in its own windows, and the same equations then give the codes for the transistors' windows, after first giving that row's own codes. It then read +1 LSB at ss and -4 LSB at ff, and with the ramp buffer's 90u/2u output sink it reads -1, +2 and -3 LSB at tt, ss and ff (signoff sim runs of model_match).

**No planted fault moved the model's INL past its limit.** The drain-hold amplifier's inverting input labelled VRAMP instead of RAMP bends the ramp (S1 of -955 /s against -66 /s at tt), but the model's INL moved only from +1.13 to -1.47 LSB at tt with the schematic pixel and read 1.57 LSB with the drawn pixel and the present buffer (signoff sim runs), because the ramp's bow opposes the crossing's own curvature. The ramp buffer's input pair with its n-well on VDD gave 1.24 LSB at tt. M_OUT at 6u/3u or 90u/20u left the line off V_START or short of 0.16 V, so model_inl could not measure at all. The model's fault is instead the trim switch of bit 3 on TRIM3 rather than its inverse (tests/faults/trim_bit3_inverted.patch). The DAC is then not monotonic, the model's search picks code 16 at tt with its own gain error after trim at -11.4 %, and ramp_gain reads -11.5 % at that code (signoff sim run of ramp_trim with the patch).

**The model missed the leak along a window conversion.** Before the clamp, the model's crossing came from a sweep whose ramp ran about 70 us from its reading to a mid-scale crossing, while a window conversion of the whole circuit ran about 9 us, so at ff the whole circuit's photodiode fell 5.4 mV further than the sweep's over the same 0.20 V of line (plain runs of the model_match decks at ff with the photodiode read at each crossing). That was the -3 LSB in model_agreement at ff. A leak term in the model was tried: each sweep copy's drift read at V_START from 17.6 to 19.199 us, fitted as dV_PD/dt = r0 - k (V_PD - 0.5 V) over the copies that cross below 0.34 V (121.7 V/s and 767 /s at ff, 41.3 V/s and 37 /s at ss), the crossing curve refitted on each copy's drifted level at its trip, R carried back to the end of rr, and the model's photodiode drifting while its row is selected, rr is low and M_AMP is off. model_match then read 0, +7 and +8 LSB at tt, ss and ff (signoff sim runs), worse than without it at ss and ff, because a reading on a held line right after the off-state steps is not the leak that acts along the ramp. The model keeps no leak term, and the VSIG clamp (Column state and references) removed most of the leak instead.

**The reset residue came from a stiff line.** With the leak gone, model_match read +3 LSB at ff, and the whole circuit's reset conversion crossed 4 codes later than the model's (signoff sim run). Plain runs of the model_match and reset_residue decks at ff with the line, photodiode and VSIG saved showed the same gate voltage at the trip in both, but a photodiode left 1 mV lower against the line after rr fell in the whole circuit. The rr edge of the whole row pulls the line down by 1.5 mV through the buffer while M_AMP is still diode-connected, and the residue bench drove its line from a source through 100 Ohm. Each copy of the residue bench now drives its line through the ramp buffer and select switch with the row's other 127 pixels lumped on it, and R is taken against the line as held through the reset. The crossing then sat 24.6 mV below the held line against 24.8 mV in the whole circuit (plain runs), and model_match read +1, 0 and -1 LSB at tt, ss and ff (signoff sim runs).

## Open

**CI's time with a whole row.** With the far comparators in every whole-circuit run, the trim search in each of the 24 whole-circuit runs, row_gap and the three trim_rows runs, CI took 30.4 minutes on 8 cores and 226 minutes of one core (CI run of this release), and 37.7 minutes and 280 minutes in a second CI run of the same design, against 30 minutes and 200 minutes. The first attempt at it runs the 19 window scouts at reltol=3e-4, which only place windows, and they took 86 s each, against 93 to 130 s at 1e-4 in the faster CI run of the release before. That saving went to trim_rows. The two CI runs of the release before, of one design, took 30.3 and 39.0 minutes and 224 and 289 minutes of one core, so the time varies from run to run by up to 30%. The six FPN samples alone take 18.3 to 19.7 minutes each. Their 16 whole previous rows before the 16 converted rows are what makes each converted row start from a rolling frame's state, and no window, sample or row was cut. In a 40 us piece of an FPN scout at ss (plain runs), over half of the accepted time points were steps below 2 ns at the sequencer's edges, where the kit's standard cells and the bootstrapped drivers switch, `bypass` made no difference, and ngspice's trapezoidal method took 25% fewer points than gear, which the benches use and which was not changed. The column decks of fpn_dark and fpn_mid sample 1 from the CI run, rerun as plain runs with trapezoidal integration, took 933 s each with two runs at once and moved every trip by 0.27 to 0.29 periods on average against the CI run's gear, at most 0.43 periods. Their wall times cannot be compared with CI's eight runs at once, and the change was not adopted. CI's time stands in signoff/pending as not met.

**Solver tolerance on floating photodiodes.** In the model's crossing sweep at reltol=1e-4 one copy's crossing moved by 6 mV when only the other copies' start levels changed, and at 1e-5 to 1e-7 it agreed within 0.3 uV, so the model's pixel decks run at 1e-5. The whole-circuit benches run at 1e-4 (3e-4 in the FPN decks) and were not rerun at 1e-5.



**Previous-row mode.** In `make full-row` at tt (a plain run with the column's schematic, on commit 48b02c8 with the window placement below) the window row after a full row crossed 9.3 codes later in its signal conversion than the full row did, while both reset conversions landed within 0.3 codes, so full_minus_window_lsb read -9.07 LSB. A copy of the bench that holds the ramp while idle, as the release before did, read -9.29 LSB, so the idle ramp reset is not the cause. After its reset conversion trips, a pixel in a full row keeps its column line low for about 85 us while the ramp runs on to 0.15 V, and its photodiode leaks, as in the trim's reversed order (section Trim). In window mode the ramp stops 8 codes after the crossing. The full-row bench now opens its window row's signal window at the scout's crossing instead of 8 codes before it, since with 8 codes the crossing fell just past the window's end. The release before read 0.77 LSB on an earlier design. The effect is the same in every frame of full-mode rows, but it was not measured over pixels or corners, and no spec row covers full-mode conversions.

**The ramp buffer's phase margin above V_START.** buffer_loop breaks the loop at 0.3 V only. In plain runs of its deck at ss with the pixels conducting, the phase margin read 70.2 deg at 0.45 V and 21.9 deg at 0.6 V (18.9 deg with the last output sink). The ramp never starts above the pad's 0.45 V, and park_level, not the buffer, holds idle lines at 0.52 V, so no row uses the buffer there. A pad level above V_START is outside this design.
