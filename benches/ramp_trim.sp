Ramp trim bench
* Trim search at 1.2 V and 27 C, then slope, trim cover, linearity and reset
* settling of the ramp generator at the deck's own supply and temperature.
* The bias cell sinks IBIAS_R as in the macro, so its ramp branch drifts with
* supply, temperature and mismatch together with the ramp generator.

.include ../build/cells/ramp_generator.spice
.include ../build/cells/bias.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.options method=gear reltol=1e-4

* Set supply, trim word and stimulus mode
* mode 0 runs a ramp from a 0.45 V reset; mode 1 resets from a 0.15 V hold.
.param vdd=1.2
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
xbias vdd_bias 0 ibias vbn vbp vref ibias_r sense bias

* Load VBN with its gates in the macro
* 128 comparator tails and output sinks, the ramp buffer's bias and the park
* level's three sinks, drains on the load supply.
xvbn_tails comparator_tail vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvbn_outputs vdd_load vbn 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvbn_others vdd_load vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=11 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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

.control
* Save only the nodes the figures need
save v(ramp) v(vramp) v(reset_source) i(vsupply)

* Declare the kept figures in the constant plot
* Vectors made after an analysis belong to its plot and vanish with it.
let corner_vdd = deck_vdd
let corner_temp = 27
let period = 200e-9
let run_failed = 0
let code = 0
let d_code = -1
let d_next = -1
let chosen = 0
let slope_0 = -1
let slope_12 = -1
let slope_31 = -1
let slope_chosen = -1
let linearity = -1
let power = -1
let settle = 0
let settle_ok = 0
let fit_start = 0
let fit_end = 0

* Read the corner's temperature
op
let corner_temp = @rvramp[temp]
echo "corner supply $&corner_vdd V, temperature $&corner_temp C"
destroy all

* Search the trim code at 1.2 V and 27 C
* A ramp that has not reached 0.20 V within 511 periods reads as d = 511.
foreach bit 16 8 4 2 1
  let trial = code + $bit
  let bit4 = floor(trial/16)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit0 = trial - 2*floor(trial/2)
  alterparam vdd=1.2
  alterparam mode=0
  alterparam b4=$&bit4
  alterparam b3=$&bit3
  alterparam b2=$&bit2
  alterparam b1=$&bit1
  alterparam b0=$&bit0
  reset
  option temp=27
  tran 0.2u 106u 0 0.2u
  let t_release = -1
  let t_low = -1
  meas tran t_release when v(reset_source)=0.6 fall=1
  meas tran t_low when v(ramp)=0.20 fall=1
  let d_trial = 511
  if t_low > 0
    let d_trial = floor((t_low - t_release)/period + 0.5)
  end
  if d_trial > 511
    let d_trial = 511
  end
  if t_release < 0
    let run_failed = run_failed + 1
    echo "error: reset release not found at search code $&trial"
  end
  echo "search code $&trial d $&d_trial"
  if d_trial >= 427
    let code = trial
    let d_code = d_trial
  end
  destroy all
end

* Measure d at the kept code when no trial kept a bit
if d_code < 0
  let trial = code
  alterparam b4=0
  alterparam b3=0
  alterparam b2=0
  alterparam b1=0
  alterparam b0=0
  reset
  option temp=27
  tran 0.2u 106u 0 0.2u
  let t_release = -1
  let t_low = -1
  meas tran t_release when v(reset_source)=0.6 fall=1
  meas tran t_low when v(ramp)=0.20 fall=1
  let d_code = 511
  if t_low > 0
    let d_code = floor((t_low - t_release)/period + 0.5)
  end
  if d_code > 511
    let d_code = 511
  end
  destroy all
end

* Measure d at the next code and keep the nearer one
if code < 31
  let trial = code + 1
  let bit4 = floor(trial/16)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit0 = trial - 2*floor(trial/2)
  alterparam b4=$&bit4
  alterparam b3=$&bit3
  alterparam b2=$&bit2
  alterparam b1=$&bit1
  alterparam b0=$&bit0
  reset
  option temp=27
  tran 0.2u 106u 0 0.2u
  let t_release = -1
  let t_low = -1
  meas tran t_release when v(reset_source)=0.6 fall=1
  meas tran t_low when v(ramp)=0.20 fall=1
  let d_next = 511
  if t_low > 0
    let d_next = floor((t_low - t_release)/period + 0.5)
  end
  if d_next > 511
    let d_next = 511
  end
  destroy all
  if abs(d_next - 426.7) < abs(d_code - 426.7)
    let code = code + 1
    let d_code = d_next
  end
