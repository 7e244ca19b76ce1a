Shared references bench: one column deciding with the row's other 127

* Two copies of one row share nothing. Each has its own bias, ramp select, row line, the measured column
* (pixel, load and comparator) and the far columns of the macro, lumped with m = 127. Both pixels and both
* far rows are reset in the dark on the same line. In copy A the far photodiodes stay dark, so the 127 far
* comparators decide together with the measured one. In copy B they are saturated and never decide. The
* difference of the two measured trips is the banding that the shared VBN, VREF and VBP give a row.

.include ../spice/far_columns.spice

.param lsb = {0.3 / 512}
.param period = 200n
.param vstart = 0.45
.param vrrst = {vstart - 32 * lsb}
.param vhigh = {vdd + 0.75}
.param edge = 5n
.csparam half = {vdd / 2}

* Timing
* The bias settles for 20 us, both rows are reset with the line at the reset level, the far photodiodes of
* copy B are lit for 10 us, and the ramp then opens 12 codes above the reset level and runs 80 codes.
.param t_reset = 22u
.param t_light = 26u
.param t_window = 38u
.param t_ramp = 40u
.param codes = 80
.param t_stop = {t_ramp + codes * period}
.csparam t_ramp_now = {t_ramp}
.csparam t_window_now = {t_window}
.csparam t_stop_now = {t_stop}

* One row with its bias and far columns
.subckt reference_row vdd far_light=0
ibias vdd ibias pwl(0 0 1u 1u)
rbias vdd ibias 100meg
xbias vdd 0 ibias vbn vbp replica ibias_r sense vbn_buffer bias
xfollower vdd 0 replica vref vref vbn_buffer reference_follower
rramp_reference vdd ibias_r 1meg

* Ramp, from a 10 kOhm source that stands for the ramp generator, and the ramp buffer
vramp ramp_source 0 pwl(0 {vrrst} {t_window} {vrrst} {t_window + 50n} {vrrst + 12 * lsb} {t_ramp} {vrrst + 12 * lsb}
+ {t_stop} {vrrst - (codes - 12) * lsb})
rramp ramp_source ramp 10k
cramp ramp 0 20p
xbuffer vdd 0 ramp bus sense vbn_buffer ramp_buffer
cw_bus bus 0 25f
cw_sense sense 0 20f

* Row 0 selected, the other rows parked
vsel sel_source 0 pwl(0 0 1u {vdd})
rsel sel_source sel 1k
xselect vdd 0 sel bus sense park line ramp_select
vpark park_source 0 0.55
rpark park_source park 10k
cw_line line 0 90f

* Row controls, boosted levels from the bench through 1 kOhm
vrs rs_source 0 pwl(0 0 {t_reset - 1u} 0 {t_reset - 1u + edge} {vhigh})
rrs rs_source rs 1k
vrr rr_source 0 pwl(0 0 {t_reset} 0 {t_reset + edge} {vhigh} {t_reset + 3u} {vhigh} {t_reset + 3u + edge} 0)
rrr rr_source rr 1k
cw_rs rs 0 150f
cw_rr rr 0 150f

* Measured column
xpixel pd vsig line rs rr 0 pixel
cphotodiode pd 0 10f
xload vdd vsig vbp column_load
xcomparator vdd 0 vsig vref vbn out column_comparator
cw_vsig vsig 0 30f
cw_out out 0 5f

* Far columns, row 0 only
xfar vdd 0 vbn vbp vref line park park park park park park park park park park park park park park park
+ rs 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 far_columns
ifar_light xfar.pd0 0 pwl(0 0 {t_light} 0 {t_light + 10n} {far_light} {t_light + 10u} {far_light}
+ {t_light + 10u + 10n} 0)
.ends

vsupply vdd 0 pwl(0 0 1u {vdd})
xdark vdd reference_row far_light=0
xsaturated vdd reference_row far_light=60n
.ic v(xdark.pd)=0.5 v(xsaturated.pd)=0.5 v(xdark.xfar.pd0)=0.5 v(xsaturated.xfar.pd0)=0.5

.control
save v(xdark.out) v(xsaturated.out) v(xdark.xfar.out) v(xdark.vbn) v(xdark.vref) v(xdark.sense) v(xdark.vbp)
tran 5n $&t_stop_now 0 50n uic
let vref_sense = v(xdark.vref)-v(xdark.sense)

* Preset every result to a marker, as a failed meas keeps the old value
let failed = 1e30
let trip_dark = failed
let trip_saturated = failed
let trip_far = failed
meas tran trip_dark when v(xdark.out)=half rise=1 td=$&t_ramp_now
meas tran trip_saturated when v(xsaturated.out)=half rise=1 td=$&t_ramp_now
meas tran trip_far when v(xdark.xfar.out)=half rise=1 td=$&t_ramp_now

* Reference deviations at the measured trip against the window start
let vbn_start = failed
let vbn_trip = failed
let vref_start = failed
let vref_trip = failed
let vbp_start = failed
let vbp_trip = failed
meas tran vbn_start find v(xdark.vbn) at=$&t_window_now
meas tran vref_start find vref_sense at=$&t_window_now
meas tran vbp_start find v(xdark.vbp) at=$&t_window_now
if trip_dark < 1e29
  meas tran vbn_trip find v(xdark.vbn) at=$&trip_dark
  meas tran vref_trip find vref_sense at=$&trip_dark
  meas tran vbp_trip find v(xdark.vbp) at=$&trip_dark
end
meas tran vbn_low min v(xdark.vbn) from=$&t_ramp_now to=$&t_stop_now
meas tran vbn_high max v(xdark.vbn) from=$&t_ramp_now to=$&t_stop_now
meas tran vref_low min vref_sense from=$&t_ramp_now to=$&t_stop_now
meas tran vref_high max vref_sense from=$&t_ramp_now to=$&t_stop_now

* Print figures, or a plain failure line
if trip_dark > 1e29 or trip_saturated > 1e29 or trip_far > 1e29
  echo "error: a comparator did not trip on the ramp"
else
  let banding_lsb = (trip_dark - trip_saturated) / 200n
  let far_minus_own_lsb = (trip_far - trip_dark) / 200n
  let trip_code = (trip_dark - t_ramp_now) / 200n
  let vbn_at_trip_mv = (vbn_trip - vbn_start) * 1e3
  let vref_at_trip_mv = (vref_trip - vref_start) * 1e3
  let vbp_at_trip_mv = (vbp_trip - vbp_start) * 1e3
  let vbn_excursion_mv = (vbn_high - vbn_low) * 1e3
  let vref_excursion_mv = (vref_high - vref_low) * 1e3
  print trip_code banding_lsb far_minus_own_lsb vbn_at_trip_mv vref_at_trip_mv vbp_at_trip_mv vbn_excursion_mv vref_excursion_mv
end
.endc
.end
