* Row bench: one row converted by the whole circuit, logic co-simulated

* Included by scripts/row_bench.py after the models, the cells, the project's SPICE levels and the
* parameters win_signal, win_reset, the window code bits ws0..ws8 and wr0..wr8, the trim code bits t0..t4,
* the bias's settling allowance shift, and the model line of the co-simulated logic, row_logic.
* Row 5 is converted twice in window mode. The first row resets the pixel in the dark, light falls on it
* between the rows, and the second row is the one measured. Every instant of the sequence is shift later
* than the logic's own timing, so the bias has settled before the first row.

* Solve with KLU, as the bench-driven whole-circuit decks do
.option klu

.param period = 200n
.csparam half = {vdd / 2}
.param lsb = {0.3 / 512}
.param vstart = 0.45
.param vsignal = {vstart - win_signal * lsb}
.param vreset = {vstart - win_reset * lsb}
.param ilight = 240p
.param edge = 1n
.csparam period = {period}
.csparam shift = {shift}

* Supplies, ramped up over 1 us
* The run starts from zero with uic, because the operating point of 1,500 devices with co-simulated logic
* does not converge, and ngspice's fallback leaves nodes unsettled.
vdda vdda 0 pwl(0 0 1u {vdd})
vddb vddb 0 pwl(0 0 1u {vdd})
vddr vddr 0 pwl(0 0 1u {vdd})
vddo vddo 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})

* Bias current, 1 uA from a high-impedance source
ibias vddb ibias 1u
rbias vddb ibias 100meg

* Ramp start pad, driven by the tester through 5 kOhm
* The level changes only at the start of each ramp reset: the signal window, then V_START through the
* pixel reset, then the reset window.
vramp_pad vramp_source 0 pwl(0 {vsignal} {shift + 10.7u} {vsignal} {shift + 10.75u} {vstart} {shift + 24.1u} {vstart} {shift + 24.15u} {vreset}
+ {shift + 42.1u} {vreset} {shift + 42.15u} {vsignal} {shift + 47.7u} {vsignal} {shift + 47.75u} {vstart} {shift + 61.1u} {vstart} {shift + 61.15u} {vreset})
rramp_pad vramp_source vramp 5k

* Trim pins at the searched code, from the tester through 1 kOhm
vtrim4 trim4_source 0 pwl(0 0 1u {t4 * vdd})
vtrim3 trim3_source 0 pwl(0 0 1u {t3 * vdd})
vtrim2 trim2_source 0 pwl(0 0 1u {t2 * vdd})
vtrim1 trim1_source 0 pwl(0 0 1u {t1 * vdd})
vtrim0 trim0_source 0 pwl(0 0 1u {t0 * vdd})
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* Tester clock and controls
vclock clock_source 0 pulse(0 {vdd} 100n {edge} {edge} {period / 2 - edge} {period})
rclock clock_source clock 50
vreset_n reset_n_source 0 pwl(0 0 {shift + 4.55u} 0 {shift + 4.55u + edge} {vdd})
rreset_n reset_n_source reset_n 1k
vstart start_source 0 pwl(0 0 {shift + 5.05u} 0 {shift + 5.05u + edge} {vdd} {shift + 5.25u} {vdd} {shift + 5.25u + edge} 0
+ {shift + 42.05u} 0 {shift + 42.05u + edge} {vdd} {shift + 42.25u} {vdd} {shift + 42.25u + edge} 0)
rstart start_source start 1k
vone one_source 0 pwl(0 0 1u {vdd})
rone one_source one 1k
vzero zero_source 0 0
rzero zero_source zero 1k
vws8 ws8 0 {ws8 * vdd}
vws7 ws7 0 {ws7 * vdd}
vws6 ws6 0 {ws6 * vdd}
vws5 ws5 0 {ws5 * vdd}
vws4 ws4 0 {ws4 * vdd}
vws3 ws3 0 {ws3 * vdd}
vws2 ws2 0 {ws2 * vdd}
vws1 ws1 0 {ws1 * vdd}
vws0 ws0 0 {ws0 * vdd}
vwr8 wr8 0 {wr8 * vdd}
vwr7 wr7 0 {wr7 * vdd}
vwr6 wr6 0 {wr6 * vdd}
vwr5 wr5 0 {wr5 * vdd}
vwr4 wr4 0 {wr4 * vdd}
vwr3 wr3 0 {wr3 * vdd}
vwr2 wr2 0 {wr2 * vdd}
vwr1 wr1 0 {wr1 * vdd}
vwr0 wr0 0 {wr0 * vdd}

