# nyacol

nyacol is a 9-bit pulse-width-modulation readout for one pixel column of a 1.2 V always-on vision sensor on IHP SG13G2. Each pixel has three transistors and compares its own photodiode voltage with a falling ramp on the source of its amplifier (an in-pixel gate-common comparator). The column turns the crossing into a count, converts the signal and then the freshly reset level, and subtracts the two in logic (digital CDS). One LSB is 0.586 mV over a 0.3 V ramp span, and the macro works from 1.08 to 1.32 V and from 0 to 70 C.

Every block is transistors on the kit. The whole column converts a row at every corner, and its pixel FPN is measured at ss over three mismatch samples. The 16-pixel column with its load and comparator is drawn by a script, passes DRC and LVS, and its capacitance-only extraction is what every whole-circuit bench simulates. A real-number SystemVerilog model takes its parameters from block runs at each corner and agrees with the whole circuit, the production trim runs on that model, and the logic is checked around the model and runs through the stock OpenROAD flow to a routed block. doc/datasheet.md is the user's datasheet.

## Block diagram

```
 IBIAS ──► bias ──VBN, VBP──────────────────────────────────────────────┐
   │          ├─REPLICA (M_AMP in reset on SENSE)─► reference_follower ─VREF┐
   │          ├─VBN_BUFFER─► ramp_buffer, park_level, reference_follower │ │
   │          └─IBIAS_R─► ramp_generator ─RAMP─► ramp_buffer ─BUS──┐    │ │
   │  VRAMP ───────────►  (20 pF, 5-bit slope DAC)    ▲            │    │ │
   │  TRIM[4:0] ───────►                         SENSE│            ▼    │ │
   └─► park_level ─PARK─────────────────────────► ramp_select[r] ─LINE[r]
 no SEL ──► ramp_select (idle) closes BUS to SENSE between rows     │    │ │
 SEL[r] ──► row_driver ─rs[r]─┐                                    │    │ │
 ROW_RESET & SEL[r] ► row_driver ─rr[r]─┐                          │    │ │
                                ▼       ▼                          ▼    ▼ ▼
                       pixel[r] (M_RST, M_SEL, M_AMP) ◄──── ramp line of row r
                                │ VSIG (16 pixels, 2 dummies, one drawn column)
                      column_load ── column_comparator ──► OUT ─► column_digital
 CLK, START, ROW, MODE, WIN_* ──► nyacol_ctrl (sequencer, 9-bit counter) ──► SEL, ROW_RESET, RAMP_RESET, RAMP_HOLD
                                                                column_digital ──► SIGNAL, RESET, CDS, VALID
```

The 127 other columns of each row are one lumped copy of every device of a column (spice/far_columns.spice), pixels, loads, clamps and comparators, each kit device with m = 127. The row drivers, row lines, ramp buffer and the shared references VBN, VBP and VREF so carry the load and the kickback of a whole 128-column row deciding at once in every whole-circuit run.

## Column state

Two conversions read the same code only if they start from the same column state, so the column references follow the pixel and not the supply.

| Node | How it is set |
|---|---|
| VREF | a replica of M_AMP in reset (16 copies at four times I_LOAD) on the selected line's sense node, so it sits n U_T ln 4 (45 to 57 mV) below the pixel's reset level and follows the line, the process and the temperature. reference_follower, a two-stage follower at 6.6 uA, copies the replica's level onto VREF, so the 128 comparators' pairs and clamps no longer pull it while they swing and decide together. The replica's own current through the sense switch stays 0.6 uA |
| VBN | ten 1u/2u diode units at 3 uA with 20 pF of cap_cmim to VSS, for the 128 comparators' tails and sinks alone. A row deciding together kicks it by about 10 mV |
| VBN_BUFFER | a diode of its own on the same turnaround, for the ramp buffer, park_level and the reference follower, so a row's decisions do not move the ramp buffer's bias and the row line with it |
| VBP | the load reference at 4.8 uA (32 load copies) with 20 pF of cap_cmim to VDD, so a row's swing moves it by about 1 mV and it recovers in about 0.15 us |
| ramp bus between rows | a seventeenth ramp select, on while no SEL is (a NOR of the 16 selects in standard cells), ties BUS to SENSE, so the ramp buffer's loop stays closed between rows and a select no longer pulls the parked line toward 0 V |
| idle row lines | park_level, a follower on a diode stack at 0.53 to 0.59 V, 0.17 uA, independent of VRAMP |
| VSIG | no precharge. A 0.5u/0.5u PMOS from VSIG to VSS with its gate on VREF clamps it about 0.4 V above VREF while M_AMP is off, so M_AMP's drain stays near 0.9 V at ff and its thin gate oxide leaks six times less into the photodiode. The clamp is off in the pixel reset and at the trip |

