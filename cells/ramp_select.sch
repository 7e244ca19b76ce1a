v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp row select} 40 -520 0 0 0.5 0.5 {}
T {SEL high connects the row line to the ramp bus (force) and to the buffer's feedback input (sense).
SEL low releases the line and holds it at VDD, so every M_AMP of an idle row stays off.} 40 -460 0 0 0.25 0.25 {}
C {iopin.sym} 60 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -320 0 0 {name=p3 lab=SEL}
C {iopin.sym} 60 -290 0 0 {name=p4 lab=BUS}
C {iopin.sym} 60 -260 0 0 {name=p5 lab=SENSE}
C {iopin.sym} 60 -230 0 0 {name=p6 lab=LINE}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M1
l=0.13u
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
T {Force switch. About 1 kOhm at ss with the line at 0.45 V,
a pole near 40 MHz on 4.5 pF, and its drop is inside the loop.} 360 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -330 0 1 {name=l1 lab=BUS}
C {lab_pin.sym} 280 -300 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 320 -270 0 1 {name=l3 lab=LINE}
C {lab_pin.sym} 320 -300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=M2
l=0.13u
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
T {Sense switch. It carries only the buffer's gate current,
so minimum length and a narrow width keep its leakage low.} 360 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -190 0 1 {name=l5 lab=LINE}
C {lab_pin.sym} 280 -160 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 320 -130 0 1 {name=l7 lab=SENSE}
C {lab_pin.sym} 320 -160 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -20 0 0 {name=M3
l=0.13u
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
T {Hold switch. Pulls an idle line to VDD within a few
clock periods after deselect.} 360 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -50 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -20 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 320 10 0 1 {name=l11 lab=LINE}
C {lab_pin.sym} 320 -20 0 1 {name=l12 lab=VDD}
