* Model parameters: ramp generator slope at single trim bits

* Included by scripts/model_parameters.py after the models (at 27 C and 1.2 V of the corner's process), the cells
* and benches/ramp_generator_load.sp, the ramp generator on its bias as in the ramp trim bench. Runs one ramp
* from a 0.45 V reset at each of the codes 0, 1, 2, 4, 8, 16 and 31, and writes each ramp to ramp_code<code>
* for the script's slope fit.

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
  alterparam mode=0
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
