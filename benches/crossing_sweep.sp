* Model parameters: crossing sweep and comparator delay

* Included by scripts/model_parameters.py after the models, the cells, the photodiode start levels start1 to
* start16 and the line levels off_high and off_low. Sixteen copies of pixel, column load and comparator on one
* line, with one bias cell whose sense switch follows the line, as in the macro. Each photodiode starts at its own
* level and floats, so the copies cross from about 0.42 V down to 0.16 V on one ramp from V_START at the nominal
* slope. The supply comes up and the bias settles for 15 us. Select at 15.2 us. The line then steps to off_high
* and off_low, where M_AMP is off in every copy, for the photodiode's reference level, and is back at V_START
* for 10 periods before the ramp starts at 19.2 us.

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

* Gates of the rest of each row, their channels on a bench node
vchannel channel_source 0 0.6
rchannel channel_source channel 10k

* Sweep: bias, its sense switch on the line
ibias_sweep vdd ibias_sweep 1u
rbias_sweep vdd ibias_sweep 100meg
xbias_sweep vdd 0 ibias_sweep vbn_sweep vbp_sweep replica_sweep ibias_r_sweep sense_sweep vbn_buffer_sweep bias
xfollower_sweep vdd 0 replica_sweep vref_sweep vref_sweep vbn_buffer_sweep reference_follower
rramp_reference_sweep vdd ibias_r_sweep 1meg
xsense_switch_sweep line_sweep vdd sense_sweep 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw_sense_sweep sense_sweep 0 20f

* Sweep: line from the bench ramp through 100 Ohm
vline_sweep line_sweep_source 0 pwl(0 {vstart} 15.4u {vstart} 15.5u {off_high} 16.3u {off_high} 16.4u {off_low}
+ 17.2u {off_low} 17.3u {vstart} 19.2u {vstart} {19.2u + (vstart - vend) / slope} {vend})
rline_sweep line_sweep_source line_sweep 100
cw_line_sweep line_sweep 0 90f

* Sweep: rs from a row driver, selected from 15.2 us
vrs_sweep_in rs_sweep_in_source 0 pwl(0 0 15.2u 0 15.201u {vdd})
rrs_sweep_in rs_sweep_in_source rs_sweep_in 1k
xrs_sweep_buffer rs_sweep_gate rs_sweep_in vdd 0 sg13g2_buf_2
xrs_sweep_driver vdd 0 rs_sweep_gate rs_sweep row_driver
* Sweep: rr from a row driver, held low
vrr_sweep_in rr_sweep_in_source 0 0
rrr_sweep_in rr_sweep_in_source rr_sweep_in 1k
xrr_sweep_buffer rr_sweep_gate rr_sweep_in vdd 0 sg13g2_buf_2
xrr_sweep_driver vdd 0 rr_sweep_gate rr_sweep row_driver
* Sweep: gates of the other 112 pixels of the row, and the wires
xrs_sweep_gates channel rs_sweep channel 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=112 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrr_sweep_gates channel rr_sweep channel 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=112 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_rs_sweep rs_sweep 0 150f
cw_rr_sweep rr_sweep 0 150f

