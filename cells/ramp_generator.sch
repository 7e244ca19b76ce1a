v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp generator} 0 -900 0 0 0.6 0.6 {}
T {A trimmed current discharges C_R = 20 pF. The slope DAC (56 fixed + 1, 2, 4, 8, 16 trim units of the bias current / 19)
feeds the 16:1 mirror MD/MO, so the ramp current is I_DAC/16 = 58.6 nA near code 12 and 2.93 mV/us on 20 pF.
Amplifier MA1 to MA4 drives ngate so that dac_out, the drain of MD, follows RAMP, the drain of MO. Both mirror sides then see the same
drain voltage: MD and MO change their current by about 8% from 0.15 to 0.45 V of drain, which would bend the ramp.
RESET closes MRST (RAMP to VRAMP). RESET or HOLD opens MRUN in the source of MO, which stops the discharge and holds RAMP.} 0 -830 0 0 0.3 0.3 {}
C {iopin.sym} 0 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -520 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -480 0 0 {name=p3 lab=IBIAS_R}
C {ipin.sym} 0 -440 0 0 {name=p4 lab=VRAMP}
C {ipin.sym} 0 -400 0 0 {name=p5 lab=TRIM4}
C {ipin.sym} 0 -360 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} 0 -320 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} 0 -280 0 0 {name=p8 lab=TRIM1}
C {ipin.sym} 0 -240 0 0 {name=p9 lab=TRIM0}
C {ipin.sym} 0 -200 0 0 {name=p10 lab=RESET}
C {ipin.sym} 0 -160 0 0 {name=p11 lab=HOLD}
C {opin.sym} 0 -120 0 0 {name=p12 lab=RAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MR0
l=1u
w=0.5u
ng=1
m=19
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 420 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 380 -600 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 420 -570 0 1 {name=l3 lab=ref_switch}
C {lab_pin.sym} 420 -600 0 1 {name=l4 lab=VDD}
T {Always-on copy of the trim switch,
so the reference sees the same drop as every unit.} 600 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=MR1
l=10u
w=0.5u
ng=1
m=19
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 420 -480 0 1 {name=l5 lab=ref_switch}
C {lab_pin.sym} 380 -450 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 420 -420 0 1 {name=l7 lab=ref_cascode}
C {lab_pin.sym} 420 -450 0 1 {name=l8 lab=VDD}
T {19 units: 0.25 uA / 19 = 13.2 nA per unit.
Long L keeps the units matched at low current.} 600 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MR2
l=2u
w=0.5u
ng=1
m=19
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=ref_cascode}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=IBIAS_R}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=pgate}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDD}
T {Cascode of the reference, same 0.5u/2u as the unit cascodes.} 600 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 400 -150 0 0 {name=RB
w=0.5e-6
l=270e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -180 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 400 -120 0 1 {name=l14 lab=IBIAS_R}
T {rhigh 0.5u x 270u, about 800 kOhm: 0.25 uA drops 0.2 V, so the cascode gates
sit 0.2 V below pgate and each unit source keeps about 0.2 V of drain voltage.} 600 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MF0
l=1u
w=0.5u
ng=1
m=56
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 1320 -630 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1280 -600 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1320 -570 0 1 {name=l17 lab=switch_fixed}
C {lab_pin.sym} 1320 -600 0 1 {name=l18 lab=VDD}
T {56 fixed units: the untrimmed part of the DAC.
Gate at VSS keeps the switch on.
Switch 0.5u/1u at the supply end: when open, the unit
source floats and only the switch leakage can flow.} 1500 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -450 0 0 {name=MF1
l=10u
w=0.5u
ng=1
m=56
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 1320 -480 0 1 {name=l19 lab=switch_fixed}
C {lab_pin.sym} 1280 -450 0 0 {name=l20 lab=pgate}
C {lab_pin.sym} 1320 -420 0 1 {name=l21 lab=cascode_fixed}
C {lab_pin.sym} 1320 -450 0 1 {name=l22 lab=VDD}
T {Unit source 0.5u/10u, as MR1.} 1500 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MF2
l=2u
w=0.5u
ng=1
m=56
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 1320 -330 0 1 {name=l23 lab=cascode_fixed}
C {lab_pin.sym} 1280 -300 0 0 {name=l24 lab=IBIAS_R}
C {lab_pin.sym} 1320 -270 0 1 {name=l25 lab=dac_out}
C {lab_pin.sym} 1320 -300 0 1 {name=l26 lab=VDD}
T {Unit cascode 0.5u/2u: holds the unit current while dac_out moves
from 0.45 to 0.15 V.} 1500 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=M40
l=1u
w=0.5u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 2120 -630 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2080 -600 0 0 {name=l28 lab=trim4_bar}
C {lab_pin.sym} 2120 -570 0 1 {name=l29 lab=switch4}
C {lab_pin.sym} 2120 -600 0 1 {name=l30 lab=VDD}
T {Trim bit 4: 16 units.
Switch 0.5u/1u at the supply end: when open, the unit
source floats and only the switch leakage can flow.} 2300 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -450 0 0 {name=M41
l=10u
w=0.5u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 2120 -480 0 1 {name=l31 lab=switch4}
C {lab_pin.sym} 2080 -450 0 0 {name=l32 lab=pgate}
C {lab_pin.sym} 2120 -420 0 1 {name=l33 lab=cascode4}
C {lab_pin.sym} 2120 -450 0 1 {name=l34 lab=VDD}
T {Unit source 0.5u/10u, as MR1.} 2300 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M42
l=2u
w=0.5u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 2120 -330 0 1 {name=l35 lab=cascode4}
C {lab_pin.sym} 2080 -300 0 0 {name=l36 lab=IBIAS_R}
C {lab_pin.sym} 2120 -270 0 1 {name=l37 lab=dac_out}
C {lab_pin.sym} 2120 -300 0 1 {name=l38 lab=VDD}
T {Unit cascode 0.5u/2u: holds the unit current while dac_out moves
from 0.45 to 0.15 V.} 2300 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -600 0 0 {name=M30
l=1u
w=0.5u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 2920 -630 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 2880 -600 0 0 {name=l40 lab=trim3_bar}
C {lab_pin.sym} 2920 -570 0 1 {name=l41 lab=switch3}
C {lab_pin.sym} 2920 -600 0 1 {name=l42 lab=VDD}
T {Trim bit 3: 8 units.
Switch 0.5u/1u at the supply end: when open, the unit
source floats and only the switch leakage can flow.} 3100 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -450 0 0 {name=M31
l=10u
w=0.5u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 2920 -480 0 1 {name=l43 lab=switch3}
C {lab_pin.sym} 2880 -450 0 0 {name=l44 lab=pgate}
C {lab_pin.sym} 2920 -420 0 1 {name=l45 lab=cascode3}
C {lab_pin.sym} 2920 -450 0 1 {name=l46 lab=VDD}
T {Unit source 0.5u/10u, as MR1.} 3100 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=M32
l=2u
w=0.5u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 2920 -330 0 1 {name=l47 lab=cascode3}
C {lab_pin.sym} 2880 -300 0 0 {name=l48 lab=IBIAS_R}
C {lab_pin.sym} 2920 -270 0 1 {name=l49 lab=dac_out}
C {lab_pin.sym} 2920 -300 0 1 {name=l50 lab=VDD}
T {Unit cascode 0.5u/2u: holds the unit current while dac_out moves
from 0.45 to 0.15 V.} 3100 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M20
l=1u
w=0.5u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 1320 -130 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l52 lab=trim2_bar}
C {lab_pin.sym} 1320 -70 0 1 {name=l53 lab=switch2}
C {lab_pin.sym} 1320 -100 0 1 {name=l54 lab=VDD}
T {Trim bit 2: 4 units.
Switch 0.5u/1u at the supply end: when open, the unit
source floats and only the switch leakage can flow.} 1500 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 50 0 0 {name=M21
l=10u
w=0.5u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 1320 20 0 1 {name=l55 lab=switch2}
C {lab_pin.sym} 1280 50 0 0 {name=l56 lab=pgate}
C {lab_pin.sym} 1320 80 0 1 {name=l57 lab=cascode2}
C {lab_pin.sym} 1320 50 0 1 {name=l58 lab=VDD}
T {Unit source 0.5u/10u, as MR1.} 1500 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M22
l=2u
w=0.5u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 1320 170 0 1 {name=l59 lab=cascode2}
C {lab_pin.sym} 1280 200 0 0 {name=l60 lab=IBIAS_R}
C {lab_pin.sym} 1320 230 0 1 {name=l61 lab=dac_out}
C {lab_pin.sym} 1320 200 0 1 {name=l62 lab=VDD}
T {Unit cascode 0.5u/2u: holds the unit current while dac_out moves
from 0.45 to 0.15 V.} 1500 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=M10
l=1u
w=0.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 2120 -130 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2080 -100 0 0 {name=l64 lab=trim1_bar}
C {lab_pin.sym} 2120 -70 0 1 {name=l65 lab=switch1}
C {lab_pin.sym} 2120 -100 0 1 {name=l66 lab=VDD}
T {Trim bit 1: 2 units.
Switch 0.5u/1u at the supply end: when open, the unit
source floats and only the switch leakage can flow.} 2300 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 50 0 0 {name=M11
l=10u
w=0.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 2120 20 0 1 {name=l67 lab=switch1}
C {lab_pin.sym} 2080 50 0 0 {name=l68 lab=pgate}
C {lab_pin.sym} 2120 80 0 1 {name=l69 lab=cascode1}
C {lab_pin.sym} 2120 50 0 1 {name=l70 lab=VDD}
T {Unit source 0.5u/10u, as MR1.} 2300 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M12
l=2u
w=0.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 2120 170 0 1 {name=l71 lab=cascode1}
C {lab_pin.sym} 2080 200 0 0 {name=l72 lab=IBIAS_R}
C {lab_pin.sym} 2120 230 0 1 {name=l73 lab=dac_out}
C {lab_pin.sym} 2120 200 0 1 {name=l74 lab=VDD}
T {Unit cascode 0.5u/2u: holds the unit current while dac_out moves
from 0.45 to 0.15 V.} 2300 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -100 0 0 {name=M00
l=1u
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
C {lab_pin.sym} 2920 -130 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2880 -100 0 0 {name=l76 lab=trim0_bar}
C {lab_pin.sym} 2920 -70 0 1 {name=l77 lab=switch0}
C {lab_pin.sym} 2920 -100 0 1 {name=l78 lab=VDD}
T {Trim bit 0: 1 unit.
Switch 0.5u/1u at the supply end: when open, the unit
source floats and only the switch leakage can flow.} 3100 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 50 0 0 {name=M01
l=10u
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
C {lab_pin.sym} 2920 20 0 1 {name=l79 lab=switch0}
C {lab_pin.sym} 2880 50 0 0 {name=l80 lab=pgate}
C {lab_pin.sym} 2920 80 0 1 {name=l81 lab=cascode0}
C {lab_pin.sym} 2920 50 0 1 {name=l82 lab=VDD}
T {Unit source 0.5u/10u, as MR1.} 3100 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 200 0 0 {name=M02
l=2u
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
C {lab_pin.sym} 2920 170 0 1 {name=l83 lab=cascode0}
C {lab_pin.sym} 2880 200 0 0 {name=l84 lab=IBIAS_R}
C {lab_pin.sym} 2920 230 0 1 {name=l85 lab=dac_out}
C {lab_pin.sym} 2920 200 0 1 {name=l86 lab=VDD}
T {Unit cascode 0.5u/2u: holds the unit current while dac_out moves
from 0.45 to 0.15 V.} 3100 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 450 0 0 {name=MI4P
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
C {lab_pin.sym} 1320 420 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1280 450 0 0 {name=l88 lab=TRIM4}
C {lab_pin.sym} 1320 480 0 1 {name=l89 lab=trim4_bar}
C {lab_pin.sym} 1320 450 0 1 {name=l90 lab=VDD}
T {Inverter: TRIM4 = 1
closes the bit switch.
Minimum L, static.} 1500 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MI4N
l=0.13u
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
C {lab_pin.sym} 1320 570 0 1 {name=l91 lab=trim4_bar}
C {lab_pin.sym} 1280 600 0 0 {name=l92 lab=TRIM4}
C {lab_pin.sym} 1320 630 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 450 0 0 {name=MI3P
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
C {lab_pin.sym} 1800 420 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1760 450 0 0 {name=l96 lab=TRIM3}
C {lab_pin.sym} 1800 480 0 1 {name=l97 lab=trim3_bar}
C {lab_pin.sym} 1800 450 0 1 {name=l98 lab=VDD}
T {Inverter: TRIM3 = 1
closes the bit switch.
Minimum L, static.} 1980 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 600 0 0 {name=MI3N
l=0.13u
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
C {lab_pin.sym} 1800 570 0 1 {name=l99 lab=trim3_bar}
C {lab_pin.sym} 1760 600 0 0 {name=l100 lab=TRIM3}
C {lab_pin.sym} 1800 630 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1800 600 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 450 0 0 {name=MI2P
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
C {lab_pin.sym} 2280 420 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2240 450 0 0 {name=l104 lab=TRIM2}
C {lab_pin.sym} 2280 480 0 1 {name=l105 lab=trim2_bar}
C {lab_pin.sym} 2280 450 0 1 {name=l106 lab=VDD}
T {Inverter: TRIM2 = 1
closes the bit switch.
Minimum L, static.} 2460 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 600 0 0 {name=MI2N
l=0.13u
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
C {lab_pin.sym} 2280 570 0 1 {name=l107 lab=trim2_bar}
C {lab_pin.sym} 2240 600 0 0 {name=l108 lab=TRIM2}
C {lab_pin.sym} 2280 630 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2280 600 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 450 0 0 {name=MI1P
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
C {lab_pin.sym} 2760 420 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2720 450 0 0 {name=l112 lab=TRIM1}
C {lab_pin.sym} 2760 480 0 1 {name=l113 lab=trim1_bar}
C {lab_pin.sym} 2760 450 0 1 {name=l114 lab=VDD}
T {Inverter: TRIM1 = 1
closes the bit switch.
Minimum L, static.} 2940 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 600 0 0 {name=MI1N
l=0.13u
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
C {lab_pin.sym} 2760 570 0 1 {name=l115 lab=trim1_bar}
C {lab_pin.sym} 2720 600 0 0 {name=l116 lab=TRIM1}
C {lab_pin.sym} 2760 630 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2760 600 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 450 0 0 {name=MI0P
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
C {lab_pin.sym} 3240 420 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 3200 450 0 0 {name=l120 lab=TRIM0}
C {lab_pin.sym} 3240 480 0 1 {name=l121 lab=trim0_bar}
C {lab_pin.sym} 3240 450 0 1 {name=l122 lab=VDD}
T {Inverter: TRIM0 = 1
closes the bit switch.
Minimum L, static.} 3420 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 600 0 0 {name=MI0N
l=0.13u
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
C {lab_pin.sym} 3240 570 0 1 {name=l123 lab=trim0_bar}
C {lab_pin.sym} 3200 600 0 0 {name=l124 lab=TRIM0}
C {lab_pin.sym} 3240 630 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 3240 600 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -600 0 0 {name=MD
l=16u
w=1u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 3920 -630 0 1 {name=l127 lab=dac_out}
C {lab_pin.sym} 3880 -600 0 0 {name=l128 lab=ngate}
C {lab_pin.sym} 3920 -570 0 1 {name=l129 lab=ref_source}
C {lab_pin.sym} 3920 -600 0 1 {name=l130 lab=VSS}
T {Mirror reference, 16 x 1u/16u. The long channel lowers gm/Id to 1.9 %/mV from 3.0 at 4u/4u,
so an offset between MD and MO drifts less from 27 to 70 C. W/L = 1/16 still saturates
at 0.15 V at ff 70 C. The area stays at 256 um2: at 4 times the area MO's start charge
and the slower ngate left the ramp 0.45 LSB late 3 us into a window.} 4100 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -450 0 0 {name=MDS
l=0.45u
w=2u
ng=1
m=16
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
}
C {lab_pin.sym} 3920 -480 0 1 {name=l131 lab=ref_source}
C {lab_pin.sym} 3880 -450 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} 3920 -420 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 3920 -450 0 1 {name=l134 lab=VSS}
T {Always-on copy of MRUN, 16 units, so both mirror
sides see the same source drop.} 4100 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -250 0 0 {name=MO
l=16u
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
C {lab_pin.sym} 3920 -280 0 1 {name=l135 lab=RAMP}
C {lab_pin.sym} 3880 -250 0 0 {name=l136 lab=ngate}
C {lab_pin.sym} 3920 -220 0 1 {name=l137 lab=out_source}
C {lab_pin.sym} 3920 -250 0 1 {name=l138 lab=VSS}
T {Mirror output 1u/16u, drain on RAMP: 1/16 of the DAC
current discharges C_R. 16 um2 gives 1 mV offset sigma,
about 0.2% of slope between 27 and 70 C (0.4% at 4u/4u).} 4100 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -100 0 0 {name=MRUN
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
C {lab_pin.sym} 3920 -130 0 1 {name=l139 lab=out_source}
C {lab_pin.sym} 3880 -100 0 0 {name=l140 lab=run}
C {lab_pin.sym} 3920 -70 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 3920 -100 0 1 {name=l142 lab=VSS}
T {Run switch in the source of MO. Thick oxide: no gate tunnelling
and no leakage that would droop the held ramp at ff 70 C.} 4100 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -600 0 0 {name=MT
l=10u
w=0.5u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 4920 -630 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 4880 -600 0 0 {name=l144 lab=pgate}
C {lab_pin.sym} 4920 -570 0 1 {name=l145 lab=tail}
C {lab_pin.sym} 4920 -600 0 1 {name=l146 lab=VDD}
T {Tail: 4 DAC units, about 53 nA.} 5100 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -450 0 0 {name=MA1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
}
C {lab_pin.sym} 4920 -480 0 1 {name=l147 lab=tail}
C {lab_pin.sym} 4880 -450 0 0 {name=l148 lab=dac_out}
C {lab_pin.sym} 4920 -420 0 1 {name=l149 lab=load}
C {lab_pin.sym} 4920 -450 0 1 {name=l150 lab=VDD}
T {PMOS input pair 4u/1u: works with inputs
from 0.15 to 0.45 V at 1.08 V supply.} 5100 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -450 0 0 {name=MA2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
}
C {lab_pin.sym} 5620 -480 0 1 {name=l151 lab=tail}
C {lab_pin.sym} 5580 -450 0 0 {name=l152 lab=RAMP}
C {lab_pin.sym} 5620 -420 0 1 {name=l153 lab=ngate}
C {lab_pin.sym} 5620 -450 0 1 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -250 0 0 {name=MA3
l=16u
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
C {lab_pin.sym} 4920 -280 0 1 {name=l155 lab=load}
C {lab_pin.sym} 4880 -250 0 0 {name=l156 lab=load}
C {lab_pin.sym} 4920 -220 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 4920 -250 0 1 {name=l158 lab=VSS}
T {Mirror load 0.5u/16u: its gate sits near ngate, so MA3 and MA4
see similar drains and the static offset stays under 0.5 mV.} 5100 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -250 0 0 {name=MA4
l=16u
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
C {lab_pin.sym} 5620 -280 0 1 {name=l159 lab=ngate}
C {lab_pin.sym} 5580 -250 0 0 {name=l160 lab=load}
C {lab_pin.sym} 5620 -220 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 5620 -250 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4900 -50 0 0 {name=CC
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4900 -80 0 1 {name=l163 lab=dac_out}
C {lab_pin.sym} 4900 -20 0 1 {name=l164 lab=ngate}
T {Miller capacitor, 1 pF: puts the loop crossover
well below the pole at dac_out.} 5100 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 200 0 0 {name=MN1P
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
C {lab_pin.sym} 3920 170 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 3880 200 0 0 {name=l166 lab=RESET}
C {lab_pin.sym} 3920 230 0 1 {name=l167 lab=nor_mid}
C {lab_pin.sym} 3920 200 0 1 {name=l168 lab=VDD}
T {NOR of RESET and HOLD gives run.
Minimum size, static.} 4100 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 350 0 0 {name=MN2P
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
C {lab_pin.sym} 3920 320 0 1 {name=l169 lab=nor_mid}
C {lab_pin.sym} 3880 350 0 0 {name=l170 lab=HOLD}
C {lab_pin.sym} 3920 380 0 1 {name=l171 lab=run}
C {lab_pin.sym} 3920 350 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 550 0 0 {name=MN1N
l=0.13u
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
C {lab_pin.sym} 3920 520 0 1 {name=l173 lab=run}
C {lab_pin.sym} 3880 550 0 0 {name=l174 lab=RESET}
C {lab_pin.sym} 3920 580 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 3920 550 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 550 0 0 {name=MN2N
l=0.13u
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
C {lab_pin.sym} 4320 520 0 1 {name=l177 lab=run}
C {lab_pin.sym} 4280 550 0 0 {name=l178 lab=HOLD}
C {lab_pin.sym} 4320 580 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 4320 550 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 200 0 0 {name=MRST
l=0.3u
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
C {lab_pin.sym} 4920 170 0 1 {name=l181 lab=VRAMP}
C {lab_pin.sym} 4880 200 0 0 {name=l182 lab=RESET}
C {lab_pin.sym} 4920 230 0 1 {name=l183 lab=RAMP}
C {lab_pin.sym} 4920 200 0 1 {name=l184 lab=VSS}
T {Reset switch 4u/0.3u: with 10 kOhm at the pad the time constant on
20 pF stays under 230 ns, so 0.3 V settles to 0.1 LSB within 2 us.} 5100 160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4900 450 0 0 {name=CR
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 4900 420 0 1 {name=l185 lab=RAMP}
C {lab_pin.sym} 4900 480 0 1 {name=l186 lab=VSS}
T {C_R: 4 x 57.7u x 57.7u at 1.5 fF/um2 = 20.0 pF.} 5100 410 0 0 0.25 0.25 {}
