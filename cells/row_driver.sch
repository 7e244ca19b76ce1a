v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row driver} 3300 -420 0 0 0.5 0.5 {}
T {Bootstrapped hv row line driver. IN high: MP_CHARGE precharges OUT to VDD. WELLB falls about 100 ns
after IN rises at tt. It hands the well to the line, ends the precharge and lifts the bottom plate of CB, in that
order by the trip points of their gates, so OUT goes to about 1.8 VDD and holds for a row. IN low: WELLB
rises at once, the bottom plate drops, and the stacked pull-down takes OUT to 0 V. MP_WELL_VDD and
MP_WELL_LINE form the well switch. They hold the well NW at VDD while OUT is low and at OUT while it
is boosted. All devices are hv, as lv devices leak about 1 nA per um at ff 70 C.} 3300 -360 0 0 0.25 0.25 {}
C {iopin.sym} 3100 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 3100 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} 3100 -120 0 0 {name=p3 lab=IN}
C {opin.sym} 3100 -80 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 260 0 0 {name=MN_IN
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 3320 230 0 1 {name=l1 lab=INB}
C {lab_pin.sym} 3280 260 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 3320 290 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 3320 260 0 1 {name=l4 lab=VSS}
T {Minimum hv size. All devices are hv,
as lv leaks about 1 nA/um at ff 70 C.} 3260 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MP_IN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 3320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 3320 30 0 1 {name=l7 lab=INB}
C {lab_pin.sym} 3320 0 0 1 {name=l8 lab=VDD}
T {About 3x the NMOS width,
as the hv PMOS is that much weaker.} 3260 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 260 0 0 {name=MN_WAIT
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 3620 230 0 1 {name=l9 lab=WELLB}
C {lab_pin.sym} 3580 260 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 3620 290 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 3620 260 0 1 {name=l12 lab=VSS}
T {Long channel discharges CD slowly.
Sets the precharge time, about
100 ns at tt and 180 ns at ss.} 3560 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MP_WAIT
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 3620 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 3620 30 0 1 {name=l15 lab=WELLB}
C {lab_pin.sym} 3620 0 0 1 {name=l16 lab=VDD}
T {Resets the delay quickly
when IN falls.} 3560 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 0 0 0 {name=MP_GATE
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 3920 -30 0 1 {name=l17 lab=NW}
C {lab_pin.sym} 3880 0 0 0 {name=l18 lab=WELLB}
C {lab_pin.sym} 3920 30 0 1 {name=l19 lab=GATE}
C {lab_pin.sym} 3920 0 0 1 {name=l20 lab=NW}
T {Ties the precharge gate to the well
from the end of precharge, so it
follows the boosted line.} 3860 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MP_GATE_IDLE
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 4220 -30 0 1 {name=l21 lab=NW}
C {lab_pin.sym} 4180 0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 4220 30 0 1 {name=l23 lab=GATE}
C {lab_pin.sym} 4220 0 0 1 {name=l24 lab=NW}
T {Holds the precharge gate at the well
while IN is low, so MP_CHARGE
is off while the line is low.} 4160 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 260 0 0 {name=MN_GATE
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 3920 230 0 1 {name=l25 lab=GATE}
C {lab_pin.sym} 3880 260 0 0 {name=l26 lab=WELLB}
C {lab_pin.sym} 3920 290 0 1 {name=l27 lab=INB}
C {lab_pin.sym} 3920 260 0 1 {name=l28 lab=VSS}
T {Pulls the precharge gate to INB, so it is low
only while IN is high and WELLB is high.
Long channel: the precharge ends before the plate rises.} 3860 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 0 0 0 {name=MP_BOT
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
}
C {lab_pin.sym} 4520 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 4480 0 0 0 {name=l30 lab=WELLB}
C {lab_pin.sym} 4520 30 0 1 {name=l31 lab=BOT}
C {lab_pin.sym} 4520 0 0 1 {name=l32 lab=VDD}
T {Lifts the bottom plate.
A slow rise lets the well follow.} 4460 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 260 0 0 {name=MN_BOT
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
}
C {lab_pin.sym} 4520 230 0 1 {name=l33 lab=BOT}
C {lab_pin.sym} 4480 260 0 0 {name=l34 lab=WELLB}
C {lab_pin.sym} 4520 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 4520 260 0 1 {name=l36 lab=VSS}
T {Wide: low trip point, so the plate rises last,
and drops the plate quickly when IN falls.} 4460 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 0 0 0 {name=MP_CHARGE
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p
ad=3.4p
ps=20.68u
pd=20.68u
}
C {lab_pin.sym} 4820 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 4780 0 0 0 {name=l38 lab=GATE}
C {lab_pin.sym} 4820 30 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 4820 0 0 1 {name=l40 lab=NW}
T {Charges line and CB to VDD within the
precharge time at ss. Wider would leak
more from the boosted line.} 4760 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 0 0 0 {name=MP_WELL_VDD
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 5720 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 5680 0 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} 5720 30 0 1 {name=l43 lab=NW}
C {lab_pin.sym} 5720 0 0 1 {name=l44 lab=NW}
T {Well switch: ties the well to VDD
while the line is low.} 5660 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 0 0 0 {name=MP_WELL_LINE
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
}
C {lab_pin.sym} 6020 -30 0 1 {name=l137 lab=OUT}
C {lab_pin.sym} 5980 0 0 0 {name=l138 lab=WELLB}
C {lab_pin.sym} 6020 30 0 1 {name=l139 lab=NW}
C {lab_pin.sym} 6020 0 0 1 {name=l140 lab=NW}
T {Well switch: ties the well to the line at the
end of precharge, so the well has no threshold
gap as the line rises. Wide, so the
well keeps up as the plate rises.} 5960 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 260 0 0 {name=MN_PULL_HIGH
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 5120 230 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 5080 260 0 0 {name=l50 lab=INB}
C {lab_pin.sym} 5120 290 0 1 {name=l51 lab=PULL_MID}
C {lab_pin.sym} 5120 260 0 1 {name=l52 lab=VSS}
T {Stacked, narrow and long: low
leakage from the boosted line.} 5060 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 260 0 0 {name=MN_PULL_LOW
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 5420 230 0 1 {name=l53 lab=PULL_MID}
C {lab_pin.sym} 5380 260 0 0 {name=l54 lab=INB}
C {lab_pin.sym} 5420 290 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 5420 260 0 1 {name=l56 lab=VSS}
T {Stacked: takes the line to 0.1 V
in 0.9 us at ss 1.08 V.} 5360 320 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3600 520 0 0 {name=CD
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3600 490 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 3600 550 0 1 {name=l58 lab=WELLB}
T {Delay capacitor, about 55 fF. Tied to VDD,
so WELLB rises with the supply at power-up
and the well stays with VDD.} 3560 580 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4800 520 0 0 {name=CB
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4800 490 0 1 {name=l59 lab=OUT}
C {lab_pin.sym} 4800 550 0 1 {name=l60 lab=BOT}
T {Boost capacitor, 1.84 pF. The line with inverted
channels is 0.46 pF, the boosted gate and junctions
add about 0.05 pF, so CB is over 3x even at -10%.
Top plate on OUT keeps the plate parasitic on BOT.} 4760 580 0 0 0.18 0.18 {}
T {Input} 3260 -120 0 0 0.35 0.35 {}
B 4 3250 -90 3520 490 {}
T {Precharge delay} 3560 -120 0 0 0.35 0.35 {}
B 4 3550 -90 3820 490 {}
T {Gate shifter} 3860 -120 0 0 0.35 0.35 {}
B 4 3850 -90 4420 490 {}
T {Plate driver} 4460 -120 0 0 0.35 0.35 {}
B 4 4450 -90 4720 490 {}
T {Precharge switch} 4760 -120 0 0 0.35 0.35 {}
B 4 4750 -90 5020 490 {}
T {Line pull-down} 5060 -120 0 0 0.35 0.35 {}
B 4 5050 -90 5620 490 {}
T {WELL SWITCH} 5660 -120 0 0 0.35 0.35 {}
B 4 5650 -90 6220 490 {}
