* nyacol analog

* Every analog block of the macro: one column of 16 pixels, the far columns' load, 32 bootstrapped row drivers,
* 16 ramp selects, the ramp generator, the ramp buffer and the bias. Supplies are split so that a bench can
* measure each part: VDDA the column, VDDB the bias, VDDR the ramp, buffer and drivers, VDDO the far columns.
* cw_* capacitors are estimated wire loads.

.subckt nyacol_analog VDDA VDDB VDDR VDDO VSS IBIAS VRAMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RAMP_RESET RAMP_HOLD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 ROW_RESET0 ROW_RESET1 ROW_RESET2 ROW_RESET3 ROW_RESET4 ROW_RESET5 ROW_RESET6 ROW_RESET7 ROW_RESET8 ROW_RESET9 ROW_RESET10 ROW_RESET11 ROW_RESET12 ROW_RESET13 ROW_RESET14 ROW_RESET15 IDLE PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 OUT

* Bias and ramp
xbias VDDB VSS IBIAS VBN VBP REPLICA IBIAS_R SENSE VBN_BUFFER bias
xfollower VDDB VSS REPLICA VREF VREF VBN_BUFFER reference_follower
xramp VDDR VSS IBIAS_R VRAMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RAMP_RESET RAMP_HOLD RAMP ramp_generator
xbuffer VDDR VSS RAMP BUS SENSE VBN_BUFFER ramp_buffer

* Idle row-line level
xpark VDDB VSS VBN_BUFFER VBP PARK park_level

* Row selects and drivers
* xselect_idle closes the ramp buffer's loop while no row is selected. Without it the replica's current
* charges the floating sense node, the buffer's output rails low, and the next select pulls the parked
* line toward 0 V.
xselect_idle VDDR VSS IDLE BUS SENSE PARK LINE_IDLE ramp_select
xselect0 VDDR VSS SEL0 BUS SENSE PARK LINE0 ramp_select
xrow_select0 VDDR VSS SEL0 RS0 row_driver
xrow_reset0 VDDR VSS ROW_RESET0 RR0 row_driver
xselect1 VDDR VSS SEL1 BUS SENSE PARK LINE1 ramp_select
xrow_select1 VDDR VSS SEL1 RS1 row_driver
xrow_reset1 VDDR VSS ROW_RESET1 RR1 row_driver
xselect2 VDDR VSS SEL2 BUS SENSE PARK LINE2 ramp_select
xrow_select2 VDDR VSS SEL2 RS2 row_driver
xrow_reset2 VDDR VSS ROW_RESET2 RR2 row_driver
xselect3 VDDR VSS SEL3 BUS SENSE PARK LINE3 ramp_select
xrow_select3 VDDR VSS SEL3 RS3 row_driver
xrow_reset3 VDDR VSS ROW_RESET3 RR3 row_driver
xselect4 VDDR VSS SEL4 BUS SENSE PARK LINE4 ramp_select
xrow_select4 VDDR VSS SEL4 RS4 row_driver
xrow_reset4 VDDR VSS ROW_RESET4 RR4 row_driver
xselect5 VDDR VSS SEL5 BUS SENSE PARK LINE5 ramp_select
xrow_select5 VDDR VSS SEL5 RS5 row_driver
xrow_reset5 VDDR VSS ROW_RESET5 RR5 row_driver
xselect6 VDDR VSS SEL6 BUS SENSE PARK LINE6 ramp_select
xrow_select6 VDDR VSS SEL6 RS6 row_driver
xrow_reset6 VDDR VSS ROW_RESET6 RR6 row_driver
xselect7 VDDR VSS SEL7 BUS SENSE PARK LINE7 ramp_select
xrow_select7 VDDR VSS SEL7 RS7 row_driver
xrow_reset7 VDDR VSS ROW_RESET7 RR7 row_driver
xselect8 VDDR VSS SEL8 BUS SENSE PARK LINE8 ramp_select
xrow_select8 VDDR VSS SEL8 RS8 row_driver
xrow_reset8 VDDR VSS ROW_RESET8 RR8 row_driver
xselect9 VDDR VSS SEL9 BUS SENSE PARK LINE9 ramp_select
xrow_select9 VDDR VSS SEL9 RS9 row_driver
xrow_reset9 VDDR VSS ROW_RESET9 RR9 row_driver
xselect10 VDDR VSS SEL10 BUS SENSE PARK LINE10 ramp_select
xrow_select10 VDDR VSS SEL10 RS10 row_driver
xrow_reset10 VDDR VSS ROW_RESET10 RR10 row_driver
xselect11 VDDR VSS SEL11 BUS SENSE PARK LINE11 ramp_select
xrow_select11 VDDR VSS SEL11 RS11 row_driver
xrow_reset11 VDDR VSS ROW_RESET11 RR11 row_driver
xselect12 VDDR VSS SEL12 BUS SENSE PARK LINE12 ramp_select
xrow_select12 VDDR VSS SEL12 RS12 row_driver
xrow_reset12 VDDR VSS ROW_RESET12 RR12 row_driver
xselect13 VDDR VSS SEL13 BUS SENSE PARK LINE13 ramp_select
xrow_select13 VDDR VSS SEL13 RS13 row_driver
xrow_reset13 VDDR VSS ROW_RESET13 RR13 row_driver
xselect14 VDDR VSS SEL14 BUS SENSE PARK LINE14 ramp_select
xrow_select14 VDDR VSS SEL14 RS14 row_driver
xrow_reset14 VDDR VSS ROW_RESET14 RR14 row_driver
xselect15 VDDR VSS SEL15 BUS SENSE PARK LINE15 ramp_select
xrow_select15 VDDR VSS SEL15 RS15 row_driver
xrow_reset15 VDDR VSS ROW_RESET15 RR15 row_driver

