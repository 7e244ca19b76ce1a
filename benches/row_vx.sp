* Row bench crossing levels: V_X at the two photodiode levels of the whole-circuit run

* Included by scripts/row_bench.py after the models, the cells, an .ic line for pd_signal and pd_reset, and
* the parameters line_start, line_signal, line_settle and line_reset. Each copy of the pixel, load and comparator
* starts from a state of the run, with the photodiode floating at the run's level there and rs high: the signal
* copy from the line at V_START in the ramp reset before the pixel reset, and the reset copy from the end of the
* pixel reset. Each line then steps to its window start, holds for the ramp reset and falls at the nominal slope.
* The crossing is soft (M_AMP is in weak inversion at I_LOAD), so the hold before the ramp matters and a static
* start would trip early.

.param period = 200n
.csparam half = {vdd / 2}
.param slope = {0.3 / (512 * period)}
.param signal_select = 1u
.param signal_start = {signal_select + 10 * period}
.param reset_settle = 1u
.param reset_start = {reset_settle + 0.5 * period + 10 * period}

* Supplies and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 100meg
xbias vdd 0 ibias vbn vbp vref ibias_r bias
rramp_reference vdd ibias_r 1meg

* Row lines from the bench
vrs rs_source 0 {vdd + 0.75}
rrs rs_source rs 10k
vrr rr_source 0 0
rrr rr_source rr 10k

* Signal copy's line: V_START, window start, ramp
vline_signal line_signal_source 0 pwl(0 {line_start} {signal_select} {line_start} {signal_select + 0.3u} {line_signal}
+ {signal_start} {line_signal} {signal_start + (line_signal - 0.15) / slope} 0.15)
rline_signal line_signal_source line_signal 100

* Reset copy's line: reset level, level reset to the window start, ramp
vline_reset line_reset_source 0 pwl(0 {line_settle} {reset_settle + 0.5 * period} {line_settle}
+ {reset_settle + 0.5 * period + 100n} {line_reset} {reset_start} {line_reset} {reset_start + (line_reset - 0.15) / slope} 0.15)
rline_reset line_reset_source line_reset 100

* Signal level copy
xpixel_signal pd_signal vsig_signal line_signal rs rr 0 pixel
cphotodiode_signal pd_signal 0 10f
xload_signal vdd vsig_signal vbp column_load
xcomparator_signal vdd 0 vsig_signal vref vbn out_signal column_comparator
cw_out_signal out_signal 0 5f
cw_vsig_signal vsig_signal 0 30f

* Reset level copy
xpixel_reset pd_reset vsig_reset line_reset rs rr 0 pixel
cphotodiode_reset pd_reset 0 10f
xload_reset vdd vsig_reset vbp column_load
xcomparator_reset vdd 0 vsig_reset vref vbn out_reset column_comparator
cw_out_reset out_reset 0 5f
cw_vsig_reset vsig_reset 0 30f

.control
save v(line_signal) v(line_reset) v(pd_reset) v(pd_signal) v(out_reset) v(out_signal)
tran 20n 108u 0 100n
meas tran vx_signal find v(line_signal) when v(out_signal)=half rise=1 td=0.5u
meas tran vx_reset find v(line_reset) when v(out_reset)=half rise=1 td=0.5u
meas tran trip_signal_copy when v(out_signal)=half rise=1 td=0.5u
meas tran trip_reset_copy when v(out_reset)=half rise=1 td=0.5u
meas tran pd_signal_window find v(pd_signal) at=2.99u
.endc
