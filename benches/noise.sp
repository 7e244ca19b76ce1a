Pixel column temporal noise estimate
* ngspice's transient runs are noiseless, so the column's temporal noise is
* estimated from two .noise analyses on two copies of the pixel column.
* The reset copy is the pixel in its reset state. Its photodiode noise is what
* M_RST samples when it opens, and two independent resets enter a CDS code.
* The crossing copy is a selected pixel with M_AMP at I_LOAD and the line at
* mid-range, so its noise at OUT, referred to the line, estimates the noise of
* one comparator trip.

.param lsb = {0.3 / 512}
.param vrrst = {0.45 - 32 * lsb}
.param vmid = 0.30
.param boost = 0.75
.csparam vdd_now = {vdd}
.csparam half = {vdd / 2}
.csparam lsb_v = {lsb}

* Supply
vsupply vdd 0 {vdd}

* Reset copy: bias with its replica on the line, as in the macro
ibias_reset vdd ibias_reset 1u
rbias_reset vdd ibias_reset 100meg
xbias_reset vdd 0 ibias_reset vbn_reset vbp_reset replica_reset ibias_r_reset line_reset vbn_buffer_reset bias
xfollower_reset vdd 0 replica_reset vref_reset vref_reset vbn_buffer_reset reference_follower
rramp_reference_reset vdd ibias_r_reset 1meg

* Reset copy: rs and rr boosted, line at the reset level
vrs_reset rs_reset_source 0 {vdd + boost}
rrs_reset rs_reset_source rs_reset 10k
vrr_reset rr_reset_source 0 {vdd + boost}
rrr_reset rr_reset_source rr_reset 10k
vline_reset line_reset_source 0 {vrrst} ac 1
rline_reset line_reset_source line_reset 100

* Reset copy: pixel, load and comparator
xpixel_reset pd_reset vsig_reset line_reset rs_reset rr_reset 0 pixel
cphotodiode_reset pd_reset 0 10f
xload_reset vdd vsig_reset vbp_reset column_load
xcomparator_reset vdd 0 vsig_reset vref_reset vbn_reset out_reset column_comparator
cw_vsig_reset vsig_reset 0 30f
cw_out_reset out_reset 0 5f

* Crossing copy: bias with its replica on the line
ibias_cross vdd ibias_cross 1u
rbias_cross vdd ibias_cross 100meg
xbias_cross vdd 0 ibias_cross vbn_cross vbp_cross replica_cross ibias_r_cross line_cross vbn_buffer_cross bias
xfollower_cross vdd 0 replica_cross vref_cross vref_cross vbn_buffer_cross reference_follower
rramp_reference_cross vdd ibias_r_cross 1meg

* Crossing copy: load VREF and VBN with the row's other 127 comparators
* VREF is shared by the row, so its noise bandwidth is set by their gates.
xvbn_tails comparator_tail vbn_cross 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvref_inputs vdd vref_cross comparator_tail 0 sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_vref_cross vref_cross 0 150f

* Wire of the row lines
cw_line_reset line_reset 0 90f
cw_rs_reset rs_reset 0 150f
cw_rr_reset rr_reset 0 150f
cw_line_cross line_cross 0 90f
cw_rs_cross rs_cross 0 150f
cw_rr_cross rr_cross 0 150f

* Crossing copy: pixel selected, out of reset, line at mid-range
vrs_cross rs_cross_source 0 {vdd + boost}
rrs_cross rs_cross_source rs_cross 10k
vrr_cross rr_cross_source 0 0
rrr_cross rr_cross_source rr_cross 10k
vline_cross line_cross_source 0 {vmid} ac 1
rline_cross line_cross_source line_cross 100

* Crossing copy: hold the photodiode through 1 GOhm
* Its noise is switched off, because the floating photodiode's sampled noise
* is the reset copy's figure, and the resistor only defines the operating point.
* With the 41 fF that the photodiode shows at the crossing it lets go above
* about 4 kHz. At 10 and 100 GOhm the photodiode's leakage gave a second
* operating point near the crossing, onto which the search fell at ff.
vpd_hold pd_hold 0 0.75
rpd_hold pd_hold pd_cross 1g noisy=0

* Crossing copy: pixel, load and comparator
xpixel_cross pd_cross vsig_cross line_cross rs_cross rr_cross 0 pixel
cphotodiode_cross pd_cross 0 10f
xload_cross vdd vsig_cross vbp_cross column_load
xcomparator_cross vdd 0 vsig_cross vref_cross vbn_cross out_cross column_comparator
cw_vsig_cross vsig_cross 0 30f
cw_out_cross out_cross 0 5f

.control
* Preset every result to a marker, as a failed meas keeps the old value
let failed = 1e30
let reset_total = failed
let reset_igig_wide = failed
let reset_igig_narrow = failed
let parts_odd = 0
let pd_coarse = failed
let pd_fine = failed
let gain_line = failed
let gain_pd = failed
let gain_pd_node = failed
let chain_low = failed
let chain_corner = failed
let trip_total = failed

* Print both operating points
op
let pd_reset_v = v(pd_reset)
let vsig_reset_v = v(vsig_reset)
echo "reset state: photodiode $&pd_reset_v V, VSIG $&vsig_reset_v V"
destroy all

