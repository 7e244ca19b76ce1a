ramp buffer loop gain on the row line
* Opens the ramp buffer's loop at FB and reads the unity-gain frequency and
* phase margin on the row line, before the row's pixels cross (pixels off)
* and after (pixels conducting, their column lines tied to the line).
.include ../build/cells/ramp_buffer.spice
.include ../build/cells/ramp_select.spice
.include ../spice/row_line.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
* line level and photodiode state
.param line_level=0.3
.param pd_high=0

* supplies
vdd vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

* Make VBN with the bias diode
ibias_n vdd vbn 0.3u
rbias_n vdd vbn 100meg
xdiode_n vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Make VBP with the column load diode
ibias_p vbp 0 0.15u
rbias_p vbp 0 100meg
xdiode_p vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Feed the ramp level into the ramp capacitor node
vramp ramp_source 0 {line_level}
rramp ramp_source inp 5k
c_ramp inp 0 20p

* Drive row select 0.6 V above VDD
vrs rs_source 0 {vdd+0.6}
rrs rs_source rs 1k
* Drive the ramp select switches on
vsel sel_source 0 {vdd}
rsel sel_source sel 1k
* Hold every photodiode low or high
* The 100 MOhm feed lets the photodiode node float in the run, as in the
* pixel, while the operating point still sets its level.
vpd pd_source 0 {pd_high*vdd}
rpd pd_source pd 100meg
cpd pd 0 1.28p

* Hold the park line at its level
* The park switch is off while the row is selected. 300 kOhm and 3 pF stand
* for park_level's output and the 15 idle lines that share it.
vpark park_source 0 0.52
rpark park_source park 300k
cpark park 0 3p

* buffer
xbuffer vdd_buffer 0 inp bus fb vbn ramp_buffer
* select switches
xselect vdd 0 sel bus sense park line ramp_select
* row line
xline line line_far pd rs vbp vdd 0 row_line

* Break the loop at FB
* The inductor closes the loop at DC and opens it in ac, and the capacitor
* injects the test signal. FB's own gate load on the sense switch is lost.
lbreak sense fb 1meg
cbreak fb inject 1
vinject inject 0 dc 0 ac 1

.control
save v(sense) v(fb) v(line) i(vbuffer)
* Measure before crossing
op
let buffer_current_ua = -i(vbuffer)*1e6
print buffer_current_ua
ac dec 40 1 1g
let loop = -v(sense)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_gain_before_db find loop_db at=1
* Preset a failure mark, since a failed measure keeps the old value.
let unity_gain_before_hz = -1
meas ac unity_gain_before_hz when loop_db=0 fall=1
let phase_before_deg = 0
meas ac phase_before_deg find loop_deg at=unity_gain_before_hz
let phase_margin_before_deg = 180 + phase_before_deg
if unity_gain_before_hz > 0
  print phase_margin_before_deg
  set margin_before = "$&phase_margin_before_deg"
else
  echo "phase_margin_before_deg = failed"
  set margin_before = -1000
end
* Measure after crossing
alterparam pd_high=1
reset
op
ac dec 40 1 1g
let loop = -v(sense)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_gain_after_db find loop_db at=1
let unity_gain_after_hz = -1
meas ac unity_gain_after_hz when loop_db=0 fall=1
let phase_after_deg = 0
meas ac phase_after_deg find loop_deg at=unity_gain_after_hz
let phase_margin_after_deg = 180 + phase_after_deg
* Report the lower margin
if unity_gain_after_hz > 0
  print phase_margin_after_deg
  if $margin_before < -999
    echo "phase_margin_deg = failed"
  else
    let phase_margin_deg = phase_margin_after_deg
    if $margin_before < phase_margin_after_deg
      let phase_margin_deg = $margin_before
    end
    print phase_margin_deg
  end
else
  echo "phase_margin_after_deg = failed"
  echo "phase_margin_deg = failed"
end
.endc
.end
