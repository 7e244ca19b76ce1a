Row driver droop bench
* One row driver boosts a loaded rs line for a 350 us row.
* The supplies ramp up in 1 us, IN rises at 5 us and falls at 355 us.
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
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vcolumn column_source 0 pwl(0 0 1u {0.5*vdd})

* Input through 1 kOhm with 1 ns edges
vin in_source 0 pulse(0 {vdd} 5u 1n 1n 350u 1)
rin in_source in 1k

* Driver and its line
xdriver vdd vss in out row_driver
xline out vss column_source row_line

.control
save v(out)
* Hold the step to 50 ns over the whole row
* A 1 us step limit in the hold phase gave a 9 mV error in the end level.
tran 1n 356u 0 50n uic

* Preset results to a marker, as a failed meas keeps the old value
let failed = 1e30
let out_start = failed
let out_end = failed

* Measure level at settled start and row end
* The row is settled 2 us after IN rises and ends 350 us after IN rises.
meas tran out_start find v(out) at=7u
meas tran out_end find v(out) at=355u

* Print droop, or a plain failure line
if out_start > 1e29 or out_end > 1e29
  echo "error: boosted level was not measured"
else
  let droop_mv = (out_start - out_end) * 1000
  print droop_mv
end
.endc
.end
