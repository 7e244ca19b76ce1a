Park level holding the idle row lines
* park_level holds 15 idle row lines through their ramp selects. A sixteenth
* line runs a ramp from the bus, is deselected from 0.15 V at 50 us and
* joins the others. Reads the park level, the static current of park_level,
* the settling of the switched line and the dip of the shared PARK node.
.include ../build/cells/park_level.spice
.include ../build/cells/ramp_select.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

* Lumped row line
* 90 fF of TopMetal1 wire and the source junctions of the row's 128 M_AMP.
* The kit device with m=128 has all three terminals on the line, so only its
* source junction to the substrate is left. ad=0 and pd=0 drop the drain
* junction, which belongs to the M_SEL node.
.subckt line_load line vss
cw_line line vss 90f
xamp line line line vss sg13_lv_nmos w=2u l=1u ng=1 m=128 as=0.68p ad=0 ps=4.68u pd=0
.ends line_load

* Supplies ramped from zero
* park_level has its own supply, so its current is measured alone.
vdd vdd 0 pwl(0 0 1u {vdd})
vpark vdd_park 0 pwl(0 0 1u {vdd})
vss vss 0 0

* Make VBN with the bias diode
* The bias currents ramp with the supplies. No shunt stands beside them,
* since the run needs no operating point and a shunt would add 3 to 6 %.
ibias_n vdd vbn pwl(0 0 1u 0.3u)
xdiode_n vbn vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Make VBP with the column load diode
ibias_p vbp 0 pwl(0 0 1u 0.15u)
xdiode_p vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Drive the ramp bus
* The bus holds 0.45 V, falls to 0.15 V from 20 us to 40 us and holds there.
* 1 kOhm stands for the ramp buffer's output.
vbus bus_source 0 pwl(0 0 1u 0.45 20u 0.45 40u 0.15)
rbus bus_source bus 1k
cw_bus bus vss 25f
* Load the sense bus and the park line with their wires
* Both run 160 um along the 16 ramp selects, as the ramp bus does.
cw_sense sense vss 20f
cw_park park vss 25f

* Select the ramp line, then deselect it at 50 us
vsel sel_source 0 pwl(0 0 1u {vdd} 50u {vdd} 50.001u 0)
rsel sel_source sel 1k
* Hold the idle selects low
vsel_idle sel_idle_source 0 0

* Park level
xpark vdd_park vss vbn vbp park park_level

* Switched line
xselect vdd vss sel bus sense park line ramp_select
xline line vss line_load

* Idle lines
rsel1 sel_idle_source sel1 1k
xselect1 vdd vss sel1 bus sense park line1 ramp_select
xline1 line1 vss line_load
rsel2 sel_idle_source sel2 1k
xselect2 vdd vss sel2 bus sense park line2 ramp_select
xline2 line2 vss line_load
rsel3 sel_idle_source sel3 1k
xselect3 vdd vss sel3 bus sense park line3 ramp_select
xline3 line3 vss line_load
rsel4 sel_idle_source sel4 1k
xselect4 vdd vss sel4 bus sense park line4 ramp_select
xline4 line4 vss line_load
rsel5 sel_idle_source sel5 1k
xselect5 vdd vss sel5 bus sense park line5 ramp_select
xline5 line5 vss line_load
rsel6 sel_idle_source sel6 1k
xselect6 vdd vss sel6 bus sense park line6 ramp_select
xline6 line6 vss line_load
rsel7 sel_idle_source sel7 1k
xselect7 vdd vss sel7 bus sense park line7 ramp_select
xline7 line7 vss line_load
rsel8 sel_idle_source sel8 1k
xselect8 vdd vss sel8 bus sense park line8 ramp_select
xline8 line8 vss line_load
rsel9 sel_idle_source sel9 1k
xselect9 vdd vss sel9 bus sense park line9 ramp_select
xline9 line9 vss line_load
rsel10 sel_idle_source sel10 1k
xselect10 vdd vss sel10 bus sense park line10 ramp_select
xline10 line10 vss line_load
rsel11 sel_idle_source sel11 1k
xselect11 vdd vss sel11 bus sense park line11 ramp_select
xline11 line11 vss line_load
rsel12 sel_idle_source sel12 1k
xselect12 vdd vss sel12 bus sense park line12 ramp_select
xline12 line12 vss line_load
rsel13 sel_idle_source sel13 1k
xselect13 vdd vss sel13 bus sense park line13 ramp_select
xline13 line13 vss line_load
rsel14 sel_idle_source sel14 1k
xselect14 vdd vss sel14 bus sense park line14 ramp_select
xline14 line14 vss line_load
rsel15 sel_idle_source sel15 1k
xselect15 vdd vss sel15 bus sense park line15 ramp_select
xline15 line15 vss line_load

.control
save v(park) v(line) v(line15) v(sel) i(vpark)
* Start from zero
* A failed operating point would silently become a transient one, so the
* run starts from zero with the supplies ramping.
tran 1n 70u 0 20n uic

* Preset every result to a marker, as a failed meas keeps the old value
let failed = 1e30
let park_before = failed
let park_final = failed
let park_min = failed
let park_supply = failed
let settle_time = failed

* Measure the level and the static current before the switch
meas tran park_before avg v(park) from=45u to=50u
meas tran park_supply avg i(vpark) from=40u to=50u
* Measure the dip and the final level after it
meas tran park_min min v(park) from=50u to=70u
meas tran park_final avg v(park) from=68u to=70u

* Measure settling of the switched line to 5 mV
if park_final < 1e29
  let error = abs(v(line) - park_final)
  meas tran settle_time when error=5m fall=last from=50u to=70u
end

* Print figures, or a plain failure line
if park_before > 1e29 or park_supply > 1e29
  echo "error: park level was not measured"
else
  let park_v = park_before
  let park_current_ua = -park_supply*1e6
  print park_v park_current_ua
end
if park_min > 1e29 or park_final > 1e29
  echo "error: park dip was not measured"
else
  let line_dip_mv = (park_before - park_min)*1e3
  print line_dip_mv
end
if settle_time > 1e29
  echo "error: settling was not measured"
else
  let settle_us = (settle_time - 50u)*1e6
  print settle_us
end
.endc
.end
