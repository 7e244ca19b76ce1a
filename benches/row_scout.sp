* Row bench scout: where a reset pixel and an exposed pixel cross

* Included by scripts/row_bench.py after the models, the cells and the parameters.
* Two copies of the column's pixel, load and comparator, reset through real row drivers, see bench ramps at the
* nominal slope, so the script can place the 16-code windows of the whole-circuit run.

.param period = 200n
.csparam half = {vdd / 2}
.param lsb = {0.3 / 512}
.param vstart = 0.45
.param vrrst = {vstart - 32 * lsb}
.param ilight = 240p
.param ramp_begin = 22u
.param ramp_end = {ramp_begin + 512 * period}

* Supplies and bias
* Each copy has its own bias, because VREF comes from a replica pixel on that copy's ramp line.
vsupply vdd 0 {vdd}
ibias_reset vdd ibias_reset 1u
rbias_reset vdd ibias_reset 100meg
xbias_reset vdd 0 ibias_reset vbn_reset vbp_reset replica_reset ibias_r_reset line_reset vbn_buffer_reset bias
xfollower_reset vdd 0 replica_reset vref_reset vref_reset vbn_buffer_reset reference_follower
rramp_reference_reset vdd ibias_r_reset 1meg
ibias_signal vdd ibias_signal 1u
rbias_signal vdd ibias_signal 100meg
xbias_signal vdd 0 ibias_signal vbn_signal vbp_signal replica_signal ibias_r_signal line vbn_buffer_signal bias
xfollower_signal vdd 0 replica_signal vref_signal vref_signal vbn_buffer_signal reference_follower
rramp_reference_signal vdd ibias_r_signal 1meg

* Row lines from row drivers, as in the macro
* The reset level depends on how far rr rises and how fast it falls, so bench sources would place the windows
* several codes away from the run's crossings.
vrs_in rs_in_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 5.6u {vdd} 5.601u 0 20u 0 20.001u {vdd})
rrs_in rs_in_source rs_in 1k
xrs_buffer rs_gate rs_in vdd 0 sg13g2_buf_2
xrs_driver vdd 0 rs_gate rs row_driver
vrr_in rr_in_source 0 pwl(0 0 0.7u 0 0.701u {vdd} 3.7u {vdd} 3.701u 0)
rrr_in rr_in_source rr_in 1k
xrr_buffer rr_gate rr_in vdd 0 sg13g2_buf_2
xrr_driver vdd 0 rr_gate rr row_driver

* The reset copy stays selected through its reset and conversion, as in a row
vrs_reset_in rs_reset_in_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
rrs_reset_in rs_reset_in_source rs_reset_in 1k
xrs_reset_buffer rs_reset_gate rs_reset_in vdd 0 sg13g2_buf_2
xrs_reset_driver vdd 0 rs_reset_gate rs_reset row_driver

* The rest of the row on each line: 126 gates with their channels on a bench node, and the wire
vchannel channel_source 0 0.6
rchannel channel_source channel 10k
xrs_gates channel rs channel 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=126 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_reset_gates channel rs_reset channel 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=126 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_rs_reset rs_reset 0 150f
xrr_gates channel rr channel 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=126 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_rs rs 0 150f
cw_rr rr 0 150f

* Ramp line: reset level, parked, then a full ramp
.param park = 0.5
vline line_source 0 pwl(0 {vrrst} 5.7u {vrrst} 5.8u {park} 20.2u {park} 20.3u {vstart} {ramp_begin} {vstart} {ramp_end} 0.15)
rline line_source line 100

* Reset copy's line: reset level through the pixel reset and settling, then 10 codes above it, then the ramp
* The reset conversion starts from the reset state, where M_AMP sits at its crossing, so a ramp from V_START
* after an idle spell at VDD would not show where it trips.
.param level_reset = 5.7u
.param reset_ramp = {level_reset + 10 * period}
vline_reset line_reset_source 0 pwl(0 {vrrst} {level_reset} {vrrst} {level_reset + 100n} {vrrst + 10 * lsb}
+ {reset_ramp} {vrrst + 10 * lsb} {reset_ramp + (vrrst + 10 * lsb - 0.15) / (lsb / period)} 0.15)
rline_reset line_reset_source line_reset 100

* Reset copy
xpixel_reset pd_reset vsig_reset line_reset rs_reset rr 0 pixel
cphotodiode_reset pd_reset 0 10f
xload_reset vdd vsig_reset vbp_reset column_load
xcomparator_reset vdd 0 vsig_reset vref_reset vbn_reset out_reset column_comparator
cw_out_reset out_reset 0 5f
cw_vsig_reset vsig_reset 0 30f

* Exposed copy
xpixel_signal pd_signal vsig_signal line rs rr 0 pixel
cphotodiode_signal pd_signal 0 10f
ilight pd_signal 0 pwl(0 0 8u 0 8.01u {ilight} 18u {ilight} 18.01u 0)
xload_signal vdd vsig_signal vbp_signal column_load
xcomparator_signal vdd 0 vsig_signal vref_signal vbn_signal out_signal column_comparator
cw_out_signal out_signal 0 5f
cw_vsig_signal vsig_signal 0 30f

* Start both photodiodes at an exposed level, as the run's pixel is before its reset
* The pixel reset is not complete in 15 periods, so the level before it still shows a little after it.
.ic v(pd_reset)=0.55 v(pd_signal)=0.55

.control
save v(line) v(line_reset) v(pd_reset) v(pd_signal) v(out_reset) v(out_signal) v(vsig_reset) v(vsig_signal) v(vref_reset) v(vref_signal)
tran 20n 126u 0 100n

meas tran scout_pd_reset find v(pd_reset) at=5.4u
meas tran scout_trip_reset when v(out_reset)=half rise=1 td=7.7u
meas tran scout_trip_signal when v(out_signal)=half rise=1 td=22u
meas tran scout_vx_reset find v(line_reset) when v(out_reset)=half rise=1 td=7.7u
meas tran scout_vx_signal find v(line) when v(out_signal)=half rise=1 td=22u
.endc
