ramp generator drain-hold loop gain
* Opens the loop that holds dac_out, the drain of the mirror input MD, at
* RAMP, and reads its unity-gain frequency and phase margin with RAMP at the
* top (0.45 V), middle (0.30 V) and bottom (0.15 V) of the ramp.
*
* The loop runs from dac_out through the gate of MA1, the amplifier, ngate and
* MD back to dac_out, all inside the cell, so no port opens it. The deck opens
* it in ramp_generator_open, a copy of the cell's netlist in which only MA1's
* gate leaves dac_out for a port of its own. A gate is a point of high
* impedance that draws no current, so the inductor holds the operating point
* and the 1 F capacitor drives the test signal into it. dac_out loses only
* MA1's own gate capacitance, a few fF beside the 1 pF Miller capacitor.
*
* A copy can drift from the cell. The deck therefore also runs the cell itself
* and the copy with its loop closed from one stimulus, and prints no margin
* unless both answer alike at dac_out and ngate. Rewrite the copy from the
* cell's netlist when that check fails, and once the cell is simulated from
* its layout.
*
* Every operating point starts from node sets on RAMP, dac_out, ngate, the
* amplifier's load and tail, pgate and IBIAS_R in all three instances.
* Without them the direct iteration failed at every corner, and where gmin
* and source stepping failed too, ngspice's transient fallback handed the ac
* run a state that had not settled. After each operating point the deck moves
* the node sets to the levels just found, so that the next one and the one
* under the ac run start at the answer. The deck turns the transient fallback
* off, so that an operating point that fails voids the run. A level counts as
* reached when RAMP sits within 1 mV of it in all three instances and dac_out
* follows RAMP, and no margin is printed otherwise.
.include ../build/cells/ramp_generator.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
* source that holds RAMP at its level
* The deck raises ramp_drive until RAMP sits at the level, since the mirror
* output sinks about 59 nA through rramp.
.param level=0.45
.param ramp_drive=0.51

* starting levels of the inner nodes
* Read from operating points at tt 1.2 V 27 C and at ss 1.08 V 0 C with bcs
* passives. The deck replaces them with each operating point's own levels as
* it goes.
.param start_dac={level-0.001}
.param start_ngate=0.24
.param start_load=0.25
.param start_tail={level+0.36}
.param start_pgate={vdd-0.42}
.param start_bias={vdd-0.62}
.nodeset v(ramp_open)={level} v(ramp_cell)={level} v(ramp_closed)={level}
.nodeset v(sense)={start_dac} v(drive)={start_dac}
.nodeset v(xcell.dac_out)={start_dac} v(dac_closed)={start_dac}
.nodeset v(xopen.ngate)={start_ngate} v(xcell.ngate)={start_ngate} v(xclosed.ngate)={start_ngate}
.nodeset v(xopen.load)={start_load} v(xcell.load)={start_load} v(xclosed.load)={start_load}
.nodeset v(xopen.tail)={start_tail} v(xcell.tail)={start_tail} v(xclosed.tail)={start_tail}
.nodeset v(xopen.pgate)={start_pgate} v(xcell.pgate)={start_pgate} v(xclosed.pgate)={start_pgate}
.nodeset v(ibias_open)={start_bias} v(ibias_cell)={start_bias} v(ibias_closed)={start_bias}
* Allow the direct iteration 1000 steps
* At the default 100 it stopped short at ss 1.32 V 0 C even from node sets at
* the answer, and the run went on to gmin and source stepping.
.option itl1=1000

* supply
vsupply vdd 0 {vdd}

