* Ramp row line
* The 1.28 mm TopMetal1 row ramp line of one 128-pixel row, in 16 segments
* of 8 pixels, each segment loaded by eight pixels and their column loads.
*
* Segment resistance, 3 um wide and 80 um long:
*   R_seg = 21 mOhm/sq * 80 um / 3 um * 1.16 = 0.65 Ohm
* The kit's extraction decks take 18 mOhm/sq for TopMetal1 as typical; this
* file takes 21 mOhm/sq as the upper sheet value and adds 16% for 70 C, and
* uses that hot value at every corner, so the line drop is never read low.
* Segment wire capacitance about 20 fF (cw_line*), a wire estimate.

* Eight pixels and their column loads
* Each kit device stands for eight identical copies (m=8). The pixel's
* M_RST is left out: it is off during the row's conversion.
.subckt pixel_load_x8 LINE PD RS VBP VDD VSS
* amplifier, source on the line
xamp drain PD LINE VSS sg13_lv_nmos w=2u l=1u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* row select
xsel vsig RS drain VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* column load
xload vsig VBP VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* column lines, 8 x 35 fF
cw_vsig vsig VSS 280f
.ends pixel_load_x8

* Sixteen segments
* NEAR is the end where the select switches sit, FAR the other end.
.subckt row_line NEAR FAR PD RS VBP VDD VSS
rw_line1 NEAR line1 0.65
rw_line2 line1 line2 0.65
rw_line3 line2 line3 0.65
rw_line4 line3 line4 0.65
rw_line5 line4 line5 0.65
rw_line6 line5 line6 0.65
rw_line7 line6 line7 0.65
rw_line8 line7 line8 0.65
rw_line9 line8 line9 0.65
rw_line10 line9 line10 0.65
rw_line11 line10 line11 0.65
rw_line12 line11 line12 0.65
rw_line13 line12 line13 0.65
rw_line14 line13 line14 0.65
rw_line15 line14 line15 0.65
rw_line16 line15 FAR 0.65
cw_line1 line1 VSS 20f
cw_line2 line2 VSS 20f
cw_line3 line3 VSS 20f
cw_line4 line4 VSS 20f
cw_line5 line5 VSS 20f
cw_line6 line6 VSS 20f
cw_line7 line7 VSS 20f
cw_line8 line8 VSS 20f
cw_line9 line9 VSS 20f
cw_line10 line10 VSS 20f
cw_line11 line11 VSS 20f
cw_line12 line12 VSS 20f
cw_line13 line13 VSS 20f
cw_line14 line14 VSS 20f
cw_line15 line15 VSS 20f
cw_line16 FAR VSS 20f
xpixels1 line1 PD RS VBP VDD VSS pixel_load_x8
xpixels2 line2 PD RS VBP VDD VSS pixel_load_x8
xpixels3 line3 PD RS VBP VDD VSS pixel_load_x8
xpixels4 line4 PD RS VBP VDD VSS pixel_load_x8
xpixels5 line5 PD RS VBP VDD VSS pixel_load_x8
xpixels6 line6 PD RS VBP VDD VSS pixel_load_x8
xpixels7 line7 PD RS VBP VDD VSS pixel_load_x8
xpixels8 line8 PD RS VBP VDD VSS pixel_load_x8
xpixels9 line9 PD RS VBP VDD VSS pixel_load_x8
xpixels10 line10 PD RS VBP VDD VSS pixel_load_x8
xpixels11 line11 PD RS VBP VDD VSS pixel_load_x8
xpixels12 line12 PD RS VBP VDD VSS pixel_load_x8
xpixels13 line13 PD RS VBP VDD VSS pixel_load_x8
xpixels14 line14 PD RS VBP VDD VSS pixel_load_x8
xpixels15 line15 PD RS VBP VDD VSS pixel_load_x8
xpixels16 FAR PD RS VBP VDD VSS pixel_load_x8
.ends row_line
