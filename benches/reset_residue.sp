* Model parameters: pixel reset residue

* Included by scripts/model_parameters.py after the models, the cells and the photodiode start levels start17 and
* start18. Two copies of pixel, column load and comparator, each on its own line with its own bias cell, ramp
* buffer and select switch, and with the row's other 127 pixels lumped on the line. The supply comes up and the
* bias settles for 15 us. Each copy is then reset as in a row: selected at 15.2 us, the
* line held at the reset level, rr pulsed for 15 periods from 15.7 us, 10 periods of settling, the line at the
* ramp's start for 10 periods from 20.7 us, then the ramp at 22.7 us.
*   reset: reset at the pixel reset level, ramp from V_START.
*   trim:  reset at 0.22 V - 32 LSB, ramp from 0.20 V, as the production trim does.

.param period = 200n
.param lsb = {0.3 / 512}
.param slope = {lsb / period}
.param vstart = 0.45
.param vrrst = {vstart - 32 * lsb}
.param vtrim = 0.20
.param vtrim_reset = {vtrim + 0.02 - 32 * lsb}
.param vend = 0.15
.csparam half = {vdd / 2}

* Tighten reltol from the header's 1e-4
* The floating photodiodes integrate the solver's error. At 1e-4 one copy's crossing moved by 6 mV when only the
* other copies' start levels changed, and at 1e-5, 1e-6 and 1e-7 it agreed within 0.3 uV.
.option reltol=1e-5

* Supply, ramped up over 1 us for a start from zero with uic
* At ss 1.08 V 0 C the operating point failed every method, and ngspice's transient fallback dropped the
* photodiodes' initial conditions. The bias and VBP settle within the first 15 us.
vsupply vdd 0 pwl(0 0 1u {vdd})

* Reset copy: bias
ibias_reset vdd ibias_reset 1u
rbias_reset vdd ibias_reset 100meg
xbias_reset vdd 0 ibias_reset vbn_reset vbp_reset replica_reset ibias_r_reset sense_reset vbn_buffer_reset bias
xfollower_reset vdd 0 replica_reset vref_reset vref_reset vbn_buffer_reset reference_follower
rramp_reference_reset vdd ibias_r_reset 1meg
cw_sense_reset sense_reset 0 20f

* Reset copy: ramp from the bench through 1 kOhm onto 20 pF, then the ramp buffer and select switch
* The line is driven as in the macro, because the row's reset current and the dip of the rr edge on the line set
* where the photodiode is left against the line.
vramp_reset ramp_reset_source 0 pwl(0 {vrrst} 20.7u {vrrst} 20.8u {vstart} 22.7u {vstart} {22.7u + (vstart - vend) / slope} {vend})
rramp_reset ramp_reset_source ramp_reset 1k
cramp_reset ramp_reset 0 20p
xbuffer_reset vdd 0 ramp_reset bus_reset sense_reset vbn_buffer_reset ramp_buffer
cw_bus_reset bus_reset 0 25f
vsel_reset sel_reset_source 0 pwl(0 0 15.1u 0 15.101u {vdd})
rsel_reset sel_reset_source sel_reset 1k
xselect_reset vdd 0 sel_reset bus_reset sense_reset park_reset line_reset ramp_select
xpark_reset vdd 0 vbn_buffer_reset vbp_reset park_reset park_level
cw_park_reset park_reset 0 25f
cw_line_reset line_reset 0 90f

* Reset copy: rs from a row driver, selected from 15.2 us
vrs_reset_in rs_reset_in_source 0 pwl(0 0 15.2u 0 15.201u {vdd})
rrs_reset_in rs_reset_in_source rs_reset_in 1k
xrs_reset_buffer rs_reset_gate rs_reset_in vdd 0 sg13g2_buf_2
xrs_reset_driver vdd 0 rs_reset_gate rs_reset row_driver
* Reset copy: rr from a row driver, pulsed for 15 periods
vrr_reset_in rr_reset_in_source 0 pwl(0 0 15.7u 0 15.701u {vdd} 18.7u {vdd} 18.701u 0)
rrr_reset_in rr_reset_in_source rr_reset_in 1k
xrr_reset_buffer rr_reset_gate rr_reset_in vdd 0 sg13g2_buf_2
xrr_reset_driver vdd 0 rr_reset_gate rr_reset row_driver
cw_rs_reset rs_reset 0 150f
cw_rr_reset rr_reset 0 150f

* Reset copy: the other 127 pixels of the row with their loads and clamps, lumped and dark
xfar_amplifier_reset far_drain_reset far_pd_reset line_reset 0 sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfar_select_reset far_vsig_reset rs_reset far_drain_reset 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfar_reset_reset far_drain_reset rr_reset far_pd_reset 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cfar_photodiode_reset far_pd_reset 0 1.27p
xfar_load_reset far_vsig_reset vbp_reset vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=127 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfar_clamp_reset 0 vref_reset far_vsig_reset vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=127 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_far_vsig_reset far_vsig_reset 0 3.81p

* Reset copy: column copies, each with its own photodiode
xpixel17 pd17 vsig17 line_reset rs_reset rr_reset 0 pixel
cphotodiode17 pd17 0 10f
xload17 vdd vsig17 vbp_reset column_load
xcomparator17 vdd 0 vsig17 vref_reset vbn_reset out17 column_comparator
cw_vsig17 vsig17 0 30f
cw_out17 out17 0 5f