## Ramp chain

| Block | How it is set |
|---|---|
| ramp_generator | the 16:1 discharge mirror is 1u/16u, with a lower gm/Id and more area than 4u/4u, so the trim absorbs its mismatch at 27 C and 1.2 V and little of it drifts to the other corners |
| bias, ramp branch | IBIAS_R's copy of the input diode has its drain held at the diode's own by a small PMOS amplifier on its cascode gate, whose tail hangs on the turnaround and not on VBP |
| ramp_buffer | a two-stage Miller op-amp with its NMOS mirror load cascoded and its output sink at 90u/2u, near weak inversion, so the sink stays saturated down to the ramp's 0.15 V and the follower range reaches 0.13 V at ff (buffer_range, signoff sim run). The line sits 0.14 mV higher against the ramp while a dark row's current flows (plain runs of the buffer_range deck at ff) |

## Results

The table is the one that `make check` leaves in build/signoff/nyacol/spec/table.md, from the CI run of this release (`bash .ci/run` on a fresh clone with an empty HOME), at the corners tt, ss and ff. Every whole-circuit bench (row, row_gap, fpn_dark, fpn_mid, window, history, trim_rows, model_match, power) simulates the drawn column from its capacitance-only extraction with the other blocks as schematics. signoff labels such a mixed netlist "schematic" in its Status column. The block benches are schematics, and the model rows run the real-number model on parameters from block runs at the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole-circuit row conversion, CDS code against the row-line levels at the two comparator trips, typical | at least -5, at most 5 | -0.96085 | LSB | tt_1p20V_27C | -0.96085 | -0.96085 | met on the schematic |
| Whole-circuit row conversion, CDS code against the row-line levels at the two comparator trips, every corner | at least -5, at most 5 | -0.96085 | LSB | tt_1p20V_27C | -0.96085 | 0.48717 | met on the schematic |
| Whole-circuit row conversion at 1.0 V | at least -5, at most 5 | 1.6488 | LSB | tt_1p20V_27C vdd=1.0 | 1.6488 | 1.6488 | met on the schematic (stretch) |
| Pixel FPN after CDS and trim, dark, sigma about the column mean | at most 1.5 | 0.44721 | LSB | ss_1p08V_0C sample 2 | 0.34157 | 0.44721 | met on the schematic |
| Pixel FPN after CDS and trim, mid-scale, sigma about the column mean | at most 1.5 | 0.57735 | LSB | ss_1p08V_0C sample 1 | 0.34157 | 0.57735 | met on the schematic |
| fpn_dark_stretch | at most 0.75 | 0.44721 | LSB | ss_1p08V_0C sample 2 | 0.34157 | 0.44721 | met on the schematic (stretch) |
| fpn_mid_stretch | at most 0.75 | 0.57735 | LSB | ss_1p08V_0C sample 1 | 0.34157 | 0.57735 | met on the schematic (stretch) |
| Pixel FPN before CDS, dark (printed) | no limit | 0.80623 | LSB | ss_1p08V_0C sample 1 | 0.80623 | 0.88506 | measured on the schematic (stretch) |
| Pixel FPN before CDS, mid-scale (printed) | no limit | 0.85635 | LSB | ss_1p08V_0C sample 1 | 0.68007 | 0.85635 | measured on the schematic (stretch) |
| Shift of the column mean CDS code, dark (printed) | no limit | 0.068195 | LSB | ss_1p08V_0C sample 1 | -0.082235 | 0.068195 | measured on the schematic (stretch) |
| Shift of the column mean CDS code, mid-scale (printed) | no limit | 0.79986 | LSB | ss_1p08V_0C sample 1 | 0.64562 | 0.79986 | measured on the schematic (stretch) |
| Ramp full-scale gain error at the trim code that the model's search picks | at least -1.5, at most 1.5 | -1.025 | % | ff_1p32V_70C | -1.025 | 0.15214 | met on the schematic |
| Untrimmed slope deficit that the trim can correct | at least 20 | 21.703 | % | ff_1p32V_70C | 21.703 | 21.814 | met on the schematic |
| Untrimmed slope excess that the trim can correct | at least 20 | 21.243 | % | ff_1p32V_70C | 21.243 | 21.401 | met on the schematic |
| Lowest bootstrapped rs and rr level above VDD over a row, at 1.08 V | at least 0.6 | 0.80494 | V | ff_1p32V_70C vdd=1.08 | 0.80494 | 0.84022 | met on the schematic |
| Bootstrapped level droop over a 350 us row | at most 30 | 6.494 | mV | ff_1p32V_70C | 6.494 | 6.494 | met on the schematic |
| Ramp difference from near to far end of a 128-pixel row line at peak M_AMP current | at most 0.5 | 0.21504 | LSB | ss_1p08V_0C | 0.20425 | 0.21504 | met on the schematic |
| INL from photodiode voltage to CDS code about a best-fit line, all codes (model) | at most 2 | 1.3005 | LSB | ff_1p32V_70C | 0.8637 | 1.3005 | met on the schematic |
| Power of one analog column | at most 2 | 0.81242 | uW | tt_1p20V_27C | 0.81242 | 0.81242 | met on the schematic |
| Power of the ramp generator, ramp buffer and bootstrap drivers together | at most 250 | 202.88 | uW | tt_1p20V_27C | 202.88 | 202.88 | met on the schematic |
| Ramp buffer loop phase margin in unity gain on the row line, the lower of before and after the row crosses | at least 60 | 84.179 | deg | ff_1p32V_70C | 84.179 | 90.188 | met on the schematic |
| Mid-scale CDS code, model minus transistors | at least -2, at most 2 | 2 | LSB | ss_1p08V_0C | -1 | 2 | met on the schematic |
| Self-checking logic bench failures | at most 0 | 0 |  | tt_1p20V_27C | 0 | 0 | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt_1p20V_27C | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 9.706 | ns | tt_1p20V_27C | 9.706 | 9.706 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1105 | ns | tt_1p20V_27C | 0.1105 | 0.1105 | met |
| Routing and DRC violations after the stock flow | at most 0 | 0 |  | tt_1p20V_27C | 0 | 0 | met |
| M_SEL current over I_LOAD at the end of the pixel reset, rs = rr = VDD + 0.6 V | at least 0.95 | 0.99535 |  | ss_1p08V_0C | 0.99535 | 0.99535 | met on the schematic |
| VSIG below VDD - 0.15 V at the end of the pixel reset, so the load stays saturated | at least 0 | 0.17512 | V | ss_1p08V_0C | 0.17512 | 0.17512 | met on the schematic |
| Highest ramp buffer input within 1 LSB of follower error | at least 0.55 | 0.68848 | V | ss_1p08V_0C | 0.68848 | 0.68848 | met on the schematic |
| Ramp generator drain-hold loop phase margin, the lowest of the ramp's top, middle and bottom | at least 60 | 77.833 | deg | ff_1p32V_70C | 77.833 | 79.39 | met on the schematic |
| Reference follower loop phase margin on the row's 128 comparator inputs, the lowest of the ramp's top, middle and bottom, before and after the row crosses | at least 60 | 63.899 | deg | ff_1p32V_70C | 63.899 | 68.109 | met on the schematic |
| Spread of one pixel's CDS code with its crossings 2, 4, 8 and 12 codes into the window | at most 1 | 0.37465 | LSB | ff_1p32V_70C | 0.2385 | 0.37465 | met on the schematic |
| Reset code after a saturated photodiode minus the reset code after a dark one | at least -0.5, at most 0.5 | -0.00425 | LSB | ff_1p32V_70C | -0.00425 | -0.0007 | met on the schematic |
| One pixel's reset code with the other 127 columns saturated minus with them dark | at least -0.5, at most 0.5 | -0.1435 | LSB | ss_1p08V_0C | -0.1435 | 0.083 | met on the schematic |
| One pixel's dark CDS code with the other 127 columns saturated minus with them dark | at least -0.5, at most 0.5 | -0.478 | LSB | ff_1p32V_70C | -0.478 | 0.2155 | met on the schematic |
| One pixel's CDS code after a normal row's 127 us gap minus after a 12 us gap | at least -0.5, at most 0.5 | 0.1134 | LSB | tt_1p20V_27C | 0.1134 | 0.1134 | met on the schematic |
| Trim's MODE = 1 conversion from VRAMP = 0.20 V after the pixel reset at 0.22 V: codes into the conversion where it trips | at least 2 | 22.276 |  | ff_1p32V_70C temp=27 vdd=1.2 | 22.276 | 49.453 | met on the schematic |
| Trim's count difference on the whole circuit at the searched code, less the model's | at least -1, at most 1 | 1 | counts | tt_1p20V_27C temp=27 vdd=1.2 | 0 | 1 | met on the schematic |
| Level of the idle row lines | at least 0.45, at most 0.6 | 0.58853 | V | ff_1p32V_70C | 0.52834 | 0.58853 | met on the schematic |
| Crossing of a pixel reselected after 5.25 ms idle minus after 20 us idle | at least -4, at most 4 | -3.8153 | LSB | tt_1p20V_27C | -3.8153 | -1.5845 | met on the schematic |
| Ramp full-scale gain error with the slope DAC's own mismatch, three fixed-seed samples | at least -1.5, at most 1.5 | -0.80822 | % | ff_1p32V_70C sample 1 | -0.80822 | 0.10849 | met on the schematic |

