* nyacol column

* 16 pixels on one column line, a dummy pixel at each end, the load and the comparator with its VSIG clamp.
* This is exactly what layout/column.py draws, so it is also the schematic of the column's LVS.

.subckt column VDD VSS VREF VBN VBP OUT PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 RAMP0 RAMP1 RAMP2 RAMP3 RAMP4 RAMP5 RAMP6 RAMP7 RAMP8 RAMP9 RAMP10 RAMP11 RAMP12 RAMP13 RAMP14 RAMP15 RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15 RR0 RR1 RR2 RR3 RR4 RR5 RR6 RR7 RR8 RR9 RR10 RR11 RR12 RR13 RR14 RR15

* Pixels
xpixel0 PD0 VSIG RAMP0 RS0 RR0 VSS pixel
xpixel1 PD1 VSIG RAMP1 RS1 RR1 VSS pixel
xpixel2 PD2 VSIG RAMP2 RS2 RR2 VSS pixel
xpixel3 PD3 VSIG RAMP3 RS3 RR3 VSS pixel
xpixel4 PD4 VSIG RAMP4 RS4 RR4 VSS pixel
xpixel5 PD5 VSIG RAMP5 RS5 RR5 VSS pixel
xpixel6 PD6 VSIG RAMP6 RS6 RR6 VSS pixel
xpixel7 PD7 VSIG RAMP7 RS7 RR7 VSS pixel
xpixel8 PD8 VSIG RAMP8 RS8 RR8 VSS pixel
xpixel9 PD9 VSIG RAMP9 RS9 RR9 VSS pixel
xpixel10 PD10 VSIG RAMP10 RS10 RR10 VSS pixel
xpixel11 PD11 VSIG RAMP11 RS11 RR11 VSS pixel
xpixel12 PD12 VSIG RAMP12 RS12 RR12 VSS pixel
xpixel13 PD13 VSIG RAMP13 RS13 RR13 VSS pixel
xpixel14 PD14 VSIG RAMP14 RS14 RR14 VSS pixel
xpixel15 PD15 VSIG RAMP15 RS15 RR15 VSS pixel

* Dummy pixels, gates and photodiode tied off
xdummy_bottom VSS VSIG VSS VSS VSS VSS pixel
xdummy_top VSS VSIG VSS VSS VSS VSS pixel

* Load and comparator
xload VDD VSIG VBP column_load
xcomparator VDD VSS VSIG VREF VBN OUT column_comparator
.ends
