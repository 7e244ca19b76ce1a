ramp buffer input range
* Sweeps INP with the loop closed through the select switches and the row
* line, and finds where the follower error leaves 1 LSB of its value at
* 0.3 V. Both photodiode states are swept, and the narrower range is given.
.include ../build/cells/ramp_buffer.spice
.include ../build/cells/ramp_select.spice
.include ../spice/row_line.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
* photodiode state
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
vramp ramp_source 0 0.3
rramp ramp_source inp 5k
c_ramp inp 0 20p

* Drive row select 0.6 V above VDD
vrs rs_source 0 {vdd+0.6}
rrs rs_source rs 1k
* Drive the ramp select switches on
vsel sel_source 0 {vdd}
rsel sel_source sel 1k
* Hold every photodiode low or high
vpd pd_source 0 {pd_high*vdd}
rpd pd_source pd 100meg
cpd pd 0 1.28p

* buffer
xbuffer vdd_buffer 0 inp bus fb vbn ramp_buffer
* select switches
xselect vdd 0 sel bus fb line ramp_select
* row line
xline line line_far pd rs vbp vdd 0 row_line

.control
save v(line) v(inp) v(vdd)
let lsb = 0.3/512
* Read the supply for the sweep's end
op
let sweep_end = v(vdd)
set sweep_stop = "$&sweep_end"
* Sweep with the pixels off
dc vramp 0 $sweep_stop 1m
let error = v(line) - v(inp)
meas dc error_off find error at=0.3
let drift = abs(error - error_off)
* Preset failure marks, since a failed measure keeps the old value.
let top_off_v = -1
let bottom_off_v = -1
meas dc top_off_v when drift=lsb rise=1 from=0.3
meas dc bottom_off_v when drift=lsb fall=last to=0.3
let offset_mv = error_off*1e3
print offset_mv
set top_off = "$&top_off_v"
set bottom_off = "$&bottom_off_v"
* Sweep with the pixels conducting
alterparam pd_high=1
reset
dc vramp 0 $sweep_stop 1m
let error = v(line) - v(inp)
meas dc error_on find error at=0.3
let drift = abs(error - error_on)
let top_on_v = -1
let bottom_on_v = -1
meas dc top_on_v when drift=lsb rise=1 from=0.3
meas dc bottom_on_v when drift=lsb fall=last to=0.3
let offset_conducting_mv = error_on*1e3
print offset_conducting_mv
* Report the narrower range
if $top_off < 0 or top_on_v < 0
  echo "input_top_v = failed"
else
  let input_top_v = top_on_v
  if $top_off < top_on_v
    let input_top_v = $top_off
  end
  print input_top_v
end
if $bottom_off < 0 or bottom_on_v < 0
  echo "input_bottom_v = failed"
else
  let input_bottom_v = bottom_on_v
  if $bottom_off > bottom_on_v
    let input_bottom_v = $bottom_off
  end
  print input_bottom_v
end
.endc
.end
