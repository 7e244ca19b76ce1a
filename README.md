# nyacol

nyacol is a 9-bit pulse-width-modulation readout for one pixel column of a 1.2 V always-on vision sensor on IHP SG13G2. Each pixel has three transistors and compares its own photodiode voltage with a falling ramp on the source of its amplifier (an in-pixel gate-common comparator). The column turns the crossing into a count, converts the signal and then the freshly reset level, and subtracts the two in logic (digital CDS). One LSB is 0.586 mV over a 0.3 V ramp span, and the macro works from 1.08 to 1.32 V and from 0 to 70 C.

This release is the first cut: every block is transistors on the kit, the whole column converts a row at the typical corner, and every row of the specification has its bench. Nothing is drawn yet.

## Block diagram

```
 IBIAS ──► bias ──VBN, VBP, VREF──────────────────────────────┐
              └─IBIAS_R─► ramp_generator ─RAMP─► ramp_buffer ─BUS─┐
 VRAMP ─────────────────►  (20 pF, 5-bit slope DAC)   ▲           │
 TRIM[4:0] ─────────────►                              SENSE       │
                                                       │           ▼
 SEL[r] ──► row_driver ─rs[r]─┐            ramp_select[r] ──LINE[r]─┐
 ROW_RESET & SEL[r] ► row_driver ─rr[r]─┐                          │
                                 ▼      ▼                          ▼
                         pixel[r] (M_RST, M_SEL, M_AMP)  ◄── ramp line of row r
                                 │ VSIG (16 pixels, one column)
                         column_load ── column_comparator ──► OUT ─► column_digital
 CLK, START, ROW, MODE, WIN_* ──► nyacol_ctrl (sequencer, 9-bit counter) ──► SEL, ROW_RESET, RAMP_RESET, RAMP_HOLD
                                                                       column_digital ──► SIGNAL, RESET, CDS, VALID
```

The 127 other columns of each row are a lumped load (spice/far_columns.spice), so the row drivers, row lines and ramp buffer carry a whole 128-column row in every whole-circuit run.

## Results

RESULTS_TABLE

## Blocks

| Block | File | Kind |
|---|---|---|
| pixel | cells/pixel.sch | xschem |
| column_load | cells/column_load.sch | xschem |
| column_comparator | cells/column_comparator.sch | xschem |
| row_driver | cells/row_driver.sch | xschem |
| ramp_select | cells/ramp_select.sch | xschem |
| ramp_generator | cells/ramp_generator.sch | xschem |
| ramp_buffer | cells/ramp_buffer.sch | xschem |
| bias | cells/bias.sch | xschem |
| column, far_columns, nyacol_analog, nyacol | spice/*.spice | SPICE levels with cw_* wire estimates |
| row_line | spice/row_line.spice | 16-segment row line for the row-line and loop benches |
| nyacol_ctrl, column_digital, nyacol_logic | rtl/*.sv | SystemVerilog |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDB, VDDR, VDDO | supply | column, bias, ramp with buffer and drivers, far columns (tie together in use; separate for measurement) |
| VDDD, VSS | supply | standard cells, ground |
| IBIAS | input | 1 uA into the macro |
| VRAMP | analog input | ramp start level, 0.45 V, source below 10 kOhm |
| TRIM[4:0] | input | slope DAC code, 12 by default |
| CLK, RST_N, START, ROW[3:0], MODE | logic inputs | clock (5 MHz), reset, start of a row, row address, 1 for one conversion without pixel reset |
| WIN_EN, WIN_SIGNAL[8:0], WIN_RESET[8:0] | logic inputs | window mode: each conversion counts 16 codes from its window code |
| SIGNAL[8:0], RESET[8:0], CDS[9:0], VALID | logic outputs | raw counts (511 where no crossing was seen), signal minus reset, valid for one clock |

A signal conversion that sees no crossing is brighter than full scale, so CDS reads 511 whatever the reset count is. In window mode a crossing outside its window reads 511 and is never clipped to the window's edge.

## Row sequence

A row takes select and ramp reset (10 clocks), the signal conversion (512 clocks plus 2 for the synchroniser, or 16 plus 2 in window mode), a ramp reset and 32 counts to the pixel reset level (42), the rr pulse and settling (25), a ramp reset (10), the reset-level conversion, and CDS (2). That is 1117 clocks (223 us) in normal mode, inside the 350 us row. In window mode the tester drives VRAMP to V_START minus the window code during each conversion's ramp reset and holds it at V_START through the pixel reset.

## Using the project

You need the tools of the machine image: ngspice with XSPICE and Icarus co-simulation (d_cosim), xschem, Icarus Verilog, Yosys, Python 3 and the IHP SG13G2 kit under PDK_ROOT. You also need `signoff`, the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | netlists the cells, compiles the logic and converts one row at typical, printing the reset, signal and CDS codes |
| `make test` | unit tests of the measurement scripts and the logic cases |
| `make check` | the tests, then `signoff run` on each configuration in signoff/ |
| `bash .ci/run` | what CI runs: installs packages, builds from source, `make check`, and prints each bench's wall time |

While working on one bench, run `signoff sim signoff/nyacol.toml BENCH --corner tt_1p20V_27C`.

## Verification

signoff/nyacol.toml includes the locked limits (signoff/nyacol.limits.toml, never edited here), lists the leaf cells and adds a bench for every row. The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, wcs passives) and ff (1.32 V, 70 C, bcs passives).

| Bench | Circuit | Figures |
|---|---|---|
| row | whole circuit, logic co-simulated in Icarus, window mode, mid-scale pixel (scripts/row_bench.py) | cds_error_lsb, logic codes against trip-instant codes, reset level |
| fpn_dark, fpn_mid | whole circuit driven at the sequencer's timing, 16 pixels (scripts/fpn_bench.py) | sigma_lsb, sigma_raw_lsb, mean_shift_lsb |
| ramp_trim | ramp generator, trim search at 27 C and 1.2 V, then the corner | gain_error_pct, cover_low_pct, cover_high_pct, linearity_lsb |
| boost, boost_droop | row driver on a 128-pixel line | margin_v, droop_mv, static_current_na, forward_bias_v |
| rowline | buffer on the 16-segment line with pixel-and-load copies | drop_lsb, load_step_lsb |
| buffer_loop | buffer loop broken in ac, before and after the row crosses | phase_margin_deg |
| buffer_range | buffer DC sweep | input_top_v |
| power | whole circuit over a 350 us row (scripts/power_bench.py) | column_uw, drivers_uw |
| pixel | one pixel with load and comparator | sel_current_ratio, vsig_margin_v, coupling_k |

Photodiodes are bench models, a photocurrent and 10 fF of n-well junction capacitance. Light is off during conversions. Whole-circuit runs start from zero with uic and ramp their supplies, because their operating point does not converge. ngspice's transient runs are noiseless, so no figure here includes temporal noise.

doc/design_review.rst holds the plan's review and where each finding is tested, and doc/design_failures.md the failures met while designing.
