Idle bench: photodiode drift of a parked row

* Two copies of one column slice, each on its own row line, share the ramp bus, the park level and the bias.
* Copy A is reset, parked for one frame of 16 rows of 350 us and reselected at t_select. Copy B is reset the
* same way but parked for only 20 us before t_select. Both then convert the same ramp, so the difference of
* their crossings is the shift that the idle spell alone gives a row.

.param lsb = {0.3 / 512}
.param period = 200n
.param vstart = 0.45
.param vstop = 0.15
.param vrrst = {vstart - 32 * lsb}
.csparam half = {vdd / 2}
.param edge = 5n

* Timing
* A reset runs from its start s: select at s, RS at s + 0.2 us, RR from s + 0.7 us to s + 3.7 us, RS off at
* s + 5.6 us and the line parked at s + 5.7 us, as in the row bench scout.
.param reset_a = 20u
.param park_a = {reset_a + 5.7u}
.param idle_long = 5.25m
.param idle_short = 20u
.param t_select = {park_a + idle_long}
.param reset_b = {t_select - idle_short - 5.7u}
.param park_b = {reset_b + 5.7u}
.param bus_up = {t_select - 10u}
.param ramp_begin = {t_select + 3u}
.param ramp_end = {ramp_begin + (vstart - vstop) / lsb * period}
.param stop = {ramp_end + 2u}
.csparam t_select_now = {t_select}
.csparam ramp_begin_now = {ramp_begin}
.csparam stop_now = {stop}
.csparam idle_difference_ms = {(idle_long - idle_short) * 1e3}

* Supplies and bias, ramped from zero
* Start from zero with the supplies ramping over 1 us, because the operating point failed its gmin and source
* stepping at tt. The bias has until reset_a to settle.
vsupply vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 1u)
rbias vdd ibias 100meg
xbias vdd 0 ibias vbn vbp replica ibias_r bus vbn_buffer bias
xfollower vdd 0 replica vref vref vbn_buffer reference_follower
rramp_reference vdd ibias_r 1meg

* Drive the ramp bus
* The bus holds the reset level through both resets, steps to V_START 10 us before t_select and ramps
* down at one LSB a period. 100 Ohm stands for the ramp buffer's output.
vbus bus_source 0 pwl(0 {vrrst} {bus_up} {vrrst} {bus_up + edge} {vstart} {ramp_begin} {vstart}
+ {ramp_end} {vstop})
rbus bus_source bus 100
cw_bus bus 0 25f
cw_sense sense 0 20f
cw_park park 0 25f

* Park level
xpark vdd 0 vbn_buffer vbp park park_level

* Rest of each row
* 127 gates on each row's RS and RR with their channels on a bench node, as in the row bench scout.
vchannel channel_source 0 0.6
rchannel channel_source channel 10k

* Copy A row controls
vsel_a sel_a_source 0 pwl(0 0 {reset_a} 0 {reset_a + edge} {vdd} {park_a} {vdd} {park_a + edge} 0
+ {t_select} 0 {t_select + edge} {vdd})
rsel_a sel_a_source sel_a 1k
vrs_a rs_a_source 0 pwl(0 0 {reset_a + 0.2u} 0 {reset_a + 0.2u + edge} {vdd} {reset_a + 5.6u} {vdd}
+ {reset_a + 5.6u + edge} 0 {t_select} 0 {t_select + edge} {vdd})
rrs_a rs_a_source rs_a_in 1k
xrs_a_buffer rs_a_gate rs_a_in vdd 0 sg13g2_buf_2
xrs_a_driver vdd 0 rs_a_gate rs_a row_driver
vrr_a rr_a_source 0 pwl(0 0 {reset_a + 0.7u} 0 {reset_a + 0.7u + edge} {vdd} {reset_a + 3.7u} {vdd}
+ {reset_a + 3.7u + edge} 0)
rrr_a rr_a_source rr_a_in 1k
xrr_a_buffer rr_a_gate rr_a_in vdd 0 sg13g2_buf_2
xrr_a_driver vdd 0 rr_a_gate rr_a row_driver
xrs_a_gates channel rs_a channel 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrr_a_gates channel rr_a channel 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_rs_a rs_a 0 150f
cw_rr_a rr_a 0 150f