* Integrate the reset noise from 10 Hz to four upper bounds
* M_AMP's induced gate noise (igig) is the one part that keeps growing, since
* the model adds it without its correlation to the drain noise and past the
* transit frequency. The figure counts it to 1 GHz only.
foreach fstop 1e9 1e10 1e11 1e12
  noise v(pd_reset) vline_reset dec 20 10 $fstop 1
  let total = onoise_total
  let igig = "onoise_total_n.xpixel_reset.xm_amp.nsg13_lv_nmos_igig"
  let rest_mv = sqrt(total^2 - igig^2) * 1e3
  let total_mv = total * 1e3
  let igig_mv = igig * 1e3
  echo "reset noise to $fstop Hz: $&total_mv mV in all, $&igig_mv mV of M_AMP igig, $&rest_mv mV of the rest"
  if $fstop = 1e9
    let reset_igig_narrow = igig
  end
  if $fstop = 1e11
    let reset_total = total
    let reset_igig_wide = igig
    * Check the switches' and M_AMP's channel noise
    * The kit's device totals include odd sums, so the parts are read.
    foreach part "onoise_total_n.xpixel_reset.xm_rst.nsg13_hv_nmos_idid" "onoise_total_n.xpixel_reset.xm_sel.nsg13_hv_nmos_idid" "onoise_total_n.xpixel_reset.xm_amp.nsg13_lv_nmos_idid" "onoise_total_n.xload_reset.xm1.nsg13_lv_pmos_idid"
      let part_v = $part
      let part_mv = part_v * 1e3
      echo "part $part: $&part_mv mV"
      if not (part_v > 0 and part_v < total)
        let parts_odd = parts_odd + 1
      end
    end
  end
  destroy all
end

* Find the photodiode level whose crossing is at mid-range
* Both sweeps start from the same low level and walk up in small steps, so
* that they stay on one branch of the weakly held photodiode.
save v(out_cross)
dc vpd_hold 0.35 0.9 1m
meas dc pd_coarse when v(out_cross)=half
destroy all
if pd_coarse < 1e29
  let pd_high = pd_coarse + 1m
  dc vpd_hold 0.35 $&pd_high 2u
  meas dc pd_fine when v(out_cross)=half
  destroy all
end
save all

if pd_fine < 1e29
  * Check the crossing point
  alter @vpd_hold[dc] = pd_fine
  op
  let pd_v = v(pd_cross)
  let out_v = v(out_cross)
  let vsig_v = v(vsig_cross)
  let vref_v = v(vref_cross)
  echo "crossing: photodiode $&pd_v V, OUT $&out_v V, VSIG $&vsig_v V, VREF $&vref_v V"
  destroy all

  * Measure the gains from the line and from the held photodiode
  ac dec 20 1m 10g
  meas ac gain_line find vm(out_cross) at=1m
  meas ac chain_low find vm(out_cross) at=30k
  destroy all
  alter @vline_cross[acmag] = 0
  alter @vpd_hold[acmag] = 1
  ac dec 20 1m 10g
  meas ac gain_pd find vm(out_cross) at=1m
  meas ac gain_pd_node find vm(pd_cross) at=1m
  destroy all
  alter @vpd_hold[acmag] = 0
  alter @vline_cross[acmag] = 1

  * Find the chain's bandwidth with the photodiode floating
  * Above about 10 kHz the photodiode floats as in a conversion, so the gain
  * at 30 kHz is the reference.
  ac dec 20 1m 10g
  let corner_gain = chain_low / sqrt(2)
  meas ac chain_corner when vm(out_cross)=corner_gain fall=1 from=30k
  destroy all
end

if chain_corner < 1e29
  * Integrate the trip noise referred to the line
  * This estimates the noise at the trip from the small-signal chain at its
  * balance point, with ngspice's input-referred spectrum. The two trips of a
  * CDS code are about 118 us apart, so noise slower than about 1.3 kHz is
  * common to both. The band runs from 1 kHz to the chain's noise bandwidth,
  * pi/2 times its corner. Below 4 kHz the held photodiode makes the
  * spectrum read low.
  let band_top = chain_corner * pi / 2
  noise v(out_cross) vline_cross dec 20 1k $&band_top
  let trip_total = inoise_total
  destroy all
end

* Print figures, or a plain failure line
* One LSB is 0.586 mV of line level. The reset noise is taken to the line
* with a gain of 1, an upper bound of the static gain printed beside it.
if reset_total > 1e29 or reset_igig_narrow > 1e29 or parts_odd > 0
  echo "error: reset noise was not measured or has an odd part"
else
  let reset_v = sqrt(reset_total^2 - reset_igig_wide^2 + reset_igig_narrow^2)
  let reset_noise_mv = reset_v * 1e3
  let reset_noise_lsb = reset_v / lsb_v
  let reset_noise_cds_lsb = reset_noise_lsb * sqrt(2)
  print reset_noise_mv reset_noise_lsb reset_noise_cds_lsb
end
if gain_line > 1e29 or gain_pd > 1e29 or gain_pd_node > 1e29
  echo "error: crossing gains were not measured"
else
  let pd_to_line_gain = gain_pd / gain_pd_node / gain_line
  print pd_to_line_gain
end
if trip_total > 1e29
  echo "error: trip noise was not measured"
else
  let chain_bandwidth_khz = chain_corner / 1e3
  let trip_noise_lsb = trip_total / lsb_v
  print chain_bandwidth_khz trip_noise_lsb
end
if reset_total < 1e29 and parts_odd = 0 and trip_total < 1e29
  let temporal_noise_lsb = sqrt(reset_noise_cds_lsb^2 + 2 * trip_noise_lsb^2)
  print temporal_noise_lsb
end
.endc
.end
