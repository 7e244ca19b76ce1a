* Model parameters: ramp generator and buffer on a dark row line

* Included by scripts/model_parameters.py after the models, the cells and the trim bits b4 to b0.
* The ramp generator at the trim code, with IBIAS_R sunk through the bias cell, drives the ramp buffer, which
* drives one 16-segment row line through its select switches. All 128 pixels of the row are dark, so they cross
* together near the pixel reset level and the line then carries the whole row's current to the end of the ramp.
* The script reads the slope of the line's near end against its level, and the near to far drop.

.param lsb = {0.3 / 512}
.param vstart = 0.45
.param vrrst = {vstart - 32 * lsb}
.param release = 2u

* Supplies
* The row's column loads have their own supply, so the run reads the row current.
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vcolumns vdd_columns 0 {vdd}

* Bias, 1 uA from a high-impedance source
* SENSE is the select switch's sense node, as in the macro, so VREF's replica current flows on the line.
ibias vdd_bias ibias 1u
rbias vdd_bias ibias 100meg
xbias vdd_bias 0 ibias vbn vbp replica ibias_r sense vbn_buffer bias
xfollower vdd_bias 0 replica vref vref vbn_buffer reference_follower
cw_vref vref 0 150f

* Load VBN with its gates in the macro
xvbn_tails comparator_tail vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvbn_outputs vdd_bias vbn 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_vbn vbn 0 150f
cw_vbp vbp 0 150f

* Ramp start level from the pad through 5 kOhm
vvramp vramp_source 0 {vstart}
rvramp vramp_source vramp 5k

* RESET until the release, HOLD low, both through 1 kOhm with 1 ns edges
vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
rreset reset_source reset 1k
vhold hold_source 0 0
rhold hold_source hold 1k

* Trim word through 1 kOhm
vtrim4 trim4_source 0 {vdd * b4}
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source 0 {vdd * b3}
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 {vdd * b2}
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 {vdd * b1}
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 {vdd * b0}
rtrim0 trim0_source trim0 1k

* Ramp generator and buffer
xramp vdd 0 ibias_r vramp trim4 trim3 trim2 trim1 trim0 reset hold ramp ramp_generator
xbuffer vdd 0 ramp bus sense vbn_buffer ramp_buffer
cw_bus bus 0 25f
cw_sense sense 0 20f

* Select switches on, the park level behind the off park switch
vsel sel_source 0 {vdd}
rsel sel_source sel 1k
xselect vdd 0 sel bus sense park line ramp_select
xpark vdd_bias 0 vbn_buffer vbp park park_level
cw_park park 0 25f

* Row select 0.6 V above VDD
vrs rs_source 0 {vdd + 0.6}
rrs rs_source rs 1k

* Dark photodiodes from a pixel replica
* A copy of M_AMP carrying I_LOAD with its source at the pixel reset level gives the photodiode level of a dark
* pixel. The 100 MOhm feed lets the photodiodes float during the run while the operating point sets them.
vcross cross_source 0 {vrrst}
rcross cross_source cross 1k
ireplica vdd_bias photodiode_source 0.15u
rreplica vdd_bias photodiode_source 100meg
xreplica photodiode_source photodiode_source cross 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
rphotodiode photodiode_source pd 100meg
cphotodiode pd 0 1.28p

* Row line, 16 segments with eight pixels and column loads each
xline line line_far pd rs vbp vdd_columns 0 row_line

.control
set numdgt = 10
set wr_singlescale
set wr_vecnames
save v(ramp) v(line) v(line_far) i(vcolumns)
* Stop once the line is past the fit's low end
stop when v(line) < 0.155
tran 10n 200u 0 200n
let row_current = -i(vcolumns)
wrdata ramp_line.txt v(ramp) v(line) v(line_far) row_current
meas tran line_at_release find v(line) at=1.9u
.endc