* Sweep: column copies, each with its own photodiode
xpixel1 pd1 vsig1 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode1 pd1 0 10f
xload1 vdd vsig1 vbp_sweep column_load
xcomparator1 vdd 0 vsig1 vref_sweep vbn_sweep out1 column_comparator
cw_vsig1 vsig1 0 30f
cw_out1 out1 0 5f
xpixel2 pd2 vsig2 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode2 pd2 0 10f
xload2 vdd vsig2 vbp_sweep column_load
xcomparator2 vdd 0 vsig2 vref_sweep vbn_sweep out2 column_comparator
cw_vsig2 vsig2 0 30f
cw_out2 out2 0 5f
xpixel3 pd3 vsig3 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode3 pd3 0 10f
xload3 vdd vsig3 vbp_sweep column_load
xcomparator3 vdd 0 vsig3 vref_sweep vbn_sweep out3 column_comparator
cw_vsig3 vsig3 0 30f
cw_out3 out3 0 5f
xpixel4 pd4 vsig4 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode4 pd4 0 10f
xload4 vdd vsig4 vbp_sweep column_load
xcomparator4 vdd 0 vsig4 vref_sweep vbn_sweep out4 column_comparator
cw_vsig4 vsig4 0 30f
cw_out4 out4 0 5f
xpixel5 pd5 vsig5 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode5 pd5 0 10f
xload5 vdd vsig5 vbp_sweep column_load
xcomparator5 vdd 0 vsig5 vref_sweep vbn_sweep out5 column_comparator
cw_vsig5 vsig5 0 30f
cw_out5 out5 0 5f
xpixel6 pd6 vsig6 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode6 pd6 0 10f
xload6 vdd vsig6 vbp_sweep column_load
xcomparator6 vdd 0 vsig6 vref_sweep vbn_sweep out6 column_comparator
cw_vsig6 vsig6 0 30f
cw_out6 out6 0 5f
xpixel7 pd7 vsig7 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode7 pd7 0 10f
xload7 vdd vsig7 vbp_sweep column_load
xcomparator7 vdd 0 vsig7 vref_sweep vbn_sweep out7 column_comparator
cw_vsig7 vsig7 0 30f
cw_out7 out7 0 5f
xpixel8 pd8 vsig8 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode8 pd8 0 10f
xload8 vdd vsig8 vbp_sweep column_load
xcomparator8 vdd 0 vsig8 vref_sweep vbn_sweep out8 column_comparator
cw_vsig8 vsig8 0 30f
cw_out8 out8 0 5f
xpixel9 pd9 vsig9 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode9 pd9 0 10f
xload9 vdd vsig9 vbp_sweep column_load
xcomparator9 vdd 0 vsig9 vref_sweep vbn_sweep out9 column_comparator
cw_vsig9 vsig9 0 30f
cw_out9 out9 0 5f
xpixel10 pd10 vsig10 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode10 pd10 0 10f
xload10 vdd vsig10 vbp_sweep column_load
xcomparator10 vdd 0 vsig10 vref_sweep vbn_sweep out10 column_comparator
cw_vsig10 vsig10 0 30f
cw_out10 out10 0 5f
xpixel11 pd11 vsig11 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode11 pd11 0 10f
xload11 vdd vsig11 vbp_sweep column_load
xcomparator11 vdd 0 vsig11 vref_sweep vbn_sweep out11 column_comparator
cw_vsig11 vsig11 0 30f
cw_out11 out11 0 5f
xpixel12 pd12 vsig12 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode12 pd12 0 10f
xload12 vdd vsig12 vbp_sweep column_load
xcomparator12 vdd 0 vsig12 vref_sweep vbn_sweep out12 column_comparator
cw_vsig12 vsig12 0 30f
cw_out12 out12 0 5f
xpixel13 pd13 vsig13 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode13 pd13 0 10f
xload13 vdd vsig13 vbp_sweep column_load
xcomparator13 vdd 0 vsig13 vref_sweep vbn_sweep out13 column_comparator
cw_vsig13 vsig13 0 30f
cw_out13 out13 0 5f
xpixel14 pd14 vsig14 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode14 pd14 0 10f
xload14 vdd vsig14 vbp_sweep column_load
xcomparator14 vdd 0 vsig14 vref_sweep vbn_sweep out14 column_comparator
cw_vsig14 vsig14 0 30f
cw_out14 out14 0 5f
xpixel15 pd15 vsig15 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode15 pd15 0 10f
xload15 vdd vsig15 vbp_sweep column_load
xcomparator15 vdd 0 vsig15 vref_sweep vbn_sweep out15 column_comparator
cw_vsig15 vsig15 0 30f
cw_out15 out15 0 5f
xpixel16 pd16 vsig16 line_sweep rs_sweep rr_sweep 0 pixel
cphotodiode16 pd16 0 10f
xload16 vdd vsig16 vbp_sweep column_load
xcomparator16 vdd 0 vsig16 vref_sweep vbn_sweep out16 column_comparator
cw_vsig16 vsig16 0 30f
cw_out16 out16 0 5f

* Start each photodiode at its level
.ic v(pd1)={start1} v(pd2)={start2} v(pd3)={start3} v(pd4)={start4} v(pd5)={start5} v(pd6)={start6} v(pd7)={start7} v(pd8)={start8} v(pd9)={start9} v(pd10)={start10} v(pd11)={start11} v(pd12)={start12} v(pd13)={start13} v(pd14)={start14} v(pd15)={start15} v(pd16)={start16}

