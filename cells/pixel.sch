v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pixel} 40 -760 0 0 0.5 0.5 {}
T {Three-transistor pixel with a gate-common comparator. M_AMP compares the photodiode with the row ramp on its source.
During reset M_RST closes M_AMP into a diode at the column load current, so its threshold cancels in CDS.} 40 -700 0 0 0.25 0.25 {}
C {iopin.sym} 60 -600 0 0 {name=p1 lab=PD}
C {iopin.sym} 60 -570 0 0 {name=p2 lab=VSIG}
C {iopin.sym} 60 -540 0 0 {name=p3 lab=RAMP}
C {ipin.sym} 60 -510 0 0 {name=p4 lab=RS}
C {ipin.sym} 60 -480 0 0 {name=p5 lab=RR}
C {iopin.sym} 60 -450 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=M_AMP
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
C {lab_pin.sym} 320 -430 0 1 {name=l1 lab=D}
C {lab_pin.sym} 280 -400 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 320 -370 0 1 {name=l3 lab=RAMP}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=VSS}
T {L = 1u and W/L = 2 keep V_GS at 0.15 uA low, so V_PD after reset
stays below 0.80 V at ss 1.08 V 0 C.} 370 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=M_SEL
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 320 -280 0 1 {name=l5 lab=VSIG}
C {lab_pin.sym} 280 -250 0 0 {name=l6 lab=RS}
C {lab_pin.sym} 320 -220 0 1 {name=l7 lab=D}
C {lab_pin.sym} 320 -250 0 1 {name=l8 lab=VSS}
T {W = 1u passes all of I_LOAD during reset with its source near 0.75 V
and rs at VDD + 0.6 V (thick oxide for the boosted gate).} 370 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M_RST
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
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=D}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=RR}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=PD}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VSS}
T {Minimum width keeps charge injection and photodiode leakage small.
It only carries the photodiode's charging current.} 370 -120 0 0 0.2 0.2 {}
