reference follower loop gain on the row's comparators
* Opens the reference follower's loop at FB and reads its unity-gain frequency
* and phase margin with the row line at the top (0.45 V), middle (0.30 V) and
* bottom (0.15 V) of the ramp. VREF carries the 128 comparators' VREF inputs
* and clamps: one column comparator and the far columns' 127, lumped. Copy
* "before" holds their column lines high, as before the row crosses, so the
* pairs' VREF halves are off. Copy "after" holds them low, with those halves
* conducting and their gate capacitance largest.
.include ../build/cells/bias.spice
.include ../build/cells/reference_follower.spice
.include ../build/cells/column_comparator.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.param level=0.45

* One follower on its load
.subckt reference_copy vdd vsig_level=0
ibias vdd ibias 1u
rbias vdd ibias 100meg
rramp_reference vdd ibias_r 1meg
xbias vdd 0 ibias vbn vbp replica ibias_r sense vbn_buffer bias
* Row line, from a 1 kOhm source that stands for the sense switch and the buffer
vsense sense_source 0 {level}
rsense sense_source sense 1k
xfollower vdd 0 replica vref fb vbn_buffer reference_follower
* Column lines of the row, from 10 kOhm
vsig vsig_source 0 {vsig_level}
rsig vsig_source vsig 10k
xcomparator vdd 0 vsig vref vbn out column_comparator
xpair_signal mirror vsig tail 0 sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpair_reference stage vref tail 0 sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmirror_out stage mirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtail tail vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclamp 0 vref vsig vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=127 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* VREF's wire to 128 columns
cw_vref vref 0 150f
* Break the loop at FB
* The inductor closes the loop at DC and opens it in ac, and the capacitor
* injects the test signal. FB is a gate, so the break loads nothing.
lbreak vref fb 1meg
cbreak fb inject 1
vinject inject 0 dc 0 ac 1
.ends

vsupply vdd 0 {vdd}
xbefore vdd reference_copy vsig_level={vdd - 0.15}
xafter vdd reference_copy vsig_level=0.1

.control
save xbefore.vref xbefore.fb xafter.vref xafter.fb xbefore.replica xbefore.sense
let worst = 1000
let failures = 0
foreach level 0.45 0.30 0.15
  alterparam level = $level
  reset
  op
  let offset_mv = (v(xbefore.vref) - v(xbefore.replica)) * 1e3
  echo "reference_loop: line at $level V, VREF above the sense node by $&v(xbefore.vref) - $&v(xbefore.sense) V"
  print offset_mv
  ac dec 40 1 1g
  let loop_before = -v(xbefore.vref)/v(xbefore.fb)
  let loop_after = -v(xafter.vref)/v(xafter.fb)
  foreach copy before after
    let loop_db = db(loop_$copy)
    let loop_deg = 180/pi*cph(loop_$copy)
    * Preset a failure mark, since a failed measure keeps the old value
    let unity_hz = -1
    meas ac unity_hz when loop_db=0 fall=1
    let phase_deg = 0
    meas ac phase_deg find loop_deg at=unity_hz
    if unity_hz > 0
      let margin = 180 + phase_deg
      echo "reference_loop: $copy at $level V: unity gain at $&unity_hz Hz, margin $&margin deg"
      if margin < worst
        let worst = margin
      end
    else
      echo "reference_loop: $copy at $level V: no unity-gain crossing"
      let failures = failures + 1
    end
  end
end
if failures > 0
  echo "phase_margin_deg = failed"
else
  let phase_margin_deg = worst
  print phase_margin_deg
end
.endc
.end
