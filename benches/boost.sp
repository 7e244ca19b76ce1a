Row driver boost bench
* One row driver boosts a loaded rs line for a 350 us row while a second
* driver holds its own line low. The supplies ramp up in 1 us,
* IN rises at 5 us and falls at 355 us.
.include ../build/cells/row_driver.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

* Row line of 128 pixels as 16 segments
* Each segment is 80 um of 0.2 um Metal2 with the gates of 8 M_SEL devices.
* Their drains and sources sit on a column node near 0.6 V, so the channels
* invert as in use.
.subckt row_line near vss column_source
rcolumn column_source column 1k
r1 near s1 45
c1 s1 vss 12f
xsel1 column s1 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r2 s1 s2 45
c2 s2 vss 12f
xsel2 column s2 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r3 s2 s3 45
c3 s3 vss 12f
xsel3 column s3 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r4 s3 s4 45
c4 s4 vss 12f
xsel4 column s4 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r5 s4 s5 45
c5 s5 vss 12f
xsel5 column s5 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r6 s5 s6 45
c6 s6 vss 12f
xsel6 column s6 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r7 s6 s7 45
c7 s7 vss 12f
xsel7 column s7 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r8 s7 s8 45
c8 s8 vss 12f
xsel8 column s8 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r9 s8 s9 45
c9 s9 vss 12f
xsel9 column s9 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r10 s9 s10 45
c10 s10 vss 12f
xsel10 column s10 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r11 s10 s11 45
c11 s11 vss 12f
xsel11 column s11 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r12 s11 s12 45
c12 s12 vss 12f
xsel12 column s12 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r13 s12 s13 45
c13 s13 vss 12f
xsel13 column s13 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r14 s13 s14 45
c14 s14 vss 12f
xsel14 column s14 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r15 s14 s15 45
c15 s15 vss 12f
xsel15 column s15 column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
r16 s15 far 45
c16 far vss 12f
xsel16 column far column vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends row_line

* Supplies ramped from zero
* Start from zero with uic rather than from an operating point. An operating
* point that needed gmin or source stepping left a shunt in the transient,
* which showed as 0.1 nA of false leakage and 15 mV of false droop.
* The driver held low has its own supply, so its current is measured alone.
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_low vdd_low 0 pwl(0 0 1u {vdd})
vss vss 0 0
vcolumn column_source 0 pwl(0 0 1u {0.5*vdd})

* Inputs through 1 kOhm with 1 ns edges
vin_high in_high_source 0 pulse(0 {vdd} 5u 1n 1n 350u 1)
rin_high in_high_source in_high 1k
vin_low in_low_source 0 0
rin_low in_low_source in_low 1k

* Drivers and their lines
xhigh vdd vss in_high out_high row_driver
xline_high out_high vss column_source row_line
xlow vdd_low vss in_low out_low row_driver
xline_low out_low vss column_source row_line

.control
save v(vdd) v(vdd_low) v(in_high) v(out_high) v(xline_high.far) v(xhigh.nw) v(xhigh.gate) v(out_low) v(xlow.nw) v(xlow.gate) i(vdd_low)
* Hold the step to 50 ns over the whole row
* A 1 us step limit in the hold phase gave a 9 mV error in the end level.
tran 1n 357u 0 50n uic

* Preset every result to a marker, as a failed meas keeps the old value
let failed = 1e30
let supply = failed
let out_min = failed
let out_start = failed
let out_end = failed
let low_current = failed

* Measure supply and boosted level
* The row is settled 2 us after IN rises and ends when IN falls.
meas tran supply avg v(vdd) from=100u to=200u
meas tran out_min min v(out_high) from=7u to=355u
meas tran out_start find v(out_high) at=7u
meas tran out_end find v(out_high) at=355u
meas tran low_current avg i(vdd_low) from=55u to=355u

* Take worst p+ to well forward bias, both drivers
* The window starts after the 1 us supply ramp. The ramp itself is
* printed apart as forward_bias_powerup_v.
let bias_out_high = v(out_high) - v(xhigh.nw)
let bias_vdd_high = v(vdd) - v(xhigh.nw)
let bias_gate_high = v(xhigh.gate) - v(xhigh.nw)
let bias_out_low = v(out_low) - v(xlow.nw)
let bias_vdd_low = v(vdd_low) - v(xlow.nw)
let bias_gate_low = v(xlow.gate) - v(xlow.nw)
let forward_bias_v = -1
let forward_bias_powerup_v = -1
let bias_count = 0
foreach bias bias_out_high bias_vdd_high bias_gate_high bias_out_low bias_vdd_low bias_gate_low
  let bias_run = failed
  let bias_ramp = failed
  meas tran bias_run max $bias from=2u to=357u
  meas tran bias_ramp max $bias from=0 to=2u
  if bias_run > 1e29 or bias_ramp > 1e29
    let forward_bias_v = failed
  end
  if bias_run > forward_bias_v
    let forward_bias_v = bias_run
  end
  if bias_ramp > forward_bias_powerup_v
    let forward_bias_powerup_v = bias_ramp
  end
  let bias_count = bias_count + 1
end

* Print figures, or a plain failure line
if supply > 1e29 or out_min > 1e29 or out_start > 1e29 or out_end > 1e29
  echo "error: boosted level was not measured"
else
  let margin_v = out_min - supply
  let margin_start_v = out_start - supply
  let margin_end_v = out_end - supply
  print margin_v margin_start_v margin_end_v
end
if low_current > 1e29
  echo "error: static current was not measured"
else
  let static_current_na = -low_current * 1e9
  print static_current_na
end
if forward_bias_v > 1e29 or bias_count < 6
  echo "error: forward bias was not measured"
else
  print forward_bias_v forward_bias_powerup_v
end
.endc
.end
