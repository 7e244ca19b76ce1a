# nyacol datasheet

nyacol is a 9-bit pulse-width-modulation readout for one 16-pixel column of a 1.2 V always-on vision sensor on IHP SG13G2. Each pixel has three transistors and compares its own photodiode with a falling ramp on the source of its amplifier. The column counts the clock periods until the comparator trips, converts the pixel's signal level and then its freshly reset level, and subtracts the two counts in logic (digital CDS). One LSB is 0.586 mV of ramp, the clock is 5 MHz, and the macro works from 1.08 to 1.32 V and from 0 to 70 C.

The ramp buffer, the bootstrapped row drivers and the shared column references (VBN, VBP and VREF) are sized for a row of 128 columns. This release holds one column, drawn and extracted, with the other 127 columns as one lumped copy of every device of a column, comparators included, in every whole-circuit simulation, so the references carry the load and the kickback of a whole row deciding at once.

## Block diagram

```
 IBIAS ──► bias ──VBN, VBP, VREF────────────────────────────────────────┐
              └─IBIAS_R─► ramp_generator ─RAMP─► ramp_buffer ─► ramp_select[r] ─► row line r
 VRAMP, TRIM[4:0] ─────►  (20 pF, 5-bit slope DAC)                              │
 SEL[r], ROW_RESET ───► row_driver (bootstrapped rs[r], rr[r]) ──► pixel[r] ◄────┘
                                                                     │ VSIG
                         column_load ── column_comparator (with VSIG clamp) ──► column_digital
 CLK, RST_N, START, ROW, MODE, WIN_* ──► nyacol_ctrl (sequencer, 9-bit counter)
                                          column_digital ──► SIGNAL, RESET, CDS, VALID
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDB, VDDR, VDDO, VDDD | supply | column, bias, ramp with buffer and drivers, far columns, logic (tie together in use) |
| VSS | supply | ground |
| IBIAS | input | 1 uA into the macro |
| VRAMP | analog input | ramp start level, 0.45 V in use, from a source below 10 kOhm |
| TRIM[4:0] | input | slope DAC code, set by the trim procedure (the search picks 15, 22 and 8 on tt, ss and ff parts) |
| CLK | input | 5 MHz |
| RST_N | input | asynchronous reset, active low |
| START | input | starts one row on the next rising CLK edge; ignored while a row runs |
| ROW[3:0] | input | row address, sampled with START |
| MODE | input | 0 for a normal row, 1 for one conversion without a pixel reset (trim) |
| WIN_EN, WIN_SIGNAL[8:0], WIN_RESET[8:0] | input | window mode: each conversion counts 16 codes from its window code |
| SIGNAL[8:0], RESET[8:0] | output | raw counts, 511 where no crossing was seen |
| CDS[9:0] | output | SIGNAL minus RESET, two's complement, positive for light; 511 when SIGNAL saw no crossing |
| VALID | output | the codes are valid for one CLK period |

## Row timing

Wait 10 us after power-up before the first row, while the bias's decouplings charge. The shared references settle within 4.6 to 6.2 us at the three corners (bias_settle_us of the row bench in the CI run of this release, the last instant at which VBN or VBP leaves 1 mV of its final level or VREF leaves 0.3 mV of the replica's level). A row runs these phases, each a whole number of CLK periods (T = 200 ns):

| Phase | Periods | What happens |
|---|---|---|
| select | 10 | row selected, ramp reset to VRAMP |
| signal conversion | 514 (18 in window mode) | ramp runs, the count latches at the comparator's trip, 2 periods for the synchroniser |
| ramp reset and run | 10 + 32 | ramp back to VRAMP, then 32 counts down to the pixel reset level |
| pixel reset | 15 + 10 | rr pulse with the ramp held, then settling |
| ramp reset | 10 | ramp back to VRAMP |
| reset conversion | 514 (18 in window mode) | as the signal conversion |
| CDS | 2 | VALID for one period |

A normal row takes 1117 periods (223 us), inside a 350 us row time. A MODE = 1 row stops after the signal conversion and takes 526 periods. While no row runs, the sequencer resets the ramp to VRAMP instead of holding it, so the ramp generator's drain-hold loop recovers from a conversion that ran the ramp below its range.

Hold VRAMP at V_START (0.45 V) while no row runs. In window mode you drive VRAMP to V_START minus the window code in LSB during each conversion's ramp reset, and hold it at V_START through the ramp run and the pixel reset, so the reset level never moves with the window. A crossing in the k-th period of a window that starts at code w reads w + k + 1. A crossing outside its window reads 511 and is never clipped to the window's edge.

## Electrical characteristics

The figures come from the sign-off run in the CI run of this release (`make check`, `signoff run signoff/nyacol.toml`), at tt (1.2 V, 27 C), ss (1.08 V, 0 C, worst-case passives) and ff (1.32 V, 70 C, best-case passives). The source column says what was simulated: the whole-circuit benches simulate the drawn column from its capacitance-only extraction with the other blocks as schematics (extracted), the block benches simulate schematics, and the model rows run the real-number model on parameters from block runs at the same corner.

| Characteristic | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Row conversion, CDS code against the line levels at the two trips | -0.96 LSB | 0.49 LSB | 0.11 LSB | within 5 LSB | extracted |
| Pixel FPN after CDS, dark, three samples | | 0.34 to 0.45 LSB | | 1.5 LSB | extracted |
| Pixel FPN after CDS, mid-scale, three samples | | 0.34 to 0.58 LSB | | 1.5 LSB | extracted |
| Pixel FPN from the trip instants as fractional codes, dark and mid-scale | | 0.02 to 0.03 LSB, 0.14 to 0.16 LSB | | no limit | extracted |
| INL, photodiode level to CDS code, all codes | 0.87 LSB | 0.86 LSB | 1.30 LSB | 2 LSB | model |
| Model minus transistors, mid-scale CDS code | +1 LSB | +2 LSB | -1 LSB | within 2 LSB | model and extracted |
| Ramp gain error after trim | -0.28 % | +0.15 % | -1.03 % | within 1.5 % | schematic |
| Banding, dark CDS with the row's other columns saturated against dark | -0.03 LSB | +0.22 LSB | -0.48 LSB | within 0.5 LSB | extracted |
| Banding, reset code with the row's other columns saturated against dark | -0.06 LSB | -0.14 LSB | +0.08 LSB | within 0.5 LSB | extracted |
| Window spread, crossings 2 to 12 codes into the window | 0.24 LSB | 0.26 LSB | 0.37 LSB | 1 LSB | extracted |
| Trim cover, slope deficit and excess, from the slope at code 12 against nominal | 21.8 %, 21.4 % | | 21.7 %, 21.2 % (worst) | 20 % | schematic |
| Bootstrapped rs and rr above VDD at 1.08 V | 0.84 V | 0.82 V | 0.80 V | at least 0.6 V | schematic |
| Row line near-to-far drop | | 0.22 LSB (worst) | | 0.5 LSB | schematic |
| Ramp buffer phase margin | | | 84.2 deg (worst) | at least 60 deg | schematic |

The columns left empty were not measured at that corner, or only the worst is given.

## Trim procedure

The ramp's slope depends on the process and on the 20 pF MIM capacitor, so you trim each part once at 27 C and 1.2 V. The slope DAC has 56 fixed units plus 1, 2, 4, 8 and 16, so one code step is 1/(56 + code) of the slope, 1.47% at code 12.

The untrimmed slope and the trim cover are taken at code 12 against the nominal slope. A typical part already trims to code 15 (71 units), so a part whose slope is 20 % below a typical part's would need 89 units, past the 87 of code 31, and is outside the cover.

Each trial of the search measures one count difference at one TRIM code:

1. Hold VRAMP at 0.45 V and leave the macro idle for at least 50 us. The idle sequencer resets the ramp to VRAMP, and the ramp generator's drain-hold loop recovers from the trial before.
2. Run a normal full-mode row of a dark pixel with VRAMP at 0.45 V at its first ramp reset, 0.22 V through the ramp run and the pixel reset, and 0.45 V at its third ramp reset. Keep its RESET count, N_high.
3. Right after it, set VRAMP to 0.20 V and run one MODE = 1 row of the same pixel. Keep its SIGNAL count, N_low. The difference N_high − N_low is 0.25 V over the ramp's step per count, 426.7 at the nominal slope. A RESET of 511 reads as a slow slope (difference 511).

The search then runs:

1. Search TRIM MSB first over five trials: keep each trial bit whose difference is at least 427.
2. Run one more trial at the found code plus one, and keep whichever of the two codes lies nearer 426.7.
3. Write that code to TRIM. It holds over supply and temperature.

The procedure is the SystemVerilog bench benches/trim_procedure_tb.sv on the model. The ramp_trim bench gives the model the slope of each code from the ramp generator's transistor runs at 27 C and 1.2 V of the part's process, runs the search, and then runs the transistor ramp at the corner with the code that the search picked. The trim_rows bench runs one trial on the whole circuit at that code, after the trial before's conversion from 0.20 V and the 50 us wait, and compares its count difference with the model's.

Keep this order and the wait. A conversion from 0.20 V runs the ramp below its discharge mirror's range (about 0.13 V) toward 0 V, where the drain-hold loop saturates and needs 20 to 30 us to recover (trim_rows over its wait, CI run of this release). A pixel past its crossing leaks while its column line sits low, and after a trip early in a full conversion the line stays low for about 97 us. In the order reversed, with the conversion from 0.20 V first, the photodiode lost 3.2 mV between the two trips at tt and the difference read 431 against the model's 425 (a `signoff sim` run of trim_rows in that order). Converting from 0.45 V first puts the first trip near the end of its conversion.

Hold the pixel reset 20 mV above the low start. A reset at 0.20 V leaves a slow part's pixel crossing about 85 codes into the conversion from 0.20 V, and 85 plus 427 codes is past the counter's 511, so the search misread the right code as slow.

| Figure | tt | ss | ff |
|---|---|---|---|
| Code picked by the model's search | 15 | 22 | 8 |
| Worst gain error after trim, untrimmed slope at code 12, 0.8 to 1.2 of nominal (model) | +0.90 % | +0.89 % | -0.69 % |
| Gain error at the corner with the picked code | -0.28 % | +0.15 % | -1.03 % |
| Trial at that code on the whole circuit, N_high and N_low (trim_rows) | 455, 29 | 478, 51 | 449, 24 |
| Count difference on the whole circuit, and the model's (within 1 count) | 426, 425 | 427, 426 | 425, 425 |
| Codes picked in three mismatch samples | 15, 13, 16 | 22, 20, 23 | 8, 6, 8 |
| Gain error at the corner, three mismatch samples | -0.67 to -0.20 % | -0.70 to +0.11 % | -0.81 to -0.33 % |

These figures come from ramp_trim's runs at each corner, nominal and with three mismatch samples, and from trim_rows at 27 C and 1.2 V of each process, in the CI run of this release. Every whole-circuit bench runs the same search for its part and converts at the code it picks.

## Power

| Part | Power at 1.2 V, tt | Limit | Source |
|---|---|---|---|
| One analog column | 0.81 uW | 2 uW | extracted |
| Ramp generator, ramp buffer and row drivers | 203 uW | 250 uW | schematic |

Both are from the power bench, a whole 350 us row at mid-scale, in the CI run of this release. The VSIG clamp takes I_LOAD to VSS while M_AMP is off, so each of the 128 columns draws its 0.15 uA through the whole row instead of only after its crossing.

## Temporal noise

Transient runs in ngspice are noiseless, so the temporal noise below is an estimate from .noise (benches/noise.sp) and is not part of any other figure. The reset noise is the photodiode's noise while M_AMP runs diode-connected through M_RST, integrated from 10 Hz to 100 GHz. A CDS code carries the noise of two independent resets, because the signal conversion reads the previous frame's reset. The trip noise is the pixel's and comparator's noise referred to the row line over the chain's bandwidth.

| Estimate | tt | ss | ff |
|---|---|---|---|
| Reset noise of one reset | 0.90 LSB | 0.86 LSB | 0.97 LSB |
| Reset noise in a CDS code | 1.28 LSB | 1.21 LSB | 1.37 LSB |
| Trip noise of one conversion | 0.11 LSB | 0.11 LSB | 0.13 LSB |
| Temporal noise of a CDS code | 1.29 LSB | 1.22 LSB | 1.38 LSB |

These come from signoff sim runs of the noise bench in this work (no row uses it, so `signoff run` skips it). The photodiode-to-line gain is taken as 1.

## Known limits

- At ff 70 C M_AMP's thin gate oxide still leaks from its drain into the floating photodiode, about six times less than with the drain at VDD. It bends the transfer at ff (INL 1.30 LSB against 0.87 LSB at tt), and a pixel left selected with M_AMP off drifts up.
- A pixel leaks after its trip while its column line stays low, so in full mode the next frame's signal conversion reads more light than after a window row. At tt mid-scale the window row after a full row read a CDS 9.07 LSB above the full row's (`make full-row`, a plain run with the column's schematic). It was not measured over pixels or corners. Every spec figure here is taken in window mode.
- Temporal noise is an estimate from .noise and is about 1.3 LSB rms in a CDS code.
- The transfer and FPN plots below were drawn by `make signoff-plots` from the sign-off run of this release.
- The ramp and row-line plots below were drawn by `make plots` on the design of this release (commit 48b02c8), with the ramp at code 12. The crossing corners in doc/crossings.md come from `make crossings` on the same commit.

## Plots

![Transfer and INL from the model at each corner, scripts/plot_signoff.py](transfer.png)

![Ramp at code 12 and its deviation from a straight line, transistors at tt, scripts/plot_ramp.py](ramp.png)

![Pixel FPN after CDS, three mismatch samples of the extracted column at ss, scripts/plot_signoff.py](fpn.png)

![Bootstrapped rs line over a 350 us row, transistors at tt, scripts/plot_row_line.py](row_line.png)

![Column layout, layout/column.py](column_layout.png)