* Logic, co-simulated in Icarus
* Inputs: CLK, RST_N, START, ROW = 5, MODE = 0, WIN_EN = 1, WIN_SIGNAL, WIN_RESET, comparator.
aconvert_in [clock reset_n start zero one zero one zero one ws8 ws7 ws6 ws5 ws4 ws3 ws2 ws1 ws0
+ wr8 wr7 wr6 wr5 wr4 wr3 wr2 wr1 wr0 comparator]
+ [d_clock d_reset_n d_start d_row3 d_row2 d_row1 d_row0 d_mode d_win_en d_ws8 d_ws7 d_ws6 d_ws5 d_ws4 d_ws3 d_ws2 d_ws1 d_ws0
+ d_wr8 d_wr7 d_wr6 d_wr5 d_wr4 d_wr3 d_wr2 d_wr1 d_wr0 d_comparator] to_digital
.model to_digital adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
alogic [d_clock d_reset_n d_start d_row3 d_row2 d_row1 d_row0 d_mode d_win_en d_ws8 d_ws7 d_ws6 d_ws5 d_ws4 d_ws3 d_ws2 d_ws1 d_ws0
+ d_wr8 d_wr7 d_wr6 d_wr5 d_wr4 d_wr3 d_wr2 d_wr1 d_wr0 d_comparator]
+ [d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_row_reset d_ramp_reset d_ramp_hold] row_logic
aconvert_out [d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_row_reset d_ramp_reset d_ramp_hold]
+ [sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ row_reset ramp_reset ramp_hold] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Photodiodes: n-well junction capacitance, and light on row 5 between the rows
cphotodiode0 pd0 0 10f
cphotodiode1 pd1 0 10f
cphotodiode2 pd2 0 10f
cphotodiode3 pd3 0 10f
cphotodiode4 pd4 0 10f
cphotodiode5 pd5 0 10f
cphotodiode6 pd6 0 10f
cphotodiode7 pd7 0 10f
cphotodiode8 pd8 0 10f
cphotodiode9 pd9 0 10f
cphotodiode10 pd10 0 10f
cphotodiode11 pd11 0 10f
cphotodiode12 pd12 0 10f
cphotodiode13 pd13 0 10f
cphotodiode14 pd14 0 10f
cphotodiode15 pd15 0 10f
ilight pd5 0 pwl(0 0 {shift + 31u} 0 {shift + 31.01u} {ilight} {shift + 41u} {ilight} {shift + 41.01u} 0)

* Macro
xmacro vdda vddb vddr vddo vddd 0 ibias vramp trim4 trim3 trim2 trim1 trim0 ramp_reset ramp_hold row_reset
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 comparator nyacol

.ic v(pd5)=0.55

.control
save v(xmacro.xanalog.vbp) v(xmacro.xanalog.vbn) v(xmacro.xanalog.vref) v(xmacro.xanalog.sense) v(xmacro.xanalog.xcolumn.vsig)
+ v(pd5) v(comparator) v(xmacro.xanalog.line5) v(xmacro.xanalog.rs5) v(xmacro.xanalog.rr5) v(xmacro.xanalog.ramp) i(vdda) i(vddr)
* Limit the step to half a clock period, since the clock's edges set the step anyway
let stop = shift + 68u
tran 10n $&stop 0 100n uic
let vref_sense = v(xmacro.xanalog.vref) - v(xmacro.xanalog.sense)

