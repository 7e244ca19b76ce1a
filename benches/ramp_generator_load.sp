* Ramp generator on its bias, a fragment for the ramp benches

* Included by scripts after the models, the cells and the corner's parameters. The bias cell sinks IBIAS_R
* as in the macro, so its ramp branch drifts with supply, temperature and mismatch together with the ramp
* generator. The deck that includes it sets the trim bits b4 to b0 and mode, and runs the analyses.

* Set supply, trim word and stimulus mode
* mode 0 runs a ramp from a 0.45 V reset; mode 1 resets from a 0.15 V hold.
.param b4=0 b3=1 b2=1 b1=0 b0=0
.param mode=0
.csparam deck_vdd = {vdd}

* Supplies
* The bias and the loads of its other outputs have their own sources, as VDDB
* and the column supplies in the macro, so that power_uw stays the ramp
* generator's own, IBIAS_R included.
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vload_supply vdd_load 0 {vdd}

* Feed IBIAS with 1 uA from a source with 100 MOhm in parallel
ibias vdd_bias ibias 1u
rbias vdd_bias ibias 100meg

* Bias, sinking IBIAS_R for the ramp generator
xbias vdd_bias 0 ibias vbn vbp replica ibias_r sense vbn_buffer bias
xfollower vdd_bias 0 replica vref vref vbn_buffer reference_follower

* Load VBN and VBN_BUFFER with their gates in the macro
* VBN: 128 comparator tails and output sinks. VBN_BUFFER: the ramp buffer's
* bias and the park level's three sinks. Drains on the load supply.
xvbn_tails comparator_tail vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvbn_outputs vdd_load vbn 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvbn_others vdd_load vbn_buffer 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=11 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_vbn vbn 0 150f

* Load VBP with the 128 column loads and the park level's source
* Each load is a copy of the bias's load diode. Their drains sit at a column
* level of 0.6 V behind 1 kOhm.
xvbp_loads column_level vbp vdd_load vdd_load sg13_lv_pmos w=0.5u l=8u ng=1 m=129 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vcolumn_level column_level_source 0 0.6
rcolumn_level column_level_source column_level 1k
cw_vbp vbp 0 150f

* Load VREF with the 128 comparator reference inputs on their tails
xvref_inputs vdd_load vref comparator_tail 0 sg13_lv_nmos w=2u l=1u ng=1 m=128 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_vref vref 0 150f

* Hold SENSE at the selected row line through the sense switch
* The row line sits at V_START behind the ramp buffer's 100 Ohm, and carries
* the 0.6 uA of the VREF replica.
vline line_source 0 0.45
rline line_source line 100
cw_line line 0 90f
xsense_switch line vdd_load sense 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw_sense sense 0 20f

* Drive the ramp start level through the pad impedance
vvramp vramp_source 0 pwl(0 {0.45-0.3*mode} 3u {0.45-0.3*mode} 3.001u 0.45)
rvramp vramp_source vramp 5k

* Drive RESET and HOLD through 1 kOhm with 1 ns edges
vreset reset_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 4u 0 4.001u {vdd*mode} 6u {vdd*mode} 6.001u 0)
rreset reset_source reset 1k
vhold hold_source 0 pwl(0 {vdd*mode} 7u {vdd*mode} 7.001u 0)
rhold hold_source hold 1k

* Drive the trim word through 1 kOhm
* The trim word is static during a conversion, so each bit holds its level for the whole run.
vtrim4 trim4_source 0 pwl(0 {vdd*b4} 1 {vdd*b4})
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source 0 pwl(0 {vdd*b3} 1 {vdd*b3})
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 pwl(0 {vdd*b2} 1 {vdd*b2})
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 pwl(0 {vdd*b1} 1 {vdd*b1})
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 pwl(0 {vdd*b0} 1 {vdd*b0})
rtrim0 trim0_source trim0 1k

* Load RAMP with the ramp buffer input
cbuffer ramp 0 50f

* Device under test
xramp vdd 0 ibias_r vramp trim4 trim3 trim2 trim1 trim0 reset hold ramp ramp_generator