The drawn column alone (signoff/column.toml, `make check`) signs off with SIGNOFF PASS: zero DRC errors in the kit's deck, LVS match, 10.0 um by 195.5 um, and column_fpn_dark 0.25 to 0.34 LSB at ss over three samples. Its planted layout fault (pixel 7's VSIG via left out) fails LVS.

The macro's run ends SIGNOFF PASS, with every row met with the far comparators in, among them the model's INL (0.86 to 1.30 LSB), its agreement with the whole circuit (-1 to +2 LSB), banding_reset (-0.14 to +0.08 LSB), banding_cds (-0.48 to +0.22 LSB) and the trim's two rows on the whole circuit (their count difference within 0 to +1 count of the model's at tt, ss and ff). The three planted faults in tests/faults (the row driver's well switch on VDD, the inverted trim bit 3 in the ramp generator and the synchroniser cleared low in the logic) each fail the row that guards them. signoff/ramp_generator.toml and signoff/ramp_buffer.toml end SIGNOFF OPEN, because those two blocks are not drawn yet and their own rows and layouts stand in signoff/pending as not built. signoff/pending also lists one item of the project's own, CI's time (not met, see Bench wall times).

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
| park_level | cells/park_level.sch | xschem |
| column | spice/column.spice, layout/column.py | SPICE level, drawn and extracted |
| far_columns, nyacol_analog, nyacol | spice/*.spice | SPICE levels with cw_* wire estimates |
| row_line | spice/row_line.spice | 16-segment row line for the row-line and loop benches |
| nyacol_ctrl, column_digital, nyacol_logic | rtl/*.sv | SystemVerilog |
| nyacol_model | model/nyacol_model.sv | SystemVerilog real-number model around the product logic |

## Layout

layout/column.py places the kit's PCells and draws every wire by coordinates. `make layout` writes build/gds/column.gds, and `make layout-png` also renders doc/column_layout.png.

![Column layout, generated by layout/column.py](doc/column_layout.png)

| Item | As drawn |
|---|---|
| Cell | 10.0 um by 195.5 um |
| Pixels | 16 at a 10 um pitch, one dummy at each end, all in one orientation, the photodiode area left free |
| Lines | VSIG and VSS on Metal2 along the column; rs, rr, VDD and the biases on Metal3 across it; each ramp line on TopMetal1, 3 um wide |
| Readout | comparator (pair as A B B A fingers with a dummy at each end), VSIG clamp and load below the array |
| Ports | labelled on metal in the order of spice/column.spice |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDB, VDDR, VDDO | supply | column, bias, ramp with buffer and drivers, far columns (tie together in use; separate for measurement) |
| VDDD, VSS | supply | standard cells, ground |
| IBIAS | input | 1 uA into the macro |
| VRAMP | analog input | ramp start level, 0.45 V, source below 10 kOhm |
| TRIM[4:0] | input | slope DAC code, set by the trim procedure; every whole-circuit bench runs the search for its part and converts at the code it picks |
| CLK, RST_N, START, ROW[3:0], MODE | logic inputs | clock (5 MHz), reset, start of a row, row address, 1 for one conversion without pixel reset |
| WIN_EN, WIN_SIGNAL[8:0], WIN_RESET[8:0] | logic inputs | window mode: each conversion counts 16 codes from its window code |
| SIGNAL[8:0], RESET[8:0], CDS[9:0], VALID | logic outputs | raw counts (511 where no crossing was seen), signal minus reset, valid for one clock |

A signal conversion that sees no crossing is brighter than full scale, so CDS reads 511 whatever the reset count is. In window mode a crossing outside its window reads 511 and is never clipped to the window's edge.

## Row sequence

A row takes select and ramp reset (10 clocks), the signal conversion (512 clocks plus 2 for the synchroniser, or 16 plus 2 in window mode), a ramp reset and 32 counts to the pixel reset level (42), the rr pulse and settling (25), a ramp reset (10), the reset-level conversion, and CDS (2). That is 1117 clocks (223 us) in normal mode, inside the 350 us row. In window mode the tester drives VRAMP to V_START minus the window code during each conversion's ramp reset and holds it at V_START through the pixel reset. Wait 10 us after power-up before the first row, while the decouplings of VBN and VBP charge. The row bench prints when the shared references have settled (bias_settle_us) and fails where that is later than the benches' first row at 10.1 us.

## Logic flow

`make flow` runs nyacol_logic through the stock OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2) on two threads, from synthesis to a routed and filled block in build/flow, and prints the three figures of the flow bench. Under signoff the same script works in the run's own folder. It stops with the reason when a step fails, a report is missing or a figure cannot be read.

| File | What it holds |
|---|---|
| flow/config.mk | the flow's settings |
| flow/constraint.sdc | clock, derates, port delays and the comparator's bound |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks on the cells' grid and the global router's layer adjustment |
| flow/final_slack.tcl | each corner's worst setup and hold slack, run after the flow's final report |
| scripts/flow_bench.py | runs the steps and reads the final reports |

| Setting | Value | Why |
|---|---|---|
| clock | 200 ns (5 MHz) | the macro's clock |
| CORNERS | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), the kit's Liberty | the flow repairs both corners in one run |
| derate | 0.95 early, 1.05 late | on cells and nets |
| tester ports | 40 ns max and 0 ns min, against clk | inputs and outputs on the tester's clock |
| comparator | 10 ns max to the first synchroniser stage, no hold check | asynchronous to clk |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair with some to spare |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 50 um | the Liberty's fanout limit of 8 holds on the clock tree too |
| tracks, layer adjustment | 0.48 um by 0.42 um on Metal1 to Metal5, 0.3 | the platform's tracks miss the cells' grid |
| FILL_CELLS | fillers only | no decap cells after detailed routing |

From `signoff sim signoff/nyacol.toml flow --corner tt_1p20V_27C` on two threads (93 s for the flow):

| Figure | Value |
|---|---|
| setup_slack_ns | 9.6855 (the comparator's 10 ns bound; clocked paths have 157.6 ns) |
| hold_slack_ns | 0.1192 (fast corner) |
| route_violations | 0 |
| die | 181.2 um by 181.2 um, 623 cells with 73 registers and 145 repair buffers, fill aside |

## Model

model/nyacol_model.sv is the macro as its equations around the product logic (rtl/*.sv). The ramp follows dV_R/dt = -S(V_R) from the level that VRAMP set at its last ramp reset, with S(V) = S0 + S1 (V_START - V) at the TRIM code. The line at column position x is V_R - D x. A pixel trips where the line passes V_X(V_PD) = a0 + a1 V_PD + a2 V_PD^2, and a pixel reset leaves V_X at the held line level plus the reset residue R. The comparator rises t_comp after the crossing, and the logic's synchroniser adds two periods, so a conversion stores w + floor((t_X + t_D)/T) with t_D = t_comp + 2T.

V_PD is the photodiode's level with M_AMP off, read with the line at 0.75 V and 0.65 V and carried to V_START along that coupling. A level read at V_START itself includes the inversion charge of a pixel that already conducts there, which bent the crossing curve by up to 25 LSB near the dark end (doc/design_failures.md, Model).

scripts/model_parameters.py runs the block simulations at the bench's corner: the ramp generator and buffer on the 16-segment row line (S0, S1, D), 16 floating-photodiode copies of the drawn pixel with load and comparator on a bench ramp (a0, a1, a2, t_comp), and two pixel resets (R at the pixel reset level and at the trim's, each on a line driven through the ramp buffer with the row's other 127 pixels lumped on it, taken against the line as held through the reset). benches/model_tester.sv holds the clock, pins and VRAMP around the model for the model's benches.

| Bench file | What it does |
|---|---|
| benches/model_sweep_tb.sv | converts a photodiode stepped over every code, or one given level |
| benches/trim_procedure_tb.sv | the production trim search, and the sweep of the untrimmed slope |
| benches/logic_tb.sv | the logic cases, checked against the model's equations |
| benches/logic_reset_tb.sv | unknown outputs after reset |

## Using the project

You need the tools of the machine image: ngspice with XSPICE and Icarus co-simulation (d_cosim), xschem, Icarus Verilog, Yosys, OpenROAD with its flow scripts (ORFS at FLOW_HOME, /opt/orfs/flow by default), KLayout's Python module ($PYTHON_EXE), Magic and Netgen (through signoff), Python 3 and the IHP SG13G2 kit under PDK_ROOT. You also need `signoff`, the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | netlists the cells, compiles the logic and converts one row at typical, printing the simulated time reached every 30 s and then the reset, signal and CDS codes |
| `make layout` | draws the column into build/gds/column.gds |
| `make test` | unit tests of the measurement scripts and the logic cases |
| `make check` | the tests, then `signoff run` on each configuration in signoff/ |
| `make flow` | runs the logic through the stock OpenROAD flow into build/flow and prints its slack and routing figures |
| `make full-row` | one pixel converted by a full 512-code row and by a window row at typical (outside CI) |
| `make crossings` | the shortest bench of each block at the crossing corners, written to doc/crossings.md (outside CI) |
| `python3 scripts/model_parameters.py` | the real-number model's parameters at typical from block runs: ramp slope and bend on the row line, line drop, crossing fit, comparator delay, reset residues and the slope of each trim code (outside CI) |
| `make plots` | runs the ramp and the bootstrapped row line at typical and draws doc/ramp.png and doc/row_line.png (outside CI, needs a Python with matplotlib, PLOT_PYTHON) |
| `make signoff-plots` | draws doc/transfer.png and doc/fpn.png from the sign-off run that `make check` leaves in build/signoff |
| `bash .ci/run` | what CI runs: installs packages, builds from source, `make check`, and prints each bench's wall time |

While working on one bench, run `signoff sim signoff/nyacol.toml BENCH --corner tt_1p20V_27C`.

## Verification

signoff/nyacol.toml includes the locked limits (signoff/nyacol.limits.toml, never edited here), lists the leaf cells and the drawn column, and adds a bench for every row. signoff/column.toml includes signoff/column.limits.toml and holds the drawn column alone. The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, wcs passives) and ff (1.32 V, 70 C, bcs passives). Every run sets chgtol=1e-15, because the default lets the charge that M_RST injects into a 10 fF photodiode move with the time step, and the whole-circuit runs solve with KLU, which gave the same trips as ngspice's default solver in 12% less time. The block benches keep the default solver, because with KLU the ramp trim bench's operating point failed in one mismatch sample.

| Bench | Circuit | Figures |
|---|---|---|
| row | the idle macro from power-up, then the whole circuit with the logic co-simulated in Icarus, window mode, mid-scale pixel (scripts/row_bench.py) | bias_settle_us, cds_error_lsb, logic codes against trip-instant codes, reset level, VSIG and VREF at each window start, VBP's excursion |
| row_gap | the row bench's pixel after a 12 us gap and after a normal row's 127 us gap, no row selected in between, logic out of the run (scripts/row_bench.py gap) | gap_cds_lsb, the bus, the sense node and the line at each select |
| fpn_dark, fpn_mid | whole circuit driven at the sequencer's timing, 16 whole previous rows then 16 converted rows (scripts/fpn_bench.py) | sigma_lsb, sigma_fine_lsb (from the trip instants as fractional codes), sigma_raw_lsb, mean_shift_lsb, each pixel's V_PD and VSIG |
| window | one pixel with its crossings 2, 4, 8 and 12 codes into its windows, each row after a previous row like the scout's (scripts/column_cases.py) | window_spread_lsb |
| history | reset after a saturated photodiode, and a pixel with its row's far columns dark and then saturated | lag_lsb, banding_reset_lsb, banding_cds_lsb |
| trim_rows | one trial of the production trim at the searched code on the whole circuit, at 27 C and 1.2 V of each process: the trial before's MODE = 1 conversion from 0.20 V, the tester's 50 us wait, a full row that resets a dark pixel at VRAMP = 0.22 V and converts it from 0.45 V, then a MODE = 1 conversion from 0.20 V (scripts/column_cases.py trim) | difference_error_counts (the two counts' difference less the model's), trim_low_code, the drain-hold loop's error over the wait |
| idle | two pixels reselected after 5.25 ms and after 20 us on parked lines | idle_shift_lsb, drift_mv_per_ms |
| park | park_level holding 15 idle lines, one line deselected | park_v, park_current_ua, settle_us |
| ramp_trim | ramp generator with IBIAS_R sunk by the bias cell: slopes of the trim bits and the reset residues at 27 C and 1.2 V, the trim search on the model (benches/trim_procedure_tb.sv), then the transistor ramp at the corner with the picked code (also three mismatch samples; scripts/ramp_trim_bench.py) | trim_code, d_code_diff, d_next_diff, swept_gain_error_worst_pct, gain_error_pct, cover_low_pct, cover_high_pct, linearity_lsb |
| model_inl | the model's block runs at the corner (ramp generator and buffer on the row line, 16 floating-photodiode copies of the drawn pixel with load and comparator, pixel resets), then the model over every code (scripts/model_bench.py) | inl_lsb, dnl_lsb, the five parameters |
| model_match | the same block runs, then the whole circuit converting the row bench's mid-scale pixel, and the model at that pixel's photodiode level | midscale_error_lsb |
| logic | the product logic inside the model, every case checked against the model's equations (benches/logic_tb.sv), and the reset test (benches/logic_reset_tb.sv), in Icarus | failures, reset_unknowns |
| noise | .noise of the pixel in reset and of the pixel, load and comparator at the crossing (no row uses it, so `signoff run` skips it; run it with `signoff sim`) | reset_noise_lsb, trip_noise_lsb, temporal_noise_lsb |
| ramp_loop | the ramp generator's drain-hold loop broken in ac at three ramp levels | phase_margin_deg |
| reference_loop | the reference follower's loop broken at FB in ac, on one comparator and the far columns' 127, with the row line at three levels, before and after the row crosses | phase_margin_deg |
| references | two copies of one row, each with its own bias, ramp buffer, measured column and lumped far columns; the far comparators decide with the measured one in one copy and never in the other (printed only, as the history bench holds the banding rows) | banding_lsb, VBN, VBP and VREF at the trip |
| boost, boost_droop | row driver on a 128-pixel line | margin_v, droop_mv, static_current_na, forward_bias_v |
| rowline | buffer on the 16-segment line with pixel-and-load copies | drop_lsb, load_step_lsb |
| buffer_loop | buffer loop broken in ac, before and after the row crosses | phase_margin_deg |
| buffer_range | buffer input swept as a slow transient | input_top_v |
| power | whole circuit over a 350 us row (scripts/power_bench.py) | column_uw, drivers_uw |
| pixel | one pixel with load and comparator | sel_current_ratio, vsig_margin_v, coupling_k |
| flow | the logic through the stock OpenROAD flow at the slow and fast Liberty corners (scripts/flow_bench.py) | setup_slack_ns, hold_slack_ns, route_violations |
| column_fpn | the drawn column alone, lines from bench sources, dark (scripts/column_fpn.py) | sigma_lsb |

Every whole-circuit bench first runs the trim search for its part (the ramp generator's code slopes and the reset residues at 27 C and 1.2 V of its process and mismatch sample, then the model's search, as ramp_trim does), converts at the code that the search picks and prints it as trim_code. Every whole-circuit bench also prints vbp_deviation_mv and vbn_deviation_mv, the largest deviations of VBP and VBN during a row from their levels just before it, and vref_deviation_mv, the largest deviation of VREF minus the sense node during a conversion from its value where the window opens.

Each whole-circuit bench places its 16-code windows on the macro itself: pixel copies give an estimate, the macro is run once with 64-code windows opening 32 codes above it, and each window then opens 8 codes above the crossing found there. The scout's run takes reltol=3e-4, as the FPN runs do, because it only places windows. Photodiodes are bench models, a photocurrent and 10 fF of n-well junction capacitance. Light is off during conversions. Whole-circuit runs start from zero with uic and ramp their supplies, because their operating point does not converge. ngspice's transient runs are noiseless, so no figure here includes temporal noise.

The row bench copies the compiled logic into its run folder and gives d_cosim the file's name there, because ngspice lowers the case of the whole deck, d_cosim's file name too, and an absolute path with capitals does not open. ngspice 45 then waits for ever instead of stopping, so the bench runner stops any run whose log already shows a complaint and fails its bench.

### Bench wall times

From the CI run of this release (`bash .ci/run` on a fresh clone, 8 cores with up to 8 runs at once, 30.4 minutes in all):

| Bench | Runs | Wall time of one run |
|---|---|---|
| fpn_dark, fpn_mid | 3 samples each at ss | 18.3 to 19.7 min |
| window | tt, ss, ff | 8.5 to 8.7 min |
| row | tt, ss, ff and tt at 1.0 V | 6.8 to 7.0 min |
| history | tt, ss, ff | 6.8 to 7.1 min |
| row_gap | tt | 3.7 min |
| model_match | tt, ss, ff | 2.9 to 3.1 min |
| trim_rows | tt, ss and ff at 27 C, 1.2 V | 2.6 to 2.8 min |
| power | tt | 2.4 min |
| flow | one run on two threads | 1.8 min |
| model_inl | tt, ss, ff | 1.0 to 1.1 min |
| column_fpn (signoff/column.toml) | 3 samples at ss | 0.5 to 0.6 min |
| ramp_trim | tt, ss, ff and 3 samples at each | 28 to 35 s |
| idle, park, boost, boost_droop, ramp_loop, reference_loop, buffer_range, buffer_loop, rowline, pixel, logic | their corners | 0 to 16 s |

The runs take 226 minutes of one core (13451 s of simulation in signoff/nyacol.toml and 99 s in signoff/column.toml), and CI took 30.4 minutes on 8 cores. Both are above the project's targets of 200 minutes of one core, so that CI also finishes on a 2-core machine, and 30 minutes on 8 cores, and CI's time stands in signoff/pending as not met. The window scouts of this release run at reltol=3e-4 and took 86 s each on average, 1641 s in all over 19 scouts, against 93 to 130 s each at reltol=1e-4 in the faster CI run of the release before. This is the first recorded attempt at CI's time. A second CI run, on a fresh clone of the last commit (which changes only text after the run above), printed the same table and took 37.7 minutes and 280 minutes of one core (16626 s and 93 s of simulation). trim_rows takes three runs of about 2.7 minutes where trim_start took two runs of 1.7 to 2.6 minutes. The two CI runs of the release before, of one design and one set of benches, took 30.3 and 39.0 minutes on 8 cores and 224 and 289 minutes of one core, so the time also varies from run to run by up to 30%. signoff starts the runs in the order of the benches in signoff/nyacol.toml, the FPN samples first.

doc/design_review.rst holds the reviews and where each finding is tested, doc/design_failures.md the failures met while designing, and doc/crossings.md the crossing-corner runs on this release's design.