* Copy of the cell, with MA1's gate on the port amp_input
* Written from build/cells/ramp_generator.spice. Only XMA1 differs.
.subckt ramp_generator_open VDD VSS IBIAS_R VRAMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RESET HOLD RAMP dac_out amp_input
XMR0 ref_switch VSS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=19 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR1 ref_cascode pgate ref_switch VDD sg13_lv_pmos w=0.5u l=10u ng=1 m=19 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 pgate IBIAS_R ref_cascode VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=19 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRB pgate IBIAS_R VSS rhigh w=0.5e-6 l=270e-6 m=1 b=0
XMF0 switch_fixed VSS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=56 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF1 cascode_fixed pgate switch_fixed VDD sg13_lv_pmos w=0.5u l=10u ng=1 m=56 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF2 dac_out IBIAS_R cascode_fixed VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=56 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM40 switch4 trim4_bar VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM41 cascode4 pgate switch4 VDD sg13_lv_pmos w=0.5u l=10u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM42 dac_out IBIAS_R cascode4 VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM30 switch3 trim3_bar VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM31 cascode3 pgate switch3 VDD sg13_lv_pmos w=0.5u l=10u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM32 dac_out IBIAS_R cascode3 VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM20 switch2 trim2_bar VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM21 cascode2 pgate switch2 VDD sg13_lv_pmos w=0.5u l=10u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM22 dac_out IBIAS_R cascode2 VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 switch1 trim1_bar VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 cascode1 pgate switch1 VDD sg13_lv_pmos w=0.5u l=10u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 dac_out IBIAS_R cascode1 VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM00 switch0 trim0_bar VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM01 cascode0 pgate switch0 VDD sg13_lv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM02 dac_out IBIAS_R cascode0 VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI4P trim4_bar TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI4N trim4_bar TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3P trim3_bar TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3N trim3_bar TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P trim2_bar TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N trim2_bar TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P trim1_bar TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N trim1_bar TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI0P trim0_bar TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI0N trim0_bar TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD dac_out ngate ref_source VSS sg13_lv_nmos w=1u l=16u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS ref_source VDD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO RAMP ngate out_source VSS sg13_lv_nmos w=1u l=16u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRUN out_source run VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT tail pgate VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA1 load amp_input tail VDD sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA2 ngate RAMP tail VDD sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA3 load load VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA4 ngate load VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCC dac_out ngate cap_cmim w=25.8e-6 l=25.8e-6 m=1
XMN1P nor_mid RESET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2P run HOLD nor_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1N run RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2N run HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRST VRAMP RESET RAMP VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCR RAMP VSS cap_cmim w=57.7e-6 l=57.7e-6 m=4
.ends

* Bias each instance as in operation
* Every instance has its own feeds, so that the three share only the supply.
* The bias sinks 0.25 uA from IBIAS_R through the 100 MOhm output impedance
* of a cascoded sink. The trim word is code 12 (TRIM3 and TRIM2 high) through
* 1 kOhm drivers, RESET and HOLD are low, and VRAMP sits at the reset level
* behind the 5 kOhm pad. RAMP is held at its level through 1 MOhm, which C_R
* outweighs above 8 kHz, far below the crossover, so that RAMP sees C_R as
* during a ramp. A 50 fF MIM capacitor (5.8u x 5.8u) stands for the gate load
* of the ramp buffer's input pair.

* Opened loop
ibias_open ibias_open 0 0.25u
rbias_open ibias_open 0 100meg
vvramp_open vramp_open_source 0 0.45
rvramp_open vramp_open_source vramp_open 5k
vhigh_open high_open_source 0 {vdd}
rtrim3_open high_open_source trim3_open 1k
rtrim2_open high_open_source trim2_open 1k
vlow_open low_open_source 0 0
rtrim4_open low_open_source trim4_open 1k
rtrim1_open low_open_source trim1_open 1k
rtrim0_open low_open_source trim0_open 1k
rreset_open low_open_source reset_open 1k
rhold_open low_open_source hold_open 1k
vramp_open ramp_open_source 0 {ramp_drive}
rramp_open ramp_open_source ramp_open 1meg
xload_open ramp_open 0 cap_cmim w=5.8e-6 l=5.8e-6 m=1
xopen vdd 0 ibias_open vramp_open trim4_open trim3_open trim2_open trim1_open trim0_open
+ reset_open hold_open ramp_open sense drive ramp_generator_open

* Break the loop at MA1's gate
* The 1 MH inductor closes the loop at DC and is 0.8 TOhm at the crossover,
* and the 1 F capacitor injects the test signal.
lbreak sense drive 1meg
cbreak drive inject 1
vinject inject 0 dc 0 ac 1

* Cell itself, loop closed, for the copy check
ibias_cell ibias_cell 0 0.25u
rbias_cell ibias_cell 0 100meg
vvramp_cell vramp_cell_source 0 0.45
rvramp_cell vramp_cell_source vramp_cell 5k
vhigh_cell high_cell_source 0 {vdd}
rtrim3_cell high_cell_source trim3_cell 1k
rtrim2_cell high_cell_source trim2_cell 1k
vlow_cell low_cell_source 0 0
rtrim4_cell low_cell_source trim4_cell 1k
rtrim1_cell low_cell_source trim1_cell 1k
rtrim0_cell low_cell_source trim0_cell 1k
rreset_cell low_cell_source reset_cell 1k
rhold_cell low_cell_source hold_cell 1k
vramp_cell ramp_cell_source 0 {ramp_drive} ac 1
rramp_cell ramp_cell_source ramp_cell 1meg
xload_cell ramp_cell 0 cap_cmim w=5.8e-6 l=5.8e-6 m=1
xcell vdd 0 ibias_cell vramp_cell trim4_cell trim3_cell trim2_cell trim1_cell trim0_cell
+ reset_cell hold_cell ramp_cell ramp_generator

