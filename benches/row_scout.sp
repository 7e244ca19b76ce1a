* Row bench scout: where a reset pixel and an exposed pixel cross

* Included by scripts/row_bench.py after the models, the cells and the parameters.
* Two copies of the column's pixel, load and comparator see a bench ramp at the nominal slope,
* so the script can place the 16-code windows of the whole-circuit run.

.param period = 200n
.csparam half = {vdd / 2}
.param lsb = {0.3 / 512}
.param vstart = 0.45
.param vrrst = {vstart - 32 * lsb}
.param ilight = 240p
.param ramp_begin = 22u
.param ramp_end = {ramp_begin + 512 * period}

* Supplies and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 100meg
xbias vdd 0 ibias vbn vbp vref ibias_r bias
rramp_reference vdd ibias_r 1meg

* Row lines from the bench, at the boosted level
vrs rs_source 0 pwl(0 {vdd + 0.75} 5.6u {vdd + 0.75} 5.61u 0 20u 0 20.01u {vdd + 0.75})
rrs rs_source rs 10k
vrr rr_source 0 pwl(0 0 0.5u 0 0.51u {vdd + 0.75} 3.5u {vdd + 0.75} 3.51u 0)
rrr rr_source rr 10k

* Ramp line: reset level, idle at VDD, then a full ramp
vline line_source 0 pwl(0 {vrrst} 5.7u {vrrst} 5.8u {vdd} 20.2u {vdd} 20.3u {vstart} {ramp_begin} {vstart} {ramp_end} 0.15)
rline line_source line 100

* Reset copy
xpixel_reset pd_reset vsig_reset line rs rr 0 pixel
cphotodiode_reset pd_reset 0 10f
xload_reset vdd vsig_reset vbp column_load
xcomparator_reset vdd 0 vsig_reset vref vbn out_reset column_comparator
cw_out_reset out_reset 0 5f
cw_vsig_reset vsig_reset 0 30f

* Exposed copy
xpixel_signal pd_signal vsig_signal line rs rr 0 pixel
cphotodiode_signal pd_signal 0 10f
ilight pd_signal 0 pwl(0 0 8u 0 8.01u {ilight} 18u {ilight} 18.01u 0)
xload_signal vdd vsig_signal vbp column_load
xcomparator_signal vdd 0 vsig_signal vref vbn out_signal column_comparator
cw_out_signal out_signal 0 5f
cw_vsig_signal vsig_signal 0 30f

.control
save v(line) v(pd_reset) v(pd_signal) v(out_reset) v(out_signal)
tran 20n 126u 0 100n

meas tran scout_pd_reset find v(pd_reset) at=5.4u
meas tran scout_trip_reset when v(out_reset)=half rise=1 td=22u
meas tran scout_trip_signal when v(out_signal)=half rise=1 td=22u
meas tran scout_vx_reset find v(line) when v(out_reset)=half rise=1 td=22u
meas tran scout_vx_signal find v(line) when v(out_signal)=half rise=1 td=22u
.endc
