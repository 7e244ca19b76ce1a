#!/usr/bin/env python3
"""FPN bench: 16 pixels of one column, dark or at mid-scale

The bench drives the sequencer's waveforms itself, so the logic stays out of this long run. The column first
runs 16 whole rows, reset conversions included, as the previous frame would, and then converts the same 16 rows
in window mode. Every row has the same interval from its previous row to its conversion and the same exposure,
as in a rolling frame. Light with equal photocurrent falls on each photodiode after its previous row (none for
dark). Each count is taken from the comparator's trip instant on the clock grid, with the synchroniser's
latency, as the column logic would latch it, and sigma_fine_lsb is the spread of the CDS taken from the same trip
instants as fractional codes. The column converts at the trim code that the model's search picks for the part.
"""

import sys

import macro_deck
import nyacol_measure as measure
import ramp_trim_bench
from macro_deck import FIRST_EDGE, LIGHT
from row_sequence import Row, Sequence
from spice_run import LEVELS, Bench

# Window start above row 0's crossing, in codes
# Centre the window on the scout's crossing. In a CI run at ss the 16 pixels of each sample crossed from 3.1
# codes before to 3.7 codes after it, and a margin of 12 left only 4 codes after it.
MARGIN = 8


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    if kind not in LIGHT:
        raise measure.MeasureError(f"say dark or mid, not '{kind}'")
    bench = Bench(f"fpn_{kind}")

    # Search the trim code for this part
    code = ramp_trim_bench.trimmed_code(bench)

    # Scout the crossings on pixel copies, then on row 0 of the macro
    estimate_signal, estimate_reset = macro_deck.estimate(bench)
    if kind == "dark":
        estimate_signal = estimate_reset
    vx_signal, vx_reset, code_signal, code_reset = macro_deck.scout(bench, estimate_signal, estimate_reset, LIGHT[kind], 0, FIRST_EDGE,
                                                                    codes=96, above=48, trim_code=code)
    win_signal, win_reset = macro_deck.window_before(code_signal, MARGIN), macro_deck.window_before(code_reset, MARGIN)
    expected = (vx_reset - vx_signal) / measure.LSB
    print(f"fpn_{kind}: windows {win_signal} (signal) and {win_reset} (reset)", flush=True)

    # Lay out the previous frame's rows, then the converted rows
    sequence, first = Sequence(), FIRST_EDGE
    exposures, probes = [], []
    for index in range(16):
        previous = Row(first, window=True, row=index)
        sequence.row(previous, win_signal, win_reset)
        exposures.append((index, previous.time(previous.end) + 1e-6, LIGHT[kind]))
        probes.append((index, previous.time(previous.end)))
        first = previous.time(previous.end + 1)
    rows = []
    for index in range(16):
        rows.append(Row(first, window=True, row=index))
        sequence.row(rows[-1], win_signal, win_reset)
        first = rows[-1].time(rows[-1].end + 1)
    print(f"fpn_{kind}: every row converts {rows[0].time(0) - FIRST_EDGE:.6g} s after its previous row", flush=True)

    # Convert the column
    # Loosen reltol to 3e-4 for this 820 us run alone, which runs 30% faster. On the column alone it moved each
    # pixel's CDS code by at most 0.43 LSB against a 5 ns run (0.12 LSB sigma), scatter that adds to the spread.
    body = [".option reltol=3e-4"] + macro_deck.deck_body(sequence, rows, exposures, probes, trim_code=code)
    figures = measure.parse_figures(bench.run("column", body, LEVELS))

    # Count each pixel
    signal_codes, reset_codes, reset_levels, vbp_swings, trips = [], [], [], [], []
    for row in rows:
        index = row.row
        signal_codes.append(measure.code_from_trip(figures.get(f"trip_signal{index}"), row.time(row.signal_start), win_signal))
        reset_codes.append(measure.code_from_trip(figures.get(f"trip_reset{index}"), row.time(row.reset_start), win_reset))
        trips.append((figures.get(f"trip_signal{index}"), row.time(row.signal_start), win_signal,
                      figures.get(f"trip_reset{index}"), row.time(row.reset_start), win_reset))
        levels = measure.require(figures, [f"{name}{index}" for name in (
            "pd_previous", "vsig_previous", "pd_own_reset", "vsig_own_reset", "pd_signal", "vsig_signal", "pd_reset",
            "vsig_reset", "vbp_high", "vbp_low")], "column")
        reset_levels.append(levels[6])
        vbp_swings.append(levels[8] - levels[9])
        print(f"fpn_{kind}: row {index} signal {signal_codes[-1]} reset {reset_codes[-1]}; V_PD and VSIG after the previous "
              f"row {levels[0]:.4f} {levels[1]:.4f}, after its own reset {levels[2]:.4f} {levels[3]:.4f}, at the signal "
              f"window {levels[4]:.4f} {levels[5]:.4f}, at the reset window {levels[6]:.4f} {levels[7]:.4f}", flush=True)
    print(f"win_signal = {win_signal}")
    print(f"win_reset = {win_reset}")
    print(f"pd_reset_spread_mv = {measure.sigma(reset_levels) * 1e3:.6g}")
    print(f"vbp_excursion_mv = {max(vbp_swings) * 1e3:.6g}")
    macro_deck.print_deviations(macro_deck.reference_deviations(figures, [str(row.row) for row in rows], f"fpn_{kind}"))
    cds = measure.column_codes(signal_codes, reset_codes)
    fine = measure.fine_cds(trips)

    # Report
    print(f"cds_mean = {measure.mean(cds):.6g}")
    print(f"mean_shift_lsb = {measure.mean(cds) - expected:.6g}")
    print(f"sigma_raw_lsb = {measure.sigma(signal_codes):.6g}")
    print(f"sigma_lsb = {measure.sigma(cds):.6g}")
    print(f"sigma_fine_lsb = {measure.sigma(fine):.6g}")
    return 0


if __name__ == "__main__":
    measure.run_script(main, "fpn")
