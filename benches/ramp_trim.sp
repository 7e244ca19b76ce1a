* Ramp trim corner runs

* Included by scripts/ramp_trim_bench.py after the models, the cells, the corner's parameters,
* benches/ramp_generator_load.sp and .param trim_code, the code that the model's search picked at 27 C and
* 1.2 V. Runs the ramp at codes 0, 12, 31 and the picked code at the corner's supply and temperature, then a
* reset from a 0.15 V hold.

.csparam chosen = {trim_code}

.control
* Save only the nodes the figures need
save v(ramp) v(vramp) v(reset_source) i(vsupply)

* Declare the kept figures in the constant plot
* Vectors made after an analysis belong to its plot and vanish with it.
let corner_vdd = deck_vdd
let period = 200e-9
let run_failed = 0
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

* Measure slopes at codes 0, 12, 31 and the chosen code at the corner
* Each run also fits a line from 0.45 V to 0.15 V for the linearity figure.
foreach run 0 12 31 chosen
  let trial = $run
  let bit4 = floor(trial/16)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit0 = trial - 2*floor(trial/2)
  alterparam mode=0
  alterparam b4=$&bit4
  alterparam b3=$&bit3
  alterparam b2=$&bit2
  alterparam b1=$&bit1
  alterparam b0=$&bit0
  reset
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
reset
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
