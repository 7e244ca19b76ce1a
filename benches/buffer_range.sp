ramp buffer input range
* Sweeps INP with the loop closed through the select switches and the row
* line, and finds where the follower error leaves 1 LSB of its value at
* 0.3 V. Both photodiode states are swept, and the narrower range is given.
* The sweep is a slow transient from a start at zero with uic, because the
* buffer's operating point converges only by ngspice's transient fallback.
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

* supplies, ramped up over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vbuffer vdd_buffer 0 pwl(0 0 1u {vdd})

* Make VBN with the bias diode
ibias_n vdd vbn 0.3u
rbias_n vdd vbn 100meg
xdiode_n vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Make VBP with the column load diode
ibias_p vbp 0 0.15u
rbias_p vbp 0 100meg
xdiode_p vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Feed the ramp level into the ramp capacitor node
* Hold 0.3 V, sweep up to VDD at 1 mV/us, return, then sweep down to 0 V.
.param up_end = {20u + (vdd - 0.3) * 1m}
.param down_start = {up_end + 40u}
.csparam down_start_time = {down_start}
vramp ramp_source 0 pwl(0 0.3 20u 0.3 {up_end} {vdd} {up_end + 10u} 0.3 {down_start} 0.3 {down_start + 0.3m} 0)
rramp ramp_source inp 5k
c_ramp inp 0 20p

* Drive row select 0.6 V above VDD
vrs rs_source 0 pwl(0 0 1u {vdd+0.6})
rrs rs_source rs 1k
* Drive the ramp select switches on
vsel sel_source 0 pwl(0 0 1u {vdd})
rsel sel_source sel 1k
* Hold every photodiode low or high
vpd pd_source 0 pwl(0 0 1u {pd_high*vdd})
rpd pd_source pd 100meg
cpd pd 0 1.28p

* buffer
xbuffer vdd_buffer 0 inp bus fb vbn ramp_buffer
* select switches
* Hold the park line at its level
* The park switch is off while the row is selected. 300 kOhm and 3 pF stand
* for park_level's output and the 15 idle lines that share it.
vpark park_source 0 0.52
rpark park_source park 300k
cpark park 0 3p
xselect vdd 0 sel bus fb park line ramp_select
* row line
xline line line_far pd rs vbp vdd 0 row_line

.control
save v(line) v(inp)
let lsb = 0.3/512
* Preset failure marks, since a failed measure keeps the old value.
let top = vector(2) - 1
let bottom = vector(2) - 1
* Sweep with the pixels off, then conducting
foreach state 0 1
  alterparam pd_high=$state
  reset
  tran 200n 1.7m 0 1u uic
  let error = v(line) - v(inp)
  meas tran error_ref find error at=19u
  let drift = abs(error - error_ref)
  let top_time = -1
  let bottom_time = -1
  meas tran top_time when drift=lsb rise=1 from=20u
  meas tran bottom_time when drift=lsb rise=1 from=down_start_time
  if top_time > 0 and bottom_time > 0
    meas tran top_v find v(inp) at=top_time
    meas tran bottom_v find v(inp) at=bottom_time
    let top[$state] = top_v
    let bottom[$state] = bottom_v
    let offset_mv = error_ref * 1e3
    echo "pixels $state: offset $&offset_mv mV, range $&bottom_v V to $&top_v V"
  end
end
* Report the narrower range
if top[0] < 0 or top[1] < 0 or bottom[0] < 0 or bottom[1] < 0
  echo "input_top_v = failed"
else
  let input_top_v = top[0]
  if top[1] < top[0]
    let input_top_v = top[1]
  end
  let input_bottom_v = bottom[0]
  if bottom[1] > bottom[0]
    let input_bottom_v = bottom[1]
  end
  print input_top_v input_bottom_v
end
.endc
.end