* Trim copy: bias
ibias_trim vdd ibias_trim 1u
rbias_trim vdd ibias_trim 100meg
xbias_trim vdd 0 ibias_trim vbn_trim vbp_trim replica_trim ibias_r_trim sense_trim vbn_buffer_trim bias
xfollower_trim vdd 0 replica_trim vref_trim vref_trim vbn_buffer_trim reference_follower
rramp_reference_trim vdd ibias_r_trim 1meg
cw_sense_trim sense_trim 0 20f

* Trim copy: ramp from the bench through 1 kOhm onto 20 pF, then the ramp buffer and select switch
* The line is driven as in the macro, because the row's reset current and the dip of the rr edge on the line set
* where the photodiode is left against the line.
vramp_trim ramp_trim_source 0 pwl(0 {vtrim_reset} 20.7u {vtrim_reset} 20.8u {vtrim} 22.7u {vtrim} {22.7u + (vtrim - vend) / slope} {vend})
rramp_trim ramp_trim_source ramp_trim 1k
cramp_trim ramp_trim 0 20p
xbuffer_trim vdd 0 ramp_trim bus_trim sense_trim vbn_buffer_trim ramp_buffer
cw_bus_trim bus_trim 0 25f
vsel_trim sel_trim_source 0 pwl(0 0 15.1u 0 15.101u {vdd})
rsel_trim sel_trim_source sel_trim 1k
xselect_trim vdd 0 sel_trim bus_trim sense_trim park_trim line_trim ramp_select
xpark_trim vdd 0 vbn_buffer_trim vbp_trim park_trim park_level
cw_park_trim park_trim 0 25f
cw_line_trim line_trim 0 90f

* Trim copy: rs from a row driver, selected from 15.2 us
vrs_trim_in rs_trim_in_source 0 pwl(0 0 15.2u 0 15.201u {vdd})
rrs_trim_in rs_trim_in_source rs_trim_in 1k
xrs_trim_buffer rs_trim_gate rs_trim_in vdd 0 sg13g2_buf_2
xrs_trim_driver vdd 0 rs_trim_gate rs_trim row_driver
* Trim copy: rr from a row driver, pulsed for 15 periods
vrr_trim_in rr_trim_in_source 0 pwl(0 0 15.7u 0 15.701u {vdd} 18.7u {vdd} 18.701u 0)
rrr_trim_in rr_trim_in_source rr_trim_in 1k
xrr_trim_buffer rr_trim_gate rr_trim_in vdd 0 sg13g2_buf_2
xrr_trim_driver vdd 0 rr_trim_gate rr_trim row_driver
cw_rs_trim rs_trim 0 150f
cw_rr_trim rr_trim 0 150f

* Trim copy: the other 127 pixels of the row with their loads and clamps, lumped and dark
xfar_amplifier_trim far_drain_trim far_pd_trim line_trim 0 sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfar_select_trim far_vsig_trim rs_trim far_drain_trim 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfar_reset_trim far_drain_trim rr_trim far_pd_trim 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cfar_photodiode_trim far_pd_trim 0 1.27p
xfar_load_trim far_vsig_trim vbp_trim vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=127 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfar_clamp_trim 0 vref_trim far_vsig_trim vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=127 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_far_vsig_trim far_vsig_trim 0 3.81p

* Trim copy: column copies, each with its own photodiode
xpixel18 pd18 vsig18 line_trim rs_trim rr_trim 0 pixel
cphotodiode18 pd18 0 10f
xload18 vdd vsig18 vbp_trim column_load
xcomparator18 vdd 0 vsig18 vref_trim vbn_trim out18 column_comparator
cw_vsig18 vsig18 0 30f
cw_out18 out18 0 5f

* Start each photodiode at a dark level for its line
* The start from zero moves it before the reset, so the script prints the level that the reset starts from.
.ic v(pd17)={start17} v(far_pd_reset)={start17} v(pd18)={start18} v(far_pd_trim)={start18}

.control
set numdgt = 10
save v(line_reset) v(line_trim) v(vref_reset) v(vref_trim) v(pd17) v(vsig17) v(out17) v(pd18) v(vsig18) v(out18)
* Run past both crossings, which fall within about 20 us of the ramp's start
tran 10n 55u 0 100n uic
* Read each copy: the held line, V_PD before the reset and before the ramp, V_X, and the comparator edge
meas tran line_held17 find v(line_reset) at=18.69u
meas tran line_held18 find v(line_trim) at=18.69u
meas tran before_reset17 find v(pd17) at=15.69u
meas tran photodiode17 find v(pd17) at=22.699u
meas tran crossing17 find v(line_reset) when v(vsig17)=v(vref_reset) fall=1 td=22.7u
meas tran vsig_fall17 when v(vsig17)=v(vref_reset) fall=1 td=22.7u
meas tran out_rise17 when v(out17)=half rise=1 td=22.7u
meas tran before_reset18 find v(pd18) at=15.69u
meas tran photodiode18 find v(pd18) at=22.699u
meas tran crossing18 find v(line_trim) when v(vsig18)=v(vref_trim) fall=1 td=22.7u
meas tran vsig_fall18 when v(vsig18)=v(vref_trim) fall=1 td=22.7u
meas tran out_rise18 when v(out18)=half rise=1 td=22.7u
.endc
