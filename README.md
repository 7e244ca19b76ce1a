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

The table is the one that `make check` leaves in build/signoff/nyacol/spec/table.md, from the sign-off run of this release at the corners tt, ss and ff. Every figure is from the schematic (leaf cells netlisted from xschem, with the estimated wire loads of the SPICE levels). A row with no figure is not built yet or its run gave no value; signoff/pending says why for each. conversion_corners is open at ff and the FPN rows are open at ss, because their 16-code windows miss crossings there (doc/design_failures.md, section Open).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole-circuit row conversion, CDS code against the photodiode swing, typical | at least -5, at most 5 | -0.29958 | LSB | tt_1p20V_27C | -0.29958 | -0.29958 | met on the schematic |
| Whole-circuit row conversion, CDS code against the photodiode swing, every corner | at least -5, at most 5 |  | LSB |  |  |  | not measured |
| Whole-circuit row conversion at 1.0 V | at least -5, at most 5 | -0.65726 | LSB | tt_1p20V_27C vdd=1.0 | -0.65726 | -0.65726 | met on the schematic (stretch) |
| Pixel FPN after CDS and trim, dark, sigma about the column mean | at most 1.5 |  | LSB |  |  |  | not measured |
| Pixel FPN after CDS and trim, mid-scale, sigma about the column mean | at most 1.5 |  | LSB |  |  |  | not measured |
| Ramp full-scale gain error at the trim code that the model's search picks | at least -1.5, at most 1.5 | 0.60248 | % | ss_1p08V_0C | -0.40774 | 0.60248 | met on the schematic |
| Untrimmed slope deficit that the trim can correct | at least 20 | 21.592 | % | ff_1p32V_70C | 21.592 | 21.774 | met on the schematic |
| Untrimmed slope excess that the trim can correct | at least 20 | 21.082 | % | ff_1p32V_70C | 21.082 | 21.36 | met on the schematic |
| Lowest bootstrapped rs and rr level above VDD over a row, at 1.08 V | at least 0.6 | 0.80612 | V | ff_1p32V_70C vdd=1.08 | 0.80612 | 0.84141 | met on the schematic |
| Bootstrapped level droop over a 350 us row | at most 30 | 6.495 | mV | ff_1p32V_70C | 6.495 | 6.495 | met on the schematic |
| Ramp difference from near to far end of a 128-pixel row line at peak M_AMP current | at most 0.5 | 0.21525 | LSB | ss_1p08V_0C | 0.20427 | 0.21525 | met on the schematic |
| INL from photodiode voltage to CDS code about a best-fit line, all codes (model) | at most 2 |  | LSB |  |  |  | not measured |
| Power of one analog column | at most 2 | 0.60239 | uW | tt_1p20V_27C | 0.60239 | 0.60239 | met on the schematic |
| Power of the ramp generator, ramp buffer and bootstrap drivers together | at most 250 | 60.74 | uW | tt_1p20V_27C | 60.74 | 60.74 | met on the schematic |
| Ramp buffer loop phase margin in unity gain on the row line, the lower of before and after the row crosses | at least 60 | 75.556 | deg | ff_1p32V_70C | 75.556 | 80.591 | met on the schematic |
| Mid-scale CDS code, model minus transistors | at least -2, at most 2 |  | LSB |  |  |  | not measured |
| Self-checking logic bench failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| M_SEL current over I_LOAD at the end of the pixel reset, rs = rr = VDD + 0.6 V | at least 0.95 | 0.99539 |  | ss_1p08V_0C | 0.99539 | 0.99539 | met on the schematic |
| VSIG below VDD - 0.15 V at the end of the pixel reset, so the load stays saturated | at least 0 | 0.17582 | V | ss_1p08V_0C | 0.17582 | 0.17582 | met on the schematic |
| Highest ramp buffer input within 1 LSB of follower error | at least 0.55 | 0.68153 | V | ss_1p08V_0C | 0.68153 | 0.68153 | met on the schematic |

In the same run the row bench gave -0.30 LSB at tt and -0.81 LSB at ss, and no value at ff, so conversion_corners reads as not measured. The stretch rows of FPN print no figure yet. The sign-off verdict of this release is SIGNOFF OPEN.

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
