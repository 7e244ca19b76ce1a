ramp buffer driving the row line
* Runs one falling ramp onto a dark row through the select switches, so all
* 128 pixels cross together, and then the ramp reset step. Reads the near to
* far drop at peak row current, the error step as the row current comes on,
* the ringing after the crossing and the settling after the reset step.
.include ../build/cells/ramp_buffer.spice
.include ../build/cells/ramp_select.spice
.include ../spice/row_line.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
* crossing level of the dark row
.param line_cross=0.33

* supplies
vdd vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vcolumns vdd_columns 0 {vdd}

* Make VBN with the bias diode
ibias_n vdd vbn 0.3u
rbias_n vdd vbn 100meg
xdiode_n vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Make VBP with the column load diode
ibias_p vbp 0 0.15u
rbias_p vbp 0 100meg
xdiode_p vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Feed the ramp into the ramp capacitor node
* It holds 0.45 V for 10 us, falls 0.3 V in 512 clock periods, holds, and
* steps back to 0.45 V at 115 us with a 10 ns edge.
vramp ramp_source 0 pwl(0 0.45 10u 0.45 112.4u 0.15 115u 0.15 115.01u 0.45)
rramp ramp_source inp 5k
c_ramp inp 0 20p

* Drive row select 0.6 V above VDD
vrs rs_source 0 {vdd+0.6}
rrs rs_source rs 1k
* Drive the ramp select switches on
vsel sel_source 0 {vdd}
rsel sel_source sel 1k
* Set the dark photodiode level with a pixel replica
* A copy of M_AMP carrying I_LOAD with its source at line_cross gives the
* photodiode level at which the row crosses there, at every corner.
vcross cross_source 0 {line_cross}
rcross cross_source cross 1k
ireplica vdd pd_source 0.15u
rreplica vdd pd_source 100meg
xreplica pd_source pd_source cross 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Hold every photodiode at the dark level
* The 100 MOhm feed lets the photodiode node float during the run, as in the
* pixel, while the operating point still sets its level.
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
xselect vdd 0 sel bus fb park line ramp_select
* row line, its column loads on their own supply to read the row current
xline line line_far pd rs vbp vdd_columns 0 row_line

.tran 10n 121u 0 50n

.control
save v(line) v(line_far) v(inp) i(vcolumns)
run
let lsb = 0.3/512
let row_current = -i(vcolumns)
let error = v(line) - v(inp)
let drop = v(line_far) - v(line)
* Find the crossing
meas tran row_initial avg row_current from=5u to=9u
meas tran row_peak max row_current from=5u to=112u
let row_low = row_initial + 0.1*(row_peak - row_initial)
let row_high = row_initial + 0.9*(row_peak - row_initial)
* Preset failure marks, since a failed measure keeps the old value.
let row_start_time = -1
let row_full_time = -1
meas tran row_start_time when row_current=row_low rise=1 from=5u to=112u
meas tran row_full_time when row_current=row_high rise=1 from=5u to=112u
let row_peak_ua = row_peak*1e6
print row_peak_ua
* Measure the near to far drop
meas tran drop_max max drop from=5u to=112u
let drop_lsb = drop_max/lsb
print drop_lsb
* Measure the error step and the ringing
* The reference is the error on the ramp just before the crossing, so the
* ramp's own tracking lag does not count as a step.
if row_start_time > 16u and row_full_time > row_start_time
  let before_start = row_start_time - 5u
  let before_end = row_start_time - 1u
  let step_end = row_full_time + 5u
  meas tran error_before avg error from=$&before_start to=$&before_end
  let step = abs(error - error_before)
  meas tran step_max max step from=$&row_start_time to=$&step_end
  let load_step_lsb = step_max/lsb
  print load_step_lsb
  meas tran ringing_pp pp error from=$&row_full_time to=$&step_end
  let ringing_mv = ringing_pp*1e3
  print ringing_mv
else
  echo "load_step_lsb = failed"
  echo "ringing_mv = failed"
end
* Measure reset step settling to 0.5 LSB
meas tran error_final avg error from=119u to=121u
let settle = abs(error - error_final)
let settle_time = -1
meas tran settle_time when settle={0.5*lsb} fall=last from=115u to=121u
if settle_time > 0
  let reset_settle_us = (settle_time - 115u)*1e6
  print reset_settle_us
else
  echo "reset_settle_us = failed"
end
.endc
.end
