v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp row select} 40 -520 0 0 0.5 0.5 {}
T {SEL high connects the row line to the ramp bus (force) and to the buffer's feedback input (sense).
SEL low releases the line and parks it at PARK, 0.45 to 0.6 V. A line held at VDD put up to 0.7 V across
M_AMP's gate overlap, and tunnelling then charged the floating photodiodes of an idle row.} 40 -460 0 0 0.25 0.25 {}
C {iopin.sym} 60 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -320 0 0 {name=p3 lab=SEL}
C {iopin.sym} 60 -290 0 0 {name=p4 lab=BUS}
C {iopin.sym} 60 -260 0 0 {name=p5 lab=SENSE}
C {iopin.sym} 60 -230 0 0 {name=p6 lab=PARK}
C {iopin.sym} 60 -200 0 0 {name=p7 lab=LINE}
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
T {Sense switch. It carries the 0.6 uA of the VREF replica, so 4u keeps
its drop near 1 mV at ss, where 1u put the line 4.4 mV below the ramp.} 360 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -190 0 1 {name=l5 lab=LINE}
C {lab_pin.sym} 280 -160 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 320 -130 0 1 {name=l7 lab=SENSE}
C {lab_pin.sym} 320 -160 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=M3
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
T {Park switch. Its gate at VDD leaves 0.48 V of drive at ss 1.08 V
with the line at 0.6 V, well above what a 0.2 pF line needs to settle
in nanoseconds. Off, its gate sits below both ends, so it leaks nothing.} 360 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -50 0 1 {name=l9 lab=PARK}
C {lab_pin.sym} 280 -20 0 0 {name=l10 lab=SEL_B}
C {lab_pin.sym} 320 10 0 1 {name=l11 lab=LINE}
C {lab_pin.sym} 320 -20 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=M4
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
T {Select inverter. It drives one 1 fF gate once a row, so 0.5u
long devices cut the leakage of the 16 inverters at no cost in speed.} 360 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 90 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 120 0 0 {name=l14 lab=SEL}
C {lab_pin.sym} 320 150 0 1 {name=l15 lab=SEL_B}
C {lab_pin.sym} 320 120 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=M5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 320 210 0 1 {name=l17 lab=SEL_B}
C {lab_pin.sym} 280 240 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 320 270 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 240 0 1 {name=l20 lab=VSS}
