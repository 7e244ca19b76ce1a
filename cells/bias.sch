v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 40 -760 0 0 0.5 0.5 {}
T {Cascoded mirrors copy every bias of the macro from the 1 uA IBIAS input. No loop and no start-up circuit.
REPLICA comes from a replica of the pixel held in reset on the selected row line's sense node, so it follows the pixel's reset level
and not VDD. The sense node carries no row current, so the force switch's drop, which moves with how many columns conduct,
stays out of it. reference_follower copies it onto VREF.
Every mirror uses the same 1u/2u NMOS unit (m copies), and each output has a cascode, because these long devices
still show about 30% more current at 0.6 V than at the 0.2 V of the diode.
VBN has its own diode behind a PMOS turnaround, so the pad's noise and capacitance stay off the VBN line. VBN feeds only the
128 comparators and is decoupled to VSS. The ramp buffer, the park level and the reference follower take VBN_BUFFER, a second
diode on the same turnaround, because a row's comparators deciding together kick VBN by about 10 mV, and on VBN the buffer's
bias moved the row line with them (3.9 LSB of banding at ff on the references bench).
The ramp branch holds the drain of M_RAMP at BOTTOM with a small amplifier on its cascode gate. M_IN's own drain sits only
4 to 7 U_T above ground, so a drain a few mV away changes the copy by up to 0.8% between 27 and 70 C, and IBIAS_R moves with VDD.} 40 -700 0 0 0.25 0.25 {}
C {iopin.sym} 60 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} 60 -540 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 60 -510 0 0 {name=p4 lab=VBN}
C {opin.sym} 60 -480 0 0 {name=p5 lab=VBP}
C {opin.sym} 60 -450 0 0 {name=p6 lab=REPLICA}
C {iopin.sym} 60 -420 0 0 {name=p7 lab=IBIAS_R}
C {iopin.sym} 60 -390 0 0 {name=p8 lab=SENSE}
C {opin.sym} 60 -360 0 0 {name=p9 lab=VBN_BUFFER}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -550 0 0 {name=M_IN_CASCODE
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
C {lab_pin.sym} 320 -580 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 280 -550 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 320 -520 0 1 {name=l3 lab=BOTTOM}
C {lab_pin.sym} 320 -550 0 1 {name=l4 lab=VSS}
T {Input cascode diode. IBIAS settles near 0.45 V,
the cascode gate of every output.} 370 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=M_IN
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
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=BOTTOM}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=BOTTOM}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=VSS}
T {Input diode, 20 units at 50 nA each.} 370 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M_TURN_CASCODE
l=2u
w=1u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 620 -280 0 1 {name=l9 lab=TURN}
C {lab_pin.sym} 580 -250 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 620 -220 0 1 {name=l11 lab=TURN_BOTTOM}
C {lab_pin.sym} 620 -250 0 1 {name=l12 lab=VSS}
T {Cascode.} 670 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M_TURN
l=2u
w=1u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 620 -130 0 1 {name=l13 lab=TURN_BOTTOM}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=BOTTOM}
C {lab_pin.sym} 620 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=VSS}
T {Six units: 0.3 uA into the turnaround.} 670 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -250 0 0 {name=M_VBP_CASCODE
l=2u
w=1u
ng=1
m=96
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 970 -280 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} 930 -250 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 970 -220 0 1 {name=l19 lab=VBP_BOTTOM}
C {lab_pin.sym} 970 -250 0 1 {name=l20 lab=VSS}
T {Cascode.} 1020 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -100 0 0 {name=M_VBP
l=2u
w=1u
ng=1
m=96
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 970 -130 0 1 {name=l21 lab=VBP_BOTTOM}
C {lab_pin.sym} 930 -100 0 0 {name=l22 lab=BOTTOM}
C {lab_pin.sym} 970 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 970 -100 0 1 {name=l24 lab=VSS}
T {96 units: 4.8 uA for the load reference, so VBP is stiff.} 1020 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -250 0 0 {name=M_RAMP_CASCODE
l=2u
w=1u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 1670 -280 0 1 {name=l33 lab=IBIAS_R}
C {lab_pin.sym} 1630 -250 0 0 {name=l34 lab=RAMP_GATE}
C {lab_pin.sym} 1670 -220 0 1 {name=l35 lab=RAMP_BOTTOM}
C {lab_pin.sym} 1670 -250 0 1 {name=l36 lab=VSS}
T {Cascode, its gate driven by the hold amplifier.
Its size sets no current, only the gate level.} 1720 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -100 0 0 {name=M_RAMP
l=2u
w=1u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 1670 -130 0 1 {name=l37 lab=RAMP_BOTTOM}
C {lab_pin.sym} 1630 -100 0 0 {name=l38 lab=BOTTOM}
C {lab_pin.sym} 1670 -70 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1670 -100 0 1 {name=l40 lab=VSS}
T {Five units: 0.25 uA sunk from IBIAS_R for the ramp DAC.
Kept as five input units: a longer or stacked unit does not
mirror M_IN, and at 50 nA a unit that ratio drifts by several %.} 1720 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -550 0 0 {name=M_TURN_DIODE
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
C {lab_pin.sym} 620 -520 0 1 {name=l41 lab=TURN}
C {lab_pin.sym} 580 -550 0 0 {name=l42 lab=TURN}
C {lab_pin.sym} 620 -580 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 620 -550 0 1 {name=l44 lab=VDD}
T {Turnaround diode.} 670 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -700 0 0 {name=M_TURN_OUT
l=2u
w=1u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 970 -670 0 1 {name=l45 lab=VBN}
C {lab_pin.sym} 930 -700 0 0 {name=l46 lab=TURN}
C {lab_pin.sym} 970 -730 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 970 -700 0 1 {name=l48 lab=VDD}
T {Turnaround output, ten units: 3 uA for VBN.} 1020 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -550 0 0 {name=M_VBN
l=2u
w=1u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 970 -580 0 1 {name=l49 lab=VBN}
C {lab_pin.sym} 930 -550 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 970 -520 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 970 -550 0 1 {name=l52 lab=VSS}
T {VBN diode, ten 1u/2u units at 0.3 uA each, which every comparator
tail and sink copies. Ten units charge VBN's 20 pF in about 2 us from
power-up and hold it at ten times the conductance of one.} 1020 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -550 0 0 {name=M_LOAD
l=8u
w=0.5u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 1320 -520 0 1 {name=l53 lab=VBP}
C {lab_pin.sym} 1280 -550 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 1320 -580 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1320 -550 0 1 {name=l56 lab=VDD}
T {Load reference, 32 copies of column_load at 4.8 uA, so each column
sources 0.15 uA. With 32 times a load's gm on the 20 pF decoupling, VBP
recovers from a row's kick with a time constant near 0.15 us.} 1370 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=M_REPLICA_LOAD
l=8u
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
C {lab_pin.sym} 1320 -280 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1280 -250 0 0 {name=l81 lab=VBP}
C {lab_pin.sym} 1320 -220 0 1 {name=l82 lab=REPLICA}
C {lab_pin.sym} 1320 -250 0 1 {name=l83 lab=VDD}
T {Replica load, four column loads: 0.6 uA.} 1370 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=M_REPLICA
l=1u
w=2u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
}
C {lab_pin.sym} 1320 -130 0 1 {name=l84 lab=REPLICA}
C {lab_pin.sym} 1280 -100 0 0 {name=l85 lab=REPLICA}
C {lab_pin.sym} 1320 -70 0 1 {name=l86 lab=SENSE}
C {lab_pin.sym} 1320 -100 0 1 {name=l87 lab=VSS}
T {Replica of M_AMP in reset, 16 copies at four times I_LOAD.
Its V_GS is the pixel's less n U_T ln 4 (45 to 57 mV), so REPLICA
sits that far below VSIG in reset, on the same row line.
reference_follower copies it onto VREF.} 1370 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -700 0 0 {name=C_VBP
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 1300 -730 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1300 -670 0 1 {name=l89 lab=VBP}
T {VBP decoupling, 4 x 57.7u x 57.7u = 20 pF to VDD. The 128 loads put about 1.8 pF
of moving drain on VBP, so a row's swing kicks it by a few mV instead of 50.} 1370 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -550 0 0 {name=M_HOLD_TAIL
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
C {lab_pin.sym} 2120 -580 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2080 -550 0 0 {name=l91 lab=TURN}
C {lab_pin.sym} 2120 -520 0 1 {name=l92 lab=HOLD_TAIL}
C {lab_pin.sym} 2120 -550 0 1 {name=l93 lab=VDD}
T {Tail of the hold amplifier, 0.5u/2u on TURN: about 0.16 uA. Not on VBP: a 13 mV
row kick there moved IBIAS_R by 2.9% at its peak, against 0.6% with the tail on TURN.} 2170 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=M_HOLD_SENSE
l=8u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
}
C {lab_pin.sym} 2120 -430 0 1 {name=l94 lab=HOLD_TAIL}
C {lab_pin.sym} 2080 -400 0 0 {name=l95 lab=RAMP_BOTTOM}
C {lab_pin.sym} 2120 -370 0 1 {name=l96 lab=RAMP_GATE}
C {lab_pin.sym} 2120 -400 0 1 {name=l97 lab=VDD}
T {Hold amplifier input on RAMP_BOTTOM, output RAMP_GATE. PMOS pair for inputs
at 0.11 to 0.26 V. 8u/8u keeps its offset near 0.3 mV a side.} 2170 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=M_HOLD_REF
l=8u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
}
C {lab_pin.sym} 2720 -430 0 1 {name=l98 lab=HOLD_TAIL}
C {lab_pin.sym} 2680 -400 0 0 {name=l99 lab=BOTTOM}
C {lab_pin.sym} 2720 -370 0 1 {name=l100 lab=HOLD_MIRROR}
C {lab_pin.sym} 2720 -400 0 1 {name=l101 lab=VDD}
T {Input on BOTTOM, the drain and gate of M_IN.} 2770 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -250 0 0 {name=M_HOLD_DIODE
l=32u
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
C {lab_pin.sym} 2720 -280 0 1 {name=l102 lab=HOLD_MIRROR}
C {lab_pin.sym} 2680 -250 0 0 {name=l103 lab=HOLD_MIRROR}
C {lab_pin.sym} 2720 -220 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 2720 -250 0 1 {name=l105 lab=VSS}
T {Mirror load 0.5u/32u: long and narrow, so its gate sits near RAMP_GATE and
the two sides see similar drains. Low gm/Id also shrinks the offset it adds.} 2770 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -250 0 0 {name=M_HOLD_OUT
l=32u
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
C {lab_pin.sym} 2120 -280 0 1 {name=l106 lab=RAMP_GATE}
C {lab_pin.sym} 2080 -250 0 0 {name=l107 lab=HOLD_MIRROR}
C {lab_pin.sym} 2120 -220 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2120 -250 0 1 {name=l109 lab=VSS}
T {Mirror output.} 2170 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 0 0 {name=C_HOLD
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 -130 0 1 {name=l110 lab=RAMP_GATE}
C {lab_pin.sym} 2100 -70 0 1 {name=l111 lab=VSS}
T {Compensation, 25.8u x 25.8u = 1 pF: the loop crosses near 0.23 MHz
with 75 deg, below the mirror's pole, and still starts within 3 us.} 2170 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -850 0 0 {name=M_TURN_BUFFER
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
C {lab_pin.sym} 970 -880 0 1 {name=l500 lab=VDD}
C {lab_pin.sym} 930 -850 0 0 {name=l501 lab=TURN}
C {lab_pin.sym} 970 -820 0 1 {name=l502 lab=VBN_BUFFER}
C {lab_pin.sym} 970 -850 0 1 {name=l503 lab=VDD}
T {Turnaround output for VBN_BUFFER, 0.3 uA.} 1020 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -850 0 0 {name=M_VBN_BUFFER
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
C {lab_pin.sym} 1670 -880 0 1 {name=l504 lab=VBN_BUFFER}
C {lab_pin.sym} 1630 -850 0 0 {name=l505 lab=VBN_BUFFER}
C {lab_pin.sym} 1670 -820 0 1 {name=l506 lab=VSS}
C {lab_pin.sym} 1670 -850 0 1 {name=l507 lab=VSS}
T {VBN_BUFFER diode, the same 1u/2u unit at 0.3 uA.
It biases the ramp buffer, the park level and the reference follower.} 1720 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -850 0 0 {name=C_VBN
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 2400 -880 0 1 {name=l508 lab=VBN}
C {lab_pin.sym} 2400 -820 0 1 {name=l509 lab=VSS}
T {VBN decoupling, 4 x 57.7u x 57.7u = 20 pF to VSS. The 128 output sinks
leave triode together as the row decides, and the kick on VBN falls
from about 35 mV to about 10 mV.} 2470 -870 0 0 0.2 0.2 {}
