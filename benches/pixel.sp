Pixel bench: reset headroom and ramp coupling

* One pixel with its column load and comparator. The pixel is reset with rs = rr = VDD + 0.6 V and the ramp line
* held at the reset level. The line is then raised to 0.6 V and to VDD with the photodiode floating, where
* M_AMP is off, as it is between a window start and V_START.

.param lsb = {0.3 / 512}
.param vrrst = {0.45 - 32 * lsb}
.param boost = 0.6
.csparam vdd_now = {vdd}

* Supplies and bias
vsupply vdd 0 {vdd}
vload_supply vdd_load 0 {vdd}
vreference_supply vdd_reference 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 100meg
xbias vdd 0 ibias vbn vbp replica ibias_r line vbn_buffer bias
xfollower vdd 0 replica vref vref vbn_buffer reference_follower
rramp_reference vdd ibias_r 1meg

* Saturated load for reference
xload_reference vdd_reference load_drain vbp column_load
vload_drain load_drain_source 0 0.6
rload_drain load_drain_source load_drain 1k

* Row lines from the bench
vrs rs_source 0 {vdd + boost}
rrs rs_source rs 10k
vrr rr_source 0 pwl(0 0 1u 0 1.01u {vdd + boost} 6u {vdd + boost} 6.01u 0)
rrr rr_source rr 10k
vline line_source 0 pwl(0 {vrrst} 8u {vrrst} 8.1u 0.6 10u 0.6 10.1u {vdd})
rline line_source line 1k

* Pixel, load and comparator
xpixel pd vsig line rs rr 0 pixel
cphotodiode pd 0 10f
xload vdd_load vsig vbp column_load
xcomparator vdd 0 vsig vref vbn out column_comparator
cw_vsig vsig 0 30f
cw_out out 0 5f

.control
save v(pd) v(vsig) v(line) i(vload_supply) i(vreference_supply)
tran 10n 12u 0 50n
meas tran load_current find i(vload_supply) at=5.99u
meas tran reference_current find i(vreference_supply) at=5.99u
meas tran vsig_reset find v(vsig) at=5.99u
meas tran pd_reset_v find v(pd) at=7.9u
meas tran pd_high find v(pd) at=11.9u
meas tran line_high find v(line) at=11.9u
meas tran pd_low find v(pd) at=9.9u
meas tran line_low find v(line) at=9.9u
let sel_current_ratio = load_current / reference_current
let vsig_margin_v = vdd_now - 0.15 - vsig_reset
let coupling_k = (pd_high - pd_low) / (line_high - line_low)
print sel_current_ratio vsig_margin_v coupling_k
.endc
.end