* Copy with its loop closed, for the copy check
ibias_closed ibias_closed 0 0.25u
rbias_closed ibias_closed 0 100meg
vvramp_closed vramp_closed_source 0 0.45
rvramp_closed vramp_closed_source vramp_closed 5k
vhigh_closed high_closed_source 0 {vdd}
rtrim3_closed high_closed_source trim3_closed 1k
rtrim2_closed high_closed_source trim2_closed 1k
vlow_closed low_closed_source 0 0
rtrim4_closed low_closed_source trim4_closed 1k
rtrim1_closed low_closed_source trim1_closed 1k
rtrim0_closed low_closed_source trim0_closed 1k
rreset_closed low_closed_source reset_closed 1k
rhold_closed low_closed_source hold_closed 1k
vramp_closed ramp_closed_source 0 {ramp_drive} ac 1
rramp_closed ramp_closed_source ramp_closed 1meg
xload_closed ramp_closed 0 cap_cmim w=5.8e-6 l=5.8e-6 m=1
xclosed vdd 0 ibias_closed vramp_closed trim4_closed trim3_closed trim2_closed trim1_closed trim0_closed
+ reset_closed hold_closed ramp_closed dac_closed dac_closed ramp_generator_open

.control
* Turn off the transient fallback of the operating point
* A step of zero deselects it, and the first three entries keep the direct
* iteration, gmin stepping and source stepping.
optran 1 1 1 0 10u 0
save v(sense) v(drive) v(ramp_open) v(ramp_cell) v(xcell.dac_out) v(xcell.ngate) v(dac_closed) v(xclosed.ngate)
save v(ramp_closed) v(xopen.ngate) v(xopen.load) v(xopen.tail) v(xopen.pgate) v(ibias_open)

* Declare the kept figures in the constant plot
* Vectors made after an analysis belong to its plot and vanish with it.
let failed_levels = 0
let copy_error = 0
let checked_levels = 0
let drive_level = 0
let op_drive = 0
let level_error = 0
let ramp_open_v = 0
let ramp_cell_v = 0
let ramp_closed_v = 0
let dac_open_v = 0
let dac_cell_v = 0
let ngate_v = 0
let load_v = 0
let tail_v = 0
let pgate_v = 0
let bias_v = 0
let pass_count = 0
let margin = vector(3)
let crossing = vector(3)
let index = 0