* Column and far columns
xcolumn VDDA VSS VREF VBN VBP OUT PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 LINE0 LINE1 LINE2 LINE3 LINE4 LINE5 LINE6 LINE7 LINE8 LINE9 LINE10 LINE11 LINE12 LINE13 LINE14 LINE15 RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15 RR0 RR1 RR2 RR3 RR4 RR5 RR6 RR7 RR8 RR9 RR10 RR11 RR12 RR13 RR14 RR15 column
xfar VDDO VSS VBN VBP VREF LINE0 LINE1 LINE2 LINE3 LINE4 LINE5 LINE6 LINE7 LINE8 LINE9 LINE10 LINE11 LINE12 LINE13 LINE14 LINE15 RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15 RR0 RR1 RR2 RR3 RR4 RR5 RR6 RR7 RR8 RR9 RR10 RR11 RR12 RR13 RR14 RR15 far_columns

* Wire estimates
* Ramp bus and sense bus along 16 rows, 160 um of Metal3 each.
cw_bus BUS VSS 25f
cw_sense SENSE VSS 20f
* Park line along 16 rows
cw_park PARK VSS 25f
* Idle select's line stub beside the bus
cw_line_idle LINE_IDLE VSS 5f
* Row ramp lines, TopMetal1 3 um wide and 1.28 mm long.
* Row select and reset lines, Metal2 0.2 um wide and 1.28 mm long.
cw_line0 LINE0 VSS 90f
cw_rs0 RS0 VSS 150f
cw_rr0 RR0 VSS 150f
cw_line1 LINE1 VSS 90f
cw_rs1 RS1 VSS 150f
cw_rr1 RR1 VSS 150f
cw_line2 LINE2 VSS 90f
cw_rs2 RS2 VSS 150f
cw_rr2 RR2 VSS 150f
cw_line3 LINE3 VSS 90f
cw_rs3 RS3 VSS 150f
cw_rr3 RR3 VSS 150f
cw_line4 LINE4 VSS 90f
cw_rs4 RS4 VSS 150f
cw_rr4 RR4 VSS 150f
cw_line5 LINE5 VSS 90f
cw_rs5 RS5 VSS 150f
cw_rr5 RR5 VSS 150f
cw_line6 LINE6 VSS 90f
cw_rs6 RS6 VSS 150f
cw_rr6 RR6 VSS 150f
cw_line7 LINE7 VSS 90f
cw_rs7 RS7 VSS 150f
cw_rr7 RR7 VSS 150f
cw_line8 LINE8 VSS 90f
cw_rs8 RS8 VSS 150f
cw_rr8 RR8 VSS 150f
cw_line9 LINE9 VSS 90f
cw_rs9 RS9 VSS 150f
cw_rr9 RR9 VSS 150f
cw_line10 LINE10 VSS 90f
cw_rs10 RS10 VSS 150f
cw_rr10 RR10 VSS 150f
cw_line11 LINE11 VSS 90f
cw_rs11 RS11 VSS 150f
cw_rr11 RR11 VSS 150f
cw_line12 LINE12 VSS 90f
cw_rs12 RS12 VSS 150f
cw_rr12 RR12 VSS 150f
cw_line13 LINE13 VSS 90f
cw_rs13 RS13 VSS 150f
cw_rr13 RR13 VSS 150f
cw_line14 LINE14 VSS 90f
cw_rs14 RS14 VSS 150f
cw_rr14 RR14 VSS 150f
cw_line15 LINE15 VSS 90f
cw_rs15 RS15 VSS 150f
cw_rr15 RR15 VSS 150f
* Bias lines to 128 columns
cw_vbn VBN VSS 150f
cw_vbp VBP VSS 150f
cw_vref VREF VSS 150f
.ends
