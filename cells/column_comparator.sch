v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column comparator} 40 -760 0 0 0.5 0.5 {}
T {NMOS pair against VREF, mirror load and a PMOS gain stage. OUT rises when VSIG falls below VREF,
that is when the pixel's M_AMP starts to take the load current.} 40 -700 0 0 0.25 0.25 {}
C {iopin.sym} 60 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -540 0 0 {name=p3 lab=VSIG}
C {ipin.sym} 60 -510 0 0 {name=p4 lab=VREF}
C {ipin.sym} 60 -480 0 0 {name=p5 lab=VBN}
C {opin.sym} 60 -450 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
}
C {lab_pin.sym} 320 -430 0 1 {name=l1 lab=MIRROR}
C {lab_pin.sym} 280 -400 0 0 {name=l2 lab=VSIG}
C {lab_pin.sym} 320 -370 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=VSS}
T {Input pair. NMOS because VREF sits near 0.65 V.
L = 1u halves the offset, which cancels in CDS anyway.} 370 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
}
C {lab_pin.sym} 620 -430 0 1 {name=l5 lab=STAGE}
C {lab_pin.sym} 580 -400 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 620 -370 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 620 -400 0 1 {name=l8 lab=VSS}
T {Input pair, matched to M1.} 670 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=M3
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 320 -520 0 1 {name=l9 lab=MIRROR}
C {lab_pin.sym} 280 -550 0 0 {name=l10 lab=MIRROR}
C {lab_pin.sym} 320 -580 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -550 0 1 {name=l12 lab=VDD}
T {Mirror load, long for gain.} 370 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -550 0 0 {name=M4
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 620 -520 0 1 {name=l13 lab=STAGE}
C {lab_pin.sym} 580 -550 0 0 {name=l14 lab=MIRROR}
C {lab_pin.sym} 620 -580 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -550 0 1 {name=l16 lab=VDD}
T {Mirror load, matched to M3.} 670 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -250 0 0 {name=M5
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
C {lab_pin.sym} 470 -280 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 430 -250 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 470 -220 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 470 -250 0 1 {name=l20 lab=VSS}
T {Tail, one VBN unit: 0.3 uA.} 520 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -550 0 0 {name=M6
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 870 -520 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 830 -550 0 0 {name=l22 lab=STAGE}
C {lab_pin.sym} 870 -580 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 870 -550 0 1 {name=l24 lab=VDD}
T {Second stage. STAGE only falls to the tail node (about 0.4 V),
where an inverter would draw micro-amps, so a PMOS against a small sink is used.} 920 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -400 0 0 {name=M7
l=8u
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
C {lab_pin.sym} 870 -430 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 830 -400 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 870 -370 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 870 -400 0 1 {name=l28 lab=VSS}
T {Output sink, a quarter unit (about 75 nA): the only static current
after the crossing, and still fast enough to reset OUT within a period.} 920 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -550 0 0 {name=M8
l=0.5u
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
C {lab_pin.sym} 1270 -580 0 1 {name=l29 lab=VSIG}
C {lab_pin.sym} 1230 -550 0 0 {name=l30 lab=VREF}
C {lab_pin.sym} 1270 -520 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1270 -550 0 1 {name=l32 lab=VDD}
T {VSIG clamp, 0.5u/0.5u: holds VSIG about 0.4 V above VREF while M_AMP is off.
M_AMP's thin gate oxide leaks from its drain into the floating photodiode,
6 to 7 times less at 0.9 V than at VDD (ff 70 C). It is off in the pixel reset, where VSIG sits about 45 mV above VREF,
and at the trip. It takes I_LOAD to VSS until M_AMP turns on, about 0.19 uW a column.} 1320 -570 0 0 0.2 0.2 {}