* Second row's instants
let at_start = shift + 49.6u
let at_settled = shift + 60.9u
let at_signal = shift + 44.1u
let at_reset = shift + 63.1u
let at_select = shift + 42.1u
let before_select = at_select - 50n
let at_end = shift + 67u
let signal_end = at_signal + 18 * period
let reset_end = at_reset + 18 * period
let rs_from = shift + 44u
let rr_from = shift + 56u
let rr_to = shift + 60u

* Second row: photodiode with the line at V_START before the pixel reset, and after it
meas tran pd_at_start find v(pd5) at=$&at_start
meas tran pd_after_reset find v(pd5) at=$&at_settled
meas tran line_after_reset find v(xmacro.xanalog.line5) at=$&at_settled
* Second row: levels at each window start
meas tran pd_at_signal find v(pd5) at=$&at_signal
meas tran line_at_signal find v(xmacro.xanalog.line5) at=$&at_signal
meas tran pd_at_reset find v(pd5) at=$&at_reset
meas tran line_at_reset find v(xmacro.xanalog.line5) at=$&at_reset
meas tran trip_signal when v(comparator)=half rise=1 td=$&at_signal
meas tran trip_reset when v(comparator)=half rise=1 td=$&at_reset
* Crossing levels: the row line where the comparator trips, photodiode floating
meas tran vx_signal find v(xmacro.xanalog.line5) when v(comparator)=half rise=1 td=$&at_signal
meas tran vx_reset find v(xmacro.xanalog.line5) when v(comparator)=half rise=1 td=$&at_reset
* Column state at each window start, and VBP over the second row
meas tran vsig_at_signal find v(xmacro.xanalog.xcolumn.vsig) at=$&at_signal
meas tran vref_at_signal find v(xmacro.xanalog.vref) at=$&at_signal
meas tran vsig_at_reset find v(xmacro.xanalog.xcolumn.vsig) at=$&at_reset
meas tran vref_at_reset find v(xmacro.xanalog.vref) at=$&at_reset
meas tran vbp_high max v(xmacro.xanalog.vbp) from=$&at_select to=$&at_end
meas tran vbp_low min v(xmacro.xanalog.vbp) from=$&at_select to=$&at_end
let vbp_excursion_mv = (vbp_high - vbp_low) * 1000
print vbp_excursion_mv
* Shared references over the second row: VBP and VBN against their levels before it, and VREF minus the
* sense node over each conversion against its value where the window opens
meas tran vbp_before find v(xmacro.xanalog.vbp) at=$&before_select
meas tran vbp_row_high max v(xmacro.xanalog.vbp) from=$&at_select to=$&at_end
meas tran vbp_row_low min v(xmacro.xanalog.vbp) from=$&at_select to=$&at_end
meas tran vbn_before find v(xmacro.xanalog.vbn) at=$&before_select
meas tran vbn_row_high max v(xmacro.xanalog.vbn) from=$&at_select to=$&at_end
meas tran vbn_row_low min v(xmacro.xanalog.vbn) from=$&at_select to=$&at_end
meas tran vref_open_signal find vref_sense at=$&at_signal
meas tran vref_high_signal max vref_sense from=$&at_signal to=$&signal_end
meas tran vref_low_signal min vref_sense from=$&at_signal to=$&signal_end
meas tran vref_open_reset find vref_sense at=$&at_reset
meas tran vref_high_reset max vref_sense from=$&at_reset to=$&reset_end
meas tran vref_low_reset min vref_sense from=$&at_reset to=$&reset_end
meas tran rs_high_v max v(xmacro.xanalog.rs5) from=$&rs_from to=$&at_end
meas tran rr_high_v max v(xmacro.xanalog.rr5) from=$&rr_from to=$&rr_to
.endc