* Copy B row controls
vsel_b sel_b_source 0 pwl(0 0 {reset_b} 0 {reset_b + edge} {vdd} {park_b} {vdd} {park_b + edge} 0
+ {t_select} 0 {t_select + edge} {vdd})
rsel_b sel_b_source sel_b 1k
vrs_b rs_b_source 0 pwl(0 0 {reset_b + 0.2u} 0 {reset_b + 0.2u + edge} {vdd} {reset_b + 5.6u} {vdd}
+ {reset_b + 5.6u + edge} 0 {t_select} 0 {t_select + edge} {vdd})
rrs_b rs_b_source rs_b_in 1k
xrs_b_buffer rs_b_gate rs_b_in vdd 0 sg13g2_buf_2
xrs_b_driver vdd 0 rs_b_gate rs_b row_driver
vrr_b rr_b_source 0 pwl(0 0 {reset_b + 0.7u} 0 {reset_b + 0.7u + edge} {vdd} {reset_b + 3.7u} {vdd}
+ {reset_b + 3.7u + edge} 0)
rrr_b rr_b_source rr_b_in 1k
xrr_b_buffer rr_b_gate rr_b_in vdd 0 sg13g2_buf_2
xrr_b_driver vdd 0 rr_b_gate rr_b row_driver
xrs_b_gates channel rs_b channel 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrr_b_gates channel rr_b channel 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_rs_b rs_b 0 150f
cw_rr_b rr_b 0 150f

* Row lines
* 90 fF of wire and the source junctions of the row's 127 other M_AMP, as in the park bench. The lumped
* device has all three terminals on the line, so only its source junction is left.
xselect_a vdd 0 sel_a bus sense park line_a ramp_select
cw_line_a line_a 0 90f
xamp_rest_a line_a line_a line_a 0 sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0 ps=4.68u pd=0
xselect_b vdd 0 sel_b bus sense park line_b ramp_select
cw_line_b line_b 0 90f
xamp_rest_b line_b line_b line_b 0 sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0 ps=4.68u pd=0

* Copy A column slice
xpixel_a pd_a vsig_a line_a rs_a rr_a 0 pixel
cphotodiode_a pd_a 0 10f
xload_a vdd vsig_a vbp column_load
xcomparator_a vdd 0 vsig_a vref vbn out_a column_comparator
cw_vsig_a vsig_a 0 30f
cw_out_a out_a 0 5f

* Copy B column slice
xpixel_b pd_b vsig_b line_b rs_b rr_b 0 pixel
cphotodiode_b pd_b 0 10f
xload_b vdd vsig_b vbp column_load
xcomparator_b vdd 0 vsig_b vref vbn out_b column_comparator
cw_vsig_b vsig_b 0 30f
cw_out_b out_b 0 5f

.control
save v(bus) v(pd_a) v(pd_b) v(out_a) v(out_b)
* Lower gmin
* Set gmin far below its default, because the default 1e-12 S drained about 0.6 pA from the 10 fF photodiode
* at tt, a drift of 60 mV a ms that hides the models' own leakage. 1e-16 S and 1e-18 S gave shifts within
* 0.1 LSB of each other at tt.
option gmin=1e-18
* Run from zero
* A 1 us maximum step keeps the idle spell cheap. The ramp is linear and the comparator edges set their own
* steps. A maximum step of 0.5 us moved idle_shift_lsb by less than 0.04 LSB at tt, ss and ff.
tran 10n $&stop_now 0 1u uic

* Preset every result to a marker, as a failed meas keeps the old value
let failed = 1e30
let pd_a_v = failed
let pd_b_v = failed
let vx_a_v = failed
let vx_b_v = failed

* Measure both photodiodes just before the reselect
let t_before = t_select_now - 0.1u
meas tran pd_a_v find v(pd_a) at=$&t_before
meas tran pd_b_v find v(pd_b) at=$&t_before

* Measure the bus level at each crossing
meas tran vx_a_v find v(bus) when v(out_a)=half rise=1 td=$&ramp_begin_now
meas tran vx_b_v find v(bus) when v(out_b)=half rise=1 td=$&ramp_begin_now

* Print figures, or a plain failure line
if pd_a_v > 1e29 or pd_b_v > 1e29
  echo "error: photodiode levels were not measured"
else
  let drift_mv_per_ms = (pd_a_v - pd_b_v) * 1e3 / idle_difference_ms
  print drift_mv_per_ms
end
if vx_a_v > 1e29 or vx_b_v > 1e29
  echo "error: a comparator did not trip on the ramp"
else
  let idle_shift_lsb = (vx_a_v - vx_b_v) / (0.3 / 512)
  print idle_shift_lsb
end
.endc
.end