end

* Print the search result
* d_next_diff is the sixth measurement, at the search's code plus one.
echo "trim_code = $&code"
echo "d_code_diff = $&d_code"
if d_next >= 0
  echo "d_next_diff = $&d_next"
else
  echo "note: search ended at code 31, so d_next_diff was not measured"
end

* Measure slopes at codes 0, 12, 31 and the chosen code at the corner
* Each run also fits a line from 0.45 V to 0.15 V for the linearity figure.
let chosen = code
foreach run 0 12 31 chosen
  let trial = $run
  let bit4 = floor(trial/16)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit0 = trial - 2*floor(trial/2)
  alterparam vdd=$&corner_vdd
  alterparam mode=0
  alterparam b4=$&bit4
  alterparam b3=$&bit3
  alterparam b2=$&bit2
  alterparam b1=$&bit1
  alterparam b0=$&bit0
  reset
  option temp=$&corner_temp
  tran 0.2u 182u 0 0.2u
  let t_release = -1
  let t_end = -1
  meas tran t_release when v(reset_source)=0.6 fall=1
  meas tran t_end when v(ramp)=0.15 fall=1
  if t_release > 0 and t_end > t_release
    let slope = 0.3/(t_end - t_release)*1e-3
    echo "code $&trial slope $&slope mV/us"
    if $run = 0
      let slope_0 = slope
    end
    if $run = 12
      let slope_12 = slope
      meas tran supply_current avg i(vsupply) from=t_release to=t_end
      let power = -supply_current*corner_vdd*1e6
    end
    if $run = 31
      let slope_31 = slope
    end
    if $run = chosen
      let slope_chosen = slope
      * Fit a line on a uniform time grid between release and 0.15 V
      let fit_start = t_release
      let fit_end = t_end
      linearize v(ramp)
      let window = (time ge fit_start) * (time le fit_end)
      let t_mean = mean(window*time)/mean(window)
      let v_mean = mean(window*v(ramp))/mean(window)
      let fit_slope = mean(window*(time-t_mean)*(v(ramp)-v_mean))/mean(window*(time-t_mean)*(time-t_mean))
      let residual = window*(v(ramp) - v_mean - fit_slope*(time-t_mean))
      let linearity = vecmax(abs(residual))/(0.3/512)
    end
  else
    let run_failed = run_failed + 1
    echo "error: ramp did not reach 0.15 V at code $&trial"
  end
  destroy all
end

* Measure reset settling from a 0.15 V hold to 0.45 V
alterparam mode=1
alterparam vdd=$&corner_vdd
reset
option temp=$&corner_temp
tran 2n 7u 0 10n
let ramp_start = -1
let ramp_end = -1
let vramp_end = -1
meas tran ramp_start find v(ramp) at=3.9u
meas tran ramp_end find v(ramp) at=5.999u
meas tran vramp_end find v(vramp) at=5.999u
if ramp_start > 0 and ramp_end > 0 and vramp_end > 0
  let settle = (ramp_end - vramp_end)/(0.3/512)
  let settle_ok = 1
  echo "reset from $&ramp_start V"
else
  let run_failed = run_failed + 1
  echo "error: reset settling run did not measure"
end
destroy all

* Print the figures
* A figure whose run failed is left out, so the sign-off reads it as missing.
if slope_chosen > 0
  let gain_error = 100*(2.930/slope_chosen - 1)
  echo "gain_error_pct = $&gain_error"
end
if slope_0 > 0 and slope_12 > 0 and slope_31 > 0
  let cover_low = 100*(1 - slope_12/slope_31)
  let cover_high = 100*(slope_12/slope_0 - 1)
  echo "cover_low_pct = $&cover_low"
  echo "cover_high_pct = $&cover_high"
  echo "slope_default_mv_us = $&slope_12"
  echo "power_uw = $&power"
end
if linearity >= 0
  echo "linearity_lsb = $&linearity"
end
if settle_ok > 0
  echo "reset_settle_lsb = $&settle"
end
echo "failed_runs = $&run_failed"
.endc
.end
