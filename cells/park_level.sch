v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Park level} 40 -1160 0 0 0.5 0.5 {}
T {Makes the 0.45 to 0.6 V level that holds every idle row line, from the VBP and VBN bias units only.
A long NMOS diode at a fixed current runs well above threshold. The follower takes its own V_GS off that
level, so the two thresholds cancel and PARK is the difference of the two overdrives.
That difference rises about 1.5 mV/K, and slow devices put it about 55 mV above fast ones. The sign-off
corners pair slow with cold and fast with hot, so there the two terms partly cancel. Slow and hot, or fast
and cold, can leave the window by up to 15 mV.
The follower sources current into a line that is parked from below, and the sink pulls PARK back down.
The 15 idle lines on PARK, about 3 pF, are its decoupling, so the cell has no capacitor of its own.} 40 -1100 0 0 0.25 0.25 {}
C {iopin.sym} 60 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -870 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -840 0 0 {name=p3 lab=VBN}
C {ipin.sym} 60 -810 0 0 {name=p4 lab=VBP}
C {iopin.sym} 60 -780 0 0 {name=p5 lab=PARK}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -880 0 0 {name=M_SOURCE_TOP
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 320 -910 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -880 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 320 -850 0 1 {name=l3 lab=SOURCE_MID}
C {lab_pin.sym} 320 -880 0 1 {name=l4 lab=VDD}
T {Two column-load units in series make half the unit
current, about 75 nA, for the reference diode.} 370 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -760 0 0 {name=M_SOURCE
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 320 -790 0 1 {name=l5 lab=SOURCE_MID}
C {lab_pin.sym} 280 -760 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 320 -730 0 1 {name=l7 lab=REF}
C {lab_pin.sym} 320 -760 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -620 0 0 {name=M_REF1
l=19u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 320 -650 0 1 {name=l9 lab=REF}
C {lab_pin.sym} 280 -620 0 0 {name=l10 lab=REF}
C {lab_pin.sym} 320 -590 0 1 {name=l11 lab=REF_1}
C {lab_pin.sym} 320 -620 0 1 {name=l12 lab=VSS}
T {Reference diode, five 0.15u/19u in series as one 0.15u/95u.
At 75 nA it runs about 0.3 V above threshold, near its zero
temperature point, so REF sits near 0.72 V. Its length sets PARK.
Five pieces keep each device short enough to draw straight.} 370 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -490 0 0 {name=M_REF2
l=19u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 320 -520 0 1 {name=l13 lab=REF_1}
C {lab_pin.sym} 280 -490 0 0 {name=l14 lab=REF}
C {lab_pin.sym} 320 -460 0 1 {name=l15 lab=REF_2}
C {lab_pin.sym} 320 -490 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -360 0 0 {name=M_REF3
l=19u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 320 -390 0 1 {name=l17 lab=REF_2}
C {lab_pin.sym} 280 -360 0 0 {name=l18 lab=REF}
C {lab_pin.sym} 320 -330 0 1 {name=l19 lab=REF_3}
C {lab_pin.sym} 320 -360 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -230 0 0 {name=M_REF4
l=19u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 320 -260 0 1 {name=l21 lab=REF_3}
C {lab_pin.sym} 280 -230 0 0 {name=l22 lab=REF}
C {lab_pin.sym} 320 -200 0 1 {name=l23 lab=REF_4}
C {lab_pin.sym} 320 -230 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M_REF5
l=19u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 320 -130 0 1 {name=l25 lab=REF_4}
C {lab_pin.sym} 280 -100 0 0 {name=l26 lab=REF}
C {lab_pin.sym} 320 -70 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -880 0 0 {name=M_FOLLOW
l=1u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
}
C {lab_pin.sym} 920 -910 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 880 -880 0 0 {name=l30 lab=REF}
C {lab_pin.sym} 920 -850 0 1 {name=l31 lab=PARK}
C {lab_pin.sym} 920 -880 0 1 {name=l32 lab=VSS}
T {Follower, four 4u/1u in weak inversion at 0.1 uA. PARK is REF less its V_GS,
so the threshold drops out. Four copies put PARK about 50 mV nearer the dark
photodiode level, which slows the gate leakage of an idle pixel.} 970 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -740 0 0 {name=M_SINK1
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 920 -770 0 1 {name=l33 lab=PARK}
C {lab_pin.sym} 880 -740 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 920 -710 0 1 {name=l35 lab=SINK_1}
C {lab_pin.sym} 920 -740 0 1 {name=l36 lab=VSS}
T {Follower bias, three VBN units in series, about 0.1 uA.
It sets the follower's gm for the settling tail and the
static current, 0.17 uA in all.} 970 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -610 0 0 {name=M_SINK2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 920 -640 0 1 {name=l37 lab=SINK_1}
C {lab_pin.sym} 880 -610 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 920 -580 0 1 {name=l39 lab=SINK_2}
C {lab_pin.sym} 920 -610 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -480 0 0 {name=M_SINK3
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 920 -510 0 1 {name=l41 lab=SINK_2}
C {lab_pin.sym} 880 -480 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 920 -450 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 -480 0 1 {name=l44 lab=VSS}