foreach level 0.45 0.30 0.15
  * Aim the node sets at the level
  alterparam level = $level
  if index > 0
    let dac_v = dac_open_v + $level - ramp_open_v
    let tail_v = tail_v + $level - ramp_open_v
    alterparam start_dac = $&dac_v
    alterparam start_tail = $&tail_v
  end
  let drive_level = $level + 0.06

  * Raise the source until RAMP sits at the level
  * RAMP lies below the source by the mirror output current times 1 MOhm,
  * which hardly moves with RAMP, so each pass corrects by the error left.
  let pass_count = 0
  let level_error = 1
  while level_error > 1e-4
    if pass_count > 7
      break
    end
    let op_drive = drive_level
    alterparam ramp_drive = $&op_drive
    reset
    op
    let ramp_open_v = v(ramp_open)
    let ramp_cell_v = v(ramp_cell)
    let ramp_closed_v = v(ramp_closed)
    let dac_open_v = v(sense)
    let dac_cell_v = v(xcell.dac_out)
    let ngate_v = v(xopen.ngate)
    let load_v = v(xopen.load)
    let tail_v = v(xopen.tail)
    let pgate_v = v(xopen.pgate)
    let bias_v = v(ibias_open)
    let drive_level = drive_level + $level - ramp_open_v
    let level_error = abs($level - ramp_open_v)
    let pass_count = pass_count + 1
    destroy all
    * Move the node sets to the levels just found
    alterparam start_dac = $&dac_open_v
    alterparam start_ngate = $&ngate_v
    alterparam start_load = $&load_v
    alterparam start_tail = $&tail_v
    alterparam start_pgate = $&pgate_v
    alterparam start_bias = $&bias_v
  end
  echo "level $level: ramp $&ramp_open_v V, dac_out $&dac_open_v V, cell ramp $&ramp_cell_v V, closed copy ramp $&ramp_closed_v V, $&pass_count operating points"

  * Check that every instance sits at the level
  * dac_out follows RAMP to within the amplifier's offset, 1 mV at slow and
  * 6 mV at fast corners, while the latched state parts them by far more.
  let level_reached = 1
  if abs(ramp_open_v - $level) > 1e-3
    let level_reached = 0
  end
  if abs(ramp_cell_v - $level) > 1e-3
    let level_reached = 0
  end
  if abs(ramp_closed_v - $level) > 1e-3
    let level_reached = 0
  end
  if abs(dac_open_v - ramp_open_v) > 10e-3
    let level_reached = 0
  end
  if abs(dac_cell_v - ramp_cell_v) > 10e-3
    let level_reached = 0
  end

  if level_reached = 0
    let failed_levels = failed_levels + 1
    echo "error: level $level not reached, so it has no margin"
  else
    * Run the loop and the copy check
    * Rerun the last operating point's source with the node sets at its
    * levels, so that the ac run's own operating point starts at the answer.
    alterparam ramp_drive = $&op_drive
    reset
    * Below about 10 kHz the return ratio sits near -180 degrees, because with
    * MA1 opened, MO and C_R close a positive loop through MA2. That loop is
    * far below this one at the crossover, so the margin there is the one read.
    ac dec 40 1 1g
    let loop = -v(sense)/v(drive)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    * Preset a failure mark, since a failed measure keeps the old value.
    let unity_hz = -1
    meas ac unity_hz when loop_db=0 fall=1
    let phase_deg = 0
    if unity_hz > 0
      meas ac phase_deg find loop_deg at=unity_hz
      * Fold the margin into -180 to 180 degrees
      let margin_here = 180 + phase_deg - 360*floor((360 + phase_deg)/360)
      let margin[index] = margin_here
      let crossing[index] = unity_hz
      echo "level $level: unity gain $&unity_hz Hz, margin $&margin_here deg"
    else
      let failed_levels = failed_levels + 1
      echo "error: no unity-gain crossing at level $level"
    end
    let dac_error = vecmax(abs(v(xcell.dac_out) - v(dac_closed))/abs(v(xcell.dac_out)))
    let gate_error = vecmax(abs(v(xcell.ngate) - v(xclosed.ngate))/abs(v(xcell.ngate)))
    echo "level $level: copy check, largest relative difference $&dac_error at dac_out, $&gate_error at ngate"
    if dac_error > copy_error
      let copy_error = dac_error
    end
    if gate_error > copy_error
      let copy_error = gate_error
    end
    let checked_levels = checked_levels + 1
    destroy all
  end
  let index = index + 1
end

* Print the figures
* A figure whose run failed is left out, so the sign-off reads it as missing.
* The copy check counts only once it has run at all three levels.
if checked_levels < 3
  echo "error: the copy check ran at $&checked_levels of 3 levels"
else
  echo "copy_error = $&copy_error"
  * Fail the copy above 1e-4
  * Equal netlists agree to about 1e-6, and a Miller capacitor 0.4% off
  * shows as 4e-3.
  if copy_error > 1e-4
    echo "error: the loop-break copy no longer matches the cell; rewrite it from the cell's netlist"
  else
    if failed_levels = 0
      let margin_top = margin[0]
      let margin_mid = margin[1]
      let margin_bottom = margin[2]
      let unity_top = crossing[0]
      let unity_mid = crossing[1]
      let unity_bottom = crossing[2]
      echo "phase_margin_top_deg = $&margin_top"
      echo "phase_margin_mid_deg = $&margin_mid"
      echo "phase_margin_bottom_deg = $&margin_bottom"
      echo "unity_gain_top_hz = $&unity_top"
      echo "unity_gain_mid_hz = $&unity_mid"
      echo "unity_gain_bottom_hz = $&unity_bottom"
      let phase_margin = vecmin(margin)
      let unity_gain = vecmin(crossing)
      echo "phase_margin_deg = $&phase_margin"
      echo "unity_gain_hz = $&unity_gain"
    end
  end
end
echo "failed_levels = $&failed_levels"
.endc
.end
