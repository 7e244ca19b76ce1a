v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp buffer} 40 -1120 0 0 0.5 0.5 {}
T {Two-stage Miller op-amp in unity gain. It copies the ramp from INP onto the row ramp line through the force switch,
and FB senses the line through the sense switch, so the force switch's drop is inside the loop.
A PMOS pair with its n-well on TAIL feeds a cascoded NMOS mirror. The buffer_range bench keeps the follower error within
1 LSB from 0.09 V (tt), 0.07 V (ss) and 0.13 V (ff) up to 0.69 V (ss), so the whole ramp from 0.45 to 0.15 V is inside it.
The NMOS output stage sinks the 19 uA that the row's 128 M_AMP push into the line. Every current is a copy of VBN
(1u/2u diode at 0.3 uA). It draws 149 uA at tt and 132 uA at ss. The buffer_loop bench gives a phase margin of 89 deg
at tt, 90 deg at ss and 84 deg at ff, the lower of the line with 0.5 pF (pixels off) and about 5 pF (pixels on).} 40 -1060 0 0 0.25 0.25 {}
C {iopin.sym} 60 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -870 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -840 0 0 {name=p3 lab=INP}
C {opin.sym} 60 -810 0 0 {name=p4 lab=OUT}
C {ipin.sym} 60 -780 0 0 {name=p5 lab=FB}
C {ipin.sym} 60 -750 0 0 {name=p6 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M_BIAS
l=2u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
}
C {lab_pin.sym} 320 -330 0 1 {name=l_M_BIAS_top lab=PBIAS}
C {lab_pin.sym} 280 -300 0 0 {name=l_M_BIAS_gate lab=VBN}
C {lab_pin.sym} 320 -270 0 1 {name=l_M_BIAS_bottom lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l_M_BIAS_bulk lab=VSS}
T {Bias sink. Eight copies of the 1u/2u VBN diode,
2.4 uA (about 3.2 uA with its drain near 0.8 V). Twice the first
cut's, so the load step of a crossing row halves (row banding).} 390 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M_DIODE
l=1u
w=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
}
C {lab_pin.sym} 320 -630 0 1 {name=l_M_DIODE_top lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l_M_DIODE_gate lab=PBIAS}
C {lab_pin.sym} 320 -570 0 1 {name=l_M_DIODE_bottom lab=PBIAS}
C {lab_pin.sym} 320 -600 0 1 {name=l_M_DIODE_bulk lab=VDD}
T {PMOS bias diode. W/L = 8 keeps it near weak inversion,
so its copies saturate at about 0.12 V.} 390 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=M_TAIL
l=1u
w=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
}
C {lab_pin.sym} 820 -830 0 1 {name=l_M_TAIL_top lab=VDD}
C {lab_pin.sym} 780 -800 0 0 {name=l_M_TAIL_gate lab=PBIAS}
C {lab_pin.sym} 820 -770 0 1 {name=l_M_TAIL_bottom lab=TAIL}
C {lab_pin.sym} 820 -800 0 1 {name=l_M_TAIL_bulk lab=VDD}
T {Tail, twice the diode (about 6.6 uA).
Its 0.12 V saturation voltage sets the top
of the input range.} 890 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=M_INN
l=1u
w=20u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p
ad=6.8p
ps=40.68u
pd=40.68u
}
C {lab_pin.sym} 720 -630 0 1 {name=l_M_INN_top lab=TAIL}
C {lab_pin.sym} 680 -600 0 0 {name=l_M_INN_gate lab=FB}
C {lab_pin.sym} 720 -570 0 1 {name=l_M_INN_bottom lab=MIRROR}
C {lab_pin.sym} 720 -600 0 1 {name=l_M_INN_bulk lab=TAIL}
T {Inverting input.} 560 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=M_INP
l=1u
w=20u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p
ad=6.8p
ps=40.68u
pd=40.68u
}
C {lab_pin.sym} 1020 -630 0 1 {name=l_M_INP_top lab=TAIL}
C {lab_pin.sym} 980 -600 0 0 {name=l_M_INP_gate lab=INP}
C {lab_pin.sym} 1020 -570 0 1 {name=l_M_INP_bottom lab=FIRST}
C {lab_pin.sym} 1020 -600 0 1 {name=l_M_INP_bulk lab=TAIL}
T {Non-inverting input. W/L = 40 per side in weak inversion:
V_SG about 0.35 V (tt) and 0.41 V (ss), gm about 90 uS.
The n-well on TAIL removes the body effect, so the input
range reaches 0.68 V at ss 1.08 V 0 C. L = 1u for matching.} 1090 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=M_MIRROR
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
}
C {lab_pin.sym} 720 -330 0 1 {name=l_M_MIRROR_top lab=MIRROR_LOW}
C {lab_pin.sym} 680 -300 0 0 {name=l_M_MIRROR_gate lab=MIRROR}
C {lab_pin.sym} 720 -270 0 1 {name=l_M_MIRROR_bottom lab=VSS}
C {lab_pin.sym} 720 -300 0 1 {name=l_M_MIRROR_bulk lab=VSS}
T {Load diode, under its cascode. 8u/4u sits in weak inversion,
so its low V_GS leaves room for the cascode below FIRST.} 560 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M_LOAD
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
}
C {lab_pin.sym} 1020 -330 0 1 {name=l_M_LOAD_top lab=FIRST_LOW}
C {lab_pin.sym} 980 -300 0 0 {name=l_M_LOAD_gate lab=MIRROR}
C {lab_pin.sym} 1020 -270 0 1 {name=l_M_LOAD_bottom lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=l_M_LOAD_bulk lab=VSS}
T {First-stage load, as the diode. Alone, an NMOS here had
0.7 to 1.7 uS of output conductance at 3.4 uA for any length
from 4u to 16u, three to eight times the input device's, and
held the first stage to about 37 dB. It now sits under M_CAS_LOAD with 0.15 V (ff)
to 0.20 V (ss) of drain voltage.} 1090 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=M_OUT
l=2u
w=90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=30.6p
ad=30.6p
ps=180.68u
pd=180.68u
}
C {lab_pin.sym} 1720 -330 0 1 {name=l_M_OUT_top lab=OUT}
C {lab_pin.sym} 1680 -300 0 0 {name=l_M_OUT_gate lab=FIRST}
C {lab_pin.sym} 1720 -270 0 1 {name=l_M_OUT_bottom lab=VSS}
C {lab_pin.sym} 1720 -300 0 1 {name=l_M_OUT_bulk lab=VSS}
T {Output sink, about 138 uA idle (tt). Its drain is the bus, which
follows the ramp down to 0.15 V, so it must stay saturated there.
W/L = 45 keeps it near weak inversion, gm about 1.8 mS (tt). At
60u/3u it left saturation near 0.25 V at ff, FIRST rose 45 mV to hold
its current, M_INP went into triode and the follower range ended at
0.21 V (buffer_range, ff). At 90u/2u the range reaches 0.13 V there.
Its V_GS puts FIRST at 0.23 V (ff) to 0.32 V (ss), level with MIRROR.} 1790 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -800 0 0 {name=M_PULLUP
l=1u
w=4u
ng=1
m=83
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
}
C {lab_pin.sym} 1720 -830 0 1 {name=l_M_PULLUP_top lab=VDD}
C {lab_pin.sym} 1680 -800 0 0 {name=l_M_PULLUP_gate lab=PBIAS}
C {lab_pin.sym} 1720 -770 0 1 {name=l_M_PULLUP_bottom lab=OUT}
C {lab_pin.sym} 1720 -800 0 1 {name=l_M_PULLUP_bulk lab=VDD}
T {Pull-up, 41.5 times the diode (about 137 uA at tt), 1.5 times
the last cut's. With the loop gain it sets how far the line moves
when the row's 19 uA flows: 0.14 mV at the ramp's top at ff, 0.08 mV
with M_OUT at 60u/3u (buffer_range deck, pixels on minus off, plain
runs). It also sets the rising slew on 5 pF. The buffer draws
149 uA at tt, 132 uA at ss.} 1790 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -520 0 0 {name=R_ZERO
w=0.5e-6
l=10e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -550 0 0 {name=l_R_ZERO_top lab=FIRST}
C {lab_pin.sym} 1400 -490 0 0 {name=l_R_ZERO_bottom lab=ZERO}
T {Nulling resistor, rppd 0.5u x 10u, about 5.3 kOhm
(about 9/gm of M_OUT). It moves the Miller zero into
the left half plane near the output pole with the
full line. Its body is tied to VSS.} 1460 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -380 0 0 {name=C_MILLER
model=cap_cmim
w=45e-6
l=45e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -410 0 0 {name=l_C_MILLER_top lab=ZERO}
C {lab_pin.sym} 1400 -350 0 0 {name=l_C_MILLER_bottom lab=OUT}
T {Miller capacitor, 45u x 45u, about 3.0 pF. With gm
of the pair near 90 uS it sets the unity-gain frequency
near 4 MHz, so the 0.3 V reset step settles to 0.5 LSB
in under 1 us and the slew rate is about 1 V/us.} 1460 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -450 0 0 {name=M_CAS_MIRROR
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
}
C {lab_pin.sym} 720 -480 0 1 {name=l_M_CAS_MIRROR_top lab=MIRROR}
C {lab_pin.sym} 680 -450 0 0 {name=l_M_CAS_MIRROR_gate lab=VCAS}
C {lab_pin.sym} 720 -420 0 1 {name=l_M_CAS_MIRROR_bottom lab=MIRROR_LOW}
C {lab_pin.sym} 720 -450 0 1 {name=l_M_CAS_MIRROR_bulk lab=VSS}
T {Diode-side cascode, as M_CAS_LOAD, so both lower
devices see drain voltages within 4 mV from 0.15
to 0.3 V of input (buffer_range deck, plain runs).} 560 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -450 0 0 {name=M_CAS_LOAD
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
}
C {lab_pin.sym} 1020 -480 0 1 {name=l_M_CAS_LOAD_top lab=FIRST}
C {lab_pin.sym} 980 -450 0 0 {name=l_M_CAS_LOAD_gate lab=VCAS}
C {lab_pin.sym} 1020 -420 0 1 {name=l_M_CAS_LOAD_bottom lab=FIRST_LOW}
C {lab_pin.sym} 1020 -450 0 1 {name=l_M_CAS_LOAD_bulk lab=VSS}
T {Load cascode, 8u/1u in weak
inversion. FIRST, at M_OUT's V_GS,
leaves it 0.08 V (ff) to 0.11 V (ss),
at or below its saturation voltage.
It still
lifts the load's output resistance
at ff from 0.29 to 1.4 MOhm, against
the input device's 3.6 MOhm
(buffer_range deck, plain runs).} 1090 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -800 0 0 {name=M_CAS_SOURCE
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
C {lab_pin.sym} 2620 -830 0 1 {name=l_M_CAS_SOURCE_top lab=VDD}
C {lab_pin.sym} 2580 -800 0 0 {name=l_M_CAS_SOURCE_gate lab=PBIAS}
C {lab_pin.sym} 2620 -770 0 1 {name=l_M_CAS_SOURCE_bottom lab=VCAS}
C {lab_pin.sym} 2620 -800 0 1 {name=l_M_CAS_SOURCE_bulk lab=VDD}
T {Cascode bias current, one diode unit, about 1.6 uA.} 2690 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2620 -600 0 0 {name=R_CAS
w=0.5e-6
l=30e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2620 -630 0 0 {name=l_R_CAS_top lab=VCAS}
C {lab_pin.sym} 2620 -570 0 0 {name=l_R_CAS_bottom lab=CAS_DIODE}
T {rhigh 0.5u x 30u, 66 kOhm (ff) to 129 kOhm (ss). It puts VCAS
0.12 V (ff) to 0.20 V (ss) above the diode's V_GS, which sets
the lower load devices' drain voltage. With FIRST at M_OUT's V_GS,
30u instead of 35u moves 26 mV of FIRST from the load to its
cascode at tt: loop gain 74.0 dB at tt against 72.1 dB
(buffer_loop deck, plain runs).} 2690 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -300 0 0 {name=M_CAS_DIODE
l=4u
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
C {lab_pin.sym} 2620 -330 0 1 {name=l_M_CAS_DIODE_top lab=CAS_DIODE}
C {lab_pin.sym} 2580 -300 0 0 {name=l_M_CAS_DIODE_gate lab=CAS_DIODE}
C {lab_pin.sym} 2620 -270 0 1 {name=l_M_CAS_DIODE_bottom lab=VSS}
C {lab_pin.sym} 2620 -300 0 1 {name=l_M_CAS_DIODE_bulk lab=VSS}
T {Cascode bias diode, 4u/4u at half the load's current: the
load devices' current density, so its V_GS tracks theirs.} 2690 -340 0 0 0.2 0.2 {}
