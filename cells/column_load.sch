v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column load} 40 -420 0 0 0.5 0.5 {}
T {Long channel sets a high output resistance, so VSIG swings with gm*r_out.
W/L = 0.5u/8u gives 0.15 uA at the VBP of the bias reference, which has the same size.} 40 -360 0 0 0.25 0.25 {}
C {iopin.sym} 60 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -240 0 0 {name=p2 lab=VSIG}
C {ipin.sym} 60 -200 0 0 {name=p3 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M1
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
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=VSIG}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=VDD}
