* nyacol far columns

* The other 127 columns of every row, lumped with m = 127 on the kit devices, so that the row drivers,
* the row lines, the ramp buffer and the shared references VBP, VBN and VREF carry the load and the
* kickback of a whole 128-column row deciding at once. The lumped photodiodes are dark, so a selected
* row's 127 far pixels all cross at the reset level, the worst load step.

.subckt far_columns VDD VSS VBN VBP VREF RAMP0 RAMP1 RAMP2 RAMP3 RAMP4 RAMP5 RAMP6 RAMP7 RAMP8 RAMP9 RAMP10 RAMP11 RAMP12 RAMP13 RAMP14 RAMP15 RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15 RR0 RR1 RR2 RR3 RR4 RR5 RR6 RR7 RR8 RR9 RR10 RR11 RR12 RR13 RR14 RR15

* Pixels, one lumped copy a row
* Sizes as drawn in the column's pixel, so the row line sees the same gates.
xamp0 drain0 pd0 RAMP0 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel0 vsig RS0 drain0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst0 drain0 RR0 pd0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode0 pd0 VSS 1.27p
xamp1 drain1 pd1 RAMP1 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel1 vsig RS1 drain1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst1 drain1 RR1 pd1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode1 pd1 VSS 1.27p
xamp2 drain2 pd2 RAMP2 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel2 vsig RS2 drain2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst2 drain2 RR2 pd2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode2 pd2 VSS 1.27p
xamp3 drain3 pd3 RAMP3 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel3 vsig RS3 drain3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst3 drain3 RR3 pd3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode3 pd3 VSS 1.27p
xamp4 drain4 pd4 RAMP4 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel4 vsig RS4 drain4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst4 drain4 RR4 pd4 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode4 pd4 VSS 1.27p
xamp5 drain5 pd5 RAMP5 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel5 vsig RS5 drain5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst5 drain5 RR5 pd5 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode5 pd5 VSS 1.27p
xamp6 drain6 pd6 RAMP6 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel6 vsig RS6 drain6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst6 drain6 RR6 pd6 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode6 pd6 VSS 1.27p
xamp7 drain7 pd7 RAMP7 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel7 vsig RS7 drain7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst7 drain7 RR7 pd7 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode7 pd7 VSS 1.27p
xamp8 drain8 pd8 RAMP8 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel8 vsig RS8 drain8 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst8 drain8 RR8 pd8 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode8 pd8 VSS 1.27p
xamp9 drain9 pd9 RAMP9 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel9 vsig RS9 drain9 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst9 drain9 RR9 pd9 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode9 pd9 VSS 1.27p
xamp10 drain10 pd10 RAMP10 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel10 vsig RS10 drain10 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst10 drain10 RR10 pd10 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode10 pd10 VSS 1.27p
xamp11 drain11 pd11 RAMP11 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel11 vsig RS11 drain11 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst11 drain11 RR11 pd11 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode11 pd11 VSS 1.27p
xamp12 drain12 pd12 RAMP12 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel12 vsig RS12 drain12 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst12 drain12 RR12 pd12 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode12 pd12 VSS 1.27p
xamp13 drain13 pd13 RAMP13 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel13 vsig RS13 drain13 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst13 drain13 RR13 pd13 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode13 pd13 VSS 1.27p
xamp14 drain14 pd14 RAMP14 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel14 vsig RS14 drain14 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst14 drain14 RR14 pd14 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode14 pd14 VSS 1.27p
xamp15 drain15 pd15 RAMP15 VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel15 vsig RS15 drain15 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst15 drain15 RR15 pd15 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=127 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cphotodiode15 pd15 VSS 1.27p

* Loads, and clamps on the macro's VREF
* Sizes as in column_load and column_comparator, so VBP and VREF see the same devices.
xload vsig VBP VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 m=127 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclamp VSS VREF vsig VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=127 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Comparators, every device of column_comparator
* Sizes as in column_comparator, so VBN and VREF carry the same gates and kickback.
xpair_signal mirror vsig tail VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpair_reference stage VREF tail VSS sg13_lv_nmos w=2u l=1u ng=1 m=127 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmirror mirror mirror VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmirror_out stage mirror VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtail tail VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgain out stage VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink out VBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=127 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Comparator outputs' load
* 127 synchroniser inputs and their wires, 5 fF each.
cin_logic out VSS 0.64p

* Wire estimates
* 127 column lines of 30 fF each.
cw_vsig vsig VSS 3.81p
.ends