.control
set numdgt = 10
save v(line_sweep) v(vref_sweep) v(pd1) v(vsig1) v(out1) v(pd2) v(vsig2) v(out2) v(pd3) v(vsig3) v(out3) v(pd4) v(vsig4) v(out4) v(pd5) v(vsig5) v(out5) v(pd6) v(vsig6) v(out6) v(pd7) v(vsig7) v(out7) v(pd8) v(vsig8) v(out8) v(pd9) v(vsig9) v(out9) v(pd10) v(vsig10) v(out10) v(pd11) v(vsig11) v(out11) v(pd12) v(vsig12) v(out12) v(pd13) v(vsig13) v(out13) v(pd14) v(vsig14) v(out14) v(pd15) v(vsig15) v(out15) v(pd16) v(vsig16) v(out16)
* Run to the end of the ramp at 119.6 us
tran 10n 121.7u 0 100n uic
* Read each copy: V_PD with M_AMP off and before the ramp, V_X, and the comparator edge
meas tran photodiode1 find v(pd1) at=19.199u
meas tran photodiode_high1 find v(pd1) at=16.29u
meas tran photodiode_low1 find v(pd1) at=17.19u
meas tran crossing1 find v(line_sweep) when v(vsig1)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall1 when v(vsig1)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise1 when v(out1)=half rise=1 td=19.2u
meas tran photodiode2 find v(pd2) at=19.199u
meas tran photodiode_high2 find v(pd2) at=16.29u
meas tran photodiode_low2 find v(pd2) at=17.19u
meas tran crossing2 find v(line_sweep) when v(vsig2)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall2 when v(vsig2)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise2 when v(out2)=half rise=1 td=19.2u
meas tran photodiode3 find v(pd3) at=19.199u
meas tran photodiode_high3 find v(pd3) at=16.29u
meas tran photodiode_low3 find v(pd3) at=17.19u
meas tran crossing3 find v(line_sweep) when v(vsig3)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall3 when v(vsig3)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise3 when v(out3)=half rise=1 td=19.2u
meas tran photodiode4 find v(pd4) at=19.199u
meas tran photodiode_high4 find v(pd4) at=16.29u
meas tran photodiode_low4 find v(pd4) at=17.19u
meas tran crossing4 find v(line_sweep) when v(vsig4)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall4 when v(vsig4)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise4 when v(out4)=half rise=1 td=19.2u
meas tran photodiode5 find v(pd5) at=19.199u
meas tran photodiode_high5 find v(pd5) at=16.29u
meas tran photodiode_low5 find v(pd5) at=17.19u
meas tran crossing5 find v(line_sweep) when v(vsig5)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall5 when v(vsig5)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise5 when v(out5)=half rise=1 td=19.2u
meas tran photodiode6 find v(pd6) at=19.199u
meas tran photodiode_high6 find v(pd6) at=16.29u
meas tran photodiode_low6 find v(pd6) at=17.19u
meas tran crossing6 find v(line_sweep) when v(vsig6)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall6 when v(vsig6)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise6 when v(out6)=half rise=1 td=19.2u
meas tran photodiode7 find v(pd7) at=19.199u
meas tran photodiode_high7 find v(pd7) at=16.29u
meas tran photodiode_low7 find v(pd7) at=17.19u
meas tran crossing7 find v(line_sweep) when v(vsig7)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall7 when v(vsig7)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise7 when v(out7)=half rise=1 td=19.2u
meas tran photodiode8 find v(pd8) at=19.199u
meas tran photodiode_high8 find v(pd8) at=16.29u
meas tran photodiode_low8 find v(pd8) at=17.19u
meas tran crossing8 find v(line_sweep) when v(vsig8)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall8 when v(vsig8)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise8 when v(out8)=half rise=1 td=19.2u
meas tran photodiode9 find v(pd9) at=19.199u
meas tran photodiode_high9 find v(pd9) at=16.29u
meas tran photodiode_low9 find v(pd9) at=17.19u
meas tran crossing9 find v(line_sweep) when v(vsig9)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall9 when v(vsig9)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise9 when v(out9)=half rise=1 td=19.2u
meas tran photodiode10 find v(pd10) at=19.199u
meas tran photodiode_high10 find v(pd10) at=16.29u
meas tran photodiode_low10 find v(pd10) at=17.19u
meas tran crossing10 find v(line_sweep) when v(vsig10)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall10 when v(vsig10)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise10 when v(out10)=half rise=1 td=19.2u
meas tran photodiode11 find v(pd11) at=19.199u
meas tran photodiode_high11 find v(pd11) at=16.29u
meas tran photodiode_low11 find v(pd11) at=17.19u
meas tran crossing11 find v(line_sweep) when v(vsig11)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall11 when v(vsig11)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise11 when v(out11)=half rise=1 td=19.2u
meas tran photodiode12 find v(pd12) at=19.199u
meas tran photodiode_high12 find v(pd12) at=16.29u
meas tran photodiode_low12 find v(pd12) at=17.19u
meas tran crossing12 find v(line_sweep) when v(vsig12)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall12 when v(vsig12)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise12 when v(out12)=half rise=1 td=19.2u
meas tran photodiode13 find v(pd13) at=19.199u
meas tran photodiode_high13 find v(pd13) at=16.29u
meas tran photodiode_low13 find v(pd13) at=17.19u
meas tran crossing13 find v(line_sweep) when v(vsig13)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall13 when v(vsig13)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise13 when v(out13)=half rise=1 td=19.2u
meas tran photodiode14 find v(pd14) at=19.199u
meas tran photodiode_high14 find v(pd14) at=16.29u
meas tran photodiode_low14 find v(pd14) at=17.19u
meas tran crossing14 find v(line_sweep) when v(vsig14)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall14 when v(vsig14)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise14 when v(out14)=half rise=1 td=19.2u
meas tran photodiode15 find v(pd15) at=19.199u
meas tran photodiode_high15 find v(pd15) at=16.29u
meas tran photodiode_low15 find v(pd15) at=17.19u
meas tran crossing15 find v(line_sweep) when v(vsig15)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall15 when v(vsig15)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise15 when v(out15)=half rise=1 td=19.2u
meas tran photodiode16 find v(pd16) at=19.199u
meas tran photodiode_high16 find v(pd16) at=16.29u
meas tran photodiode_low16 find v(pd16) at=17.19u
meas tran crossing16 find v(line_sweep) when v(vsig16)=v(vref_sweep) fall=1 td=19.2u
meas tran vsig_fall16 when v(vsig16)=v(vref_sweep) fall=1 td=19.2u
meas tran out_rise16 when v(out16)=half rise=1 td=19.2u
.endc
