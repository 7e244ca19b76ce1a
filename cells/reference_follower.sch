v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference follower} 40 -760 0 0 0.5 0.5 {}
T {A two-stage follower copies the replica's level onto VREF, which the 128 comparators share. The replica alone holds VREF
with about 18 uS, and a row's 128 input pairs and clamps pull it by several mV while they swing and decide together.
An NMOS pair sized like the comparator's sees the same headroom at the bottom of the ramp, and a PMOS shunt with an NMOS
sink drives the output. Its inverting input is the port FB, which the level above ties to OUT, so a bench can open the loop.
The bias is the quiet VBN_BUFFER unit (0.3 uA), kept apart from the comparators' VBN.} 40 -700 0 0 0.25 0.25 {}
C {iopin.sym} 60 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -540 0 0 {name=p3 lab=IN}
C {opin.sym} 60 -510 0 0 {name=p4 lab=OUT}
C {ipin.sym} 60 -480 0 0 {name=p5 lab=FB}
C {ipin.sym} 60 -450 0 0 {name=p6 lab=VBN}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M_TAIL
l=2u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 320 -130 0 1 {name=l500 lab=TAIL}
C {lab_pin.sym} 280 -100 0 0 {name=l501 lab=VBN}
C {lab_pin.sym} 320 -70 0 1 {name=l502 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l503 lab=VSS}
T {Tail, two VBN_BUFFER units: 0.6 uA.} 370 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=M_IN
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
}
C {lab_pin.sym} 320 -280 0 1 {name=l504 lab=FIRST}
C {lab_pin.sym} 280 -250 0 0 {name=l505 lab=IN}
C {lab_pin.sym} 320 -220 0 1 {name=l506 lab=TAIL}
C {lab_pin.sym} 320 -250 0 1 {name=l507 lab=VSS}
T {Input from the replica. 4u/1u at 0.3 uA, the current density
of the comparator pair, so both reach the same ramp bottom.} 370 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=M_FEEDBACK
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
}
C {lab_pin.sym} 720 -280 0 1 {name=l508 lab=MIRROR}
C {lab_pin.sym} 680 -250 0 0 {name=l509 lab=FB}
C {lab_pin.sym} 720 -220 0 1 {name=l510 lab=TAIL}
C {lab_pin.sym} 720 -250 0 1 {name=l511 lab=VSS}
T {Feedback input, matched to M_IN.} 770 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=M_MIRROR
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
C {lab_pin.sym} 720 -480 0 1 {name=l512 lab=VDD}
C {lab_pin.sym} 680 -450 0 0 {name=l513 lab=MIRROR}
C {lab_pin.sym} 720 -420 0 1 {name=l514 lab=MIRROR}
C {lab_pin.sym} 720 -450 0 1 {name=l515 lab=VDD}
T {Mirror diode.} 770 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=M_MIRROR_OUT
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
C {lab_pin.sym} 320 -480 0 1 {name=l516 lab=VDD}
C {lab_pin.sym} 280 -450 0 0 {name=l517 lab=MIRROR}
C {lab_pin.sym} 320 -420 0 1 {name=l518 lab=FIRST}
C {lab_pin.sym} 320 -450 0 1 {name=l519 lab=VDD}
T {Mirror output, matched to M_MIRROR.} 370 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -450 0 0 {name=M_SOURCE
l=2u
w=1u
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 1120 -480 0 1 {name=l520 lab=VDD}
C {lab_pin.sym} 1080 -450 0 0 {name=l521 lab=FIRST}
C {lab_pin.sym} 1120 -420 0 1 {name=l522 lab=OUT}
C {lab_pin.sym} 1120 -450 0 1 {name=l523 lab=VDD}
T {Output shunt, twenty mirror units at 6 uA. FIRST sits at the
mirror's level, so the pair is balanced. At 3 uA the output pole
left 53 deg of margin with the row's pairs conducting.} 1170 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=M_SINK
l=2u
w=1u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 1120 -130 0 1 {name=l524 lab=OUT}
C {lab_pin.sym} 1080 -100 0 0 {name=l525 lab=VBN}
C {lab_pin.sym} 1120 -70 0 1 {name=l526 lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=l527 lab=VSS}
T {Output sink, twenty VBN_BUFFER units: 6 uA.} 1170 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -250 0 0 {name=C_MILLER
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 -280 0 1 {name=l528 lab=FIRST}
C {lab_pin.sym} 1100 -220 0 1 {name=l529 lab=OUT}
T {Miller capacitor, 28u x 28u = 1.2 pF: the loop crosses near
1 MHz with 64 deg or more (reference_loop), so it follows the
slow pull of a row's comparators within about 1 kOhm.} 1170 -270 0 0 0.2 0.2 {}
