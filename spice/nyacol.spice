* nyacol macro

* The analog blocks behind the kit's standard cells that the logic drives, so every analog input sees a real
* gate's edge. The row reset strobe is decoded with each row's select by an AND gate, and the idle select
* from all 16 selects by NOR and AND gates. VDDD feeds the cells.

.subckt nyacol VDDA VDDB VDDR VDDO VDDD VSS IBIAS VRAMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RAMP_RESET RAMP_HOLD ROW_RESET SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 COMPARATOR

* Control buffers
xbuffer_trim4 trim4_buffered TRIM4 VDDD VSS sg13g2_buf_2
xbuffer_trim3 trim3_buffered TRIM3 VDDD VSS sg13g2_buf_2
xbuffer_trim2 trim2_buffered TRIM2 VDDD VSS sg13g2_buf_2
xbuffer_trim1 trim1_buffered TRIM1 VDDD VSS sg13g2_buf_2
xbuffer_trim0 trim0_buffered TRIM0 VDDD VSS sg13g2_buf_2
xbuffer_ramp_reset ramp_reset_buffered RAMP_RESET VDDD VSS sg13g2_buf_2
xbuffer_ramp_hold ramp_hold_buffered RAMP_HOLD VDDD VSS sg13g2_buf_2
xbuffer_sel0 sel0_buffered SEL0 VDDD VSS sg13g2_buf_2
xbuffer_sel1 sel1_buffered SEL1 VDDD VSS sg13g2_buf_2
xbuffer_sel2 sel2_buffered SEL2 VDDD VSS sg13g2_buf_2
xbuffer_sel3 sel3_buffered SEL3 VDDD VSS sg13g2_buf_2
xbuffer_sel4 sel4_buffered SEL4 VDDD VSS sg13g2_buf_2
xbuffer_sel5 sel5_buffered SEL5 VDDD VSS sg13g2_buf_2
xbuffer_sel6 sel6_buffered SEL6 VDDD VSS sg13g2_buf_2
xbuffer_sel7 sel7_buffered SEL7 VDDD VSS sg13g2_buf_2
xbuffer_sel8 sel8_buffered SEL8 VDDD VSS sg13g2_buf_2
xbuffer_sel9 sel9_buffered SEL9 VDDD VSS sg13g2_buf_2
xbuffer_sel10 sel10_buffered SEL10 VDDD VSS sg13g2_buf_2
xbuffer_sel11 sel11_buffered SEL11 VDDD VSS sg13g2_buf_2
xbuffer_sel12 sel12_buffered SEL12 VDDD VSS sg13g2_buf_2
xbuffer_sel13 sel13_buffered SEL13 VDDD VSS sg13g2_buf_2
xbuffer_sel14 sel14_buffered SEL14 VDDD VSS sg13g2_buf_2
xbuffer_sel15 sel15_buffered SEL15 VDDD VSS sg13g2_buf_2

* Row reset decode
xdecode_row_reset0 row_reset0_buffered SEL0 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset1 row_reset1_buffered SEL1 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset2 row_reset2_buffered SEL2 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset3 row_reset3_buffered SEL3 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset4 row_reset4_buffered SEL4 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset5 row_reset5_buffered SEL5 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset6 row_reset6_buffered SEL6 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset7 row_reset7_buffered SEL7 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset8 row_reset8_buffered SEL8 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset9 row_reset9_buffered SEL9 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset10 row_reset10_buffered SEL10 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset11 row_reset11_buffered SEL11 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset12 row_reset12_buffered SEL12 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset13 row_reset13_buffered SEL13 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset14 row_reset14_buffered SEL14 ROW_RESET VDDD VSS sg13g2_and2_2
xdecode_row_reset15 row_reset15_buffered SEL15 ROW_RESET VDDD VSS sg13g2_and2_2

* Idle decode, high while no row is selected
* Use the smallest cells, because the level changes only between rows and drives one ramp select.
xidle_low idle_low SEL0 SEL1 SEL2 SEL3 VDDD VSS sg13g2_nor4_1
xidle_middle_low idle_middle_low SEL4 SEL5 SEL6 SEL7 VDDD VSS sg13g2_nor4_1
xidle_middle_high idle_middle_high SEL8 SEL9 SEL10 SEL11 VDDD VSS sg13g2_nor4_1
xidle_high idle_high SEL12 SEL13 SEL14 SEL15 VDDD VSS sg13g2_nor4_1
xidle idle_buffered idle_low idle_middle_low idle_middle_high idle_high VDDD VSS sg13g2_and4_1

* Comparator output buffer
xbuffer_out COMPARATOR out VDDD VSS sg13g2_buf_1

* Analog blocks
xanalog VDDA VDDB VDDR VDDO VSS IBIAS VRAMP trim4_buffered trim3_buffered trim2_buffered trim1_buffered trim0_buffered ramp_reset_buffered ramp_hold_buffered sel0_buffered sel1_buffered sel2_buffered sel3_buffered sel4_buffered sel5_buffered sel6_buffered sel7_buffered sel8_buffered sel9_buffered sel10_buffered sel11_buffered sel12_buffered sel13_buffered sel14_buffered sel15_buffered row_reset0_buffered row_reset1_buffered row_reset2_buffered row_reset3_buffered row_reset4_buffered row_reset5_buffered row_reset6_buffered row_reset7_buffered row_reset8_buffered row_reset9_buffered row_reset10_buffered row_reset11_buffered row_reset12_buffered row_reset13_buffered row_reset14_buffered row_reset15_buffered idle_buffered PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 out nyacol_analog
.ends
