* Model parameters: ramp generator slope at single trim bits

* Included by scripts/model_parameters.py after the models (at 27 C and 1.2 V of the corner's process), the cells
* and the parameters. The ramp generator alone, loaded as in benches/ramp_trim.sp, with the bias cell sinking
* IBIAS_R, runs one ramp from a 0.45 V reset at each of the codes 0, 1, 2, 4, 8, 16 and 31, and writes each ramp
* to ramp_code<code> for the script's slope fit.

.param b4=0 b3=0 b2=0 b1=0 b0=0
.param release = 2u

* Supplies
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vload_supply vdd_load 0 {vdd}

* Bias, 1 uA from a high-impedance source, sinking IBIAS_R
ibias vdd_bias ibias 1u
rbias vdd_bias ibias 100meg
xbias vdd_bias 0 ibias vbn vbp vref ibias_r sense bias

* Load VBN with its gates in the macro
xvbn_tails comparator_tail vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvbn_outputs vdd_load vbn 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvbn_others vdd_load vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=11 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_vbn vbn 0 150f

* Load VBP with the 128 column loads and the park level's source
xvbp_loads column_level vbp vdd_load vdd_load sg13_lv_pmos w=0.5u l=8u ng=1 m=129 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vcolumn_level column_level_source 0 0.6
rcolumn_level column_level_source column_level 1k
cw_vbp vbp 0 150f

* Load VREF with the 128 comparator reference inputs on their tails
xvref_inputs vdd_load vref comparator_tail 0 sg13_lv_nmos w=2u l=1u ng=1 m=128 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_vref vref 0 150f

* Hold SENSE at the selected row line through the sense switch
vline line_source 0 0.45
rline line_source line 100
cw_line line 0 90f
xsense_switch line vdd_load sense 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw_sense sense 0 20f

* Ramp start level from the pad through 5 kOhm
vvramp vramp_source 0 0.45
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

* Load RAMP with the ramp buffer input
cbuffer ramp 0 50f

* Device under test
xramp vdd 0 ibias_r vramp trim4 trim3 trim2 trim1 trim0 reset hold ramp ramp_generator

.control
set numdgt = 10
set wr_singlescale
set wr_vecnames
save v(ramp)
foreach code 0 1 2 4 8 16 31
  let bit4 = floor($code/16)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam b4=$&bit4
  alterparam b3=$&bit3
  alterparam b2=$&bit2
  alterparam b1=$&bit1
  alterparam b0=$&bit0
  reset
  * Stop once the ramp is past the fit's low end
  stop when v(ramp) < 0.155
  tran 10n 200u 0 200n
  wrdata ramp_code$code v(ramp)
  echo "ramp_run_code$code = $code"
  destroy all
end
.endc
