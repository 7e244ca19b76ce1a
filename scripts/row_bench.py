#!/usr/bin/env python3
"""Row bench: one row converted by the whole circuit

First runs the idle macro from power-up and prints when its shared references have settled, and the trim
search for the part. Then runs three decks at one corner, at the trim code that the search picked. Pixel copies on a bench ramp estimate where the reset and the exposed pixel
cross, and the macro itself, driven at the sequencer's timing, then finds both crossings in 64-code windows, so
the 16-code windows of the run can be placed. The row deck converts the row with every analog block as
transistors and the logic co-simulated in Icarus. V_X of each conversion is the row line's level where the
comparator trips, with the photodiode floating. It is read in the run itself, because in window mode M_AMP
already conducts in weak inversion while the ramp is held at the window start, so a copy started from a static
state trips at another level. Prints cds_error_lsb and the figures behind it.

With the argument gap, the bench instead converts the pixel after the logic deck's short gap and after a normal
row's gap of 127 us, with the logic out of the run, and prints gap_cds_lsb, the difference of their CDS codes.
"""

import re
import shutil
import sys

import macro_deck
import nyacol_measure as measure
import ramp_trim_bench
from macro_deck import EXPOSURE, FIRST_EDGE, on_grid
from row_sequence import Row, Sequence
from spice_run import LEVELS, ROOT, Bench

# The logic's two rows start at these clock edges, after the bias has settled from power-up
SHIFT = 5e-6
FIRST_ROW = SHIFT + 5.1e-6
SECOND_ROW = SHIFT + 42.1e-6

# Gaps before the measured rows of the gap case: the logic deck's, and a normal row's 350 us less its 223 us
SHORT_GAP = 12e-6
NORMAL_GAP = 127e-6
LIGHT = 240e-12
SIGNAL_START = 10
RESET_START = 105


def bits(prefix, code):
    return [f".param {prefix}{bit}={(code >> bit) & 1}" for bit in range(9)]


def settle(bench):
    """The bias's settling time from power-up, which must end before the first row of every bench."""
    figures = measure.parse_figures(bench.run("settle", macro_deck.settle_body(), LEVELS))
    settled = macro_deck.settle_time(figures, bench.name)
    print(f"bias_settle_us = {settled * 1e6:.4g}")
    first = min(FIRST_ROW, FIRST_EDGE)
    if settled > first:
        raise measure.MeasureError(f"the bias settles at {settled * 1e6:.2f} us, after the first row at {first * 1e6:.2f} us")
    return settled


def gap_case(bench):
    """The row bench's pixel converted after the logic deck's short gap, then after a normal row's gap.

    The short row is the long row's previous row, so the two differ only in the idle spell before them, during
    which no row is selected. Prints the bus, the sense node and the line at each select, and the CDS codes.
    The rows have the scout's 64-code windows, placed from the pixel copies' estimate."""
    code = ramp_trim_bench.trimmed_code(bench)

    # Place 64-code windows from the pixel copies' estimate, as the scout does, so no scout run is needed
    estimate_signal, estimate_reset = macro_deck.estimate(bench)
    length = macro_deck.SCOUT_CODES + measure.SYNC_LATENCY
    window = {"signal": measure.window_for(estimate_signal, macro_deck.SCOUT_ABOVE),
              "reset": measure.window_for(estimate_reset, macro_deck.SCOUT_ABOVE)}

    # Lay out the previous row, then the short-gap and the normal-gap rows, each exposed just before it
    sequence, rows, exposures = Sequence(), [], []
    previous = Row(FIRST_EDGE, row=5, length=length)
    sequence.row(previous, window["signal"], window["reset"])
    end = previous.time(previous.end)
    for gap in (SHORT_GAP, NORMAL_GAP):
        first = on_grid(end + gap)
        exposures.append((5, first - EXPOSURE - 1e-6, LIGHT))
        rows.append(Row(first, row=5, length=length))
        sequence.row(rows[-1], window["signal"], window["reset"])
        end = rows[-1].time(rows[-1].end)
    names = ["short", "normal"]
    body = macro_deck.deck_body(sequence, rows, exposures, names=names, trim_code=code)
    control = body.index(".endc")
    probes = []
    for row, name in zip(rows, names):
        select = row.time(0)
        for node, label in (("v(xmacro.xanalog.bus)", "bus"), ("v(xmacro.xanalog.sense)", "sense"),
                            (macro_deck.LINE.format(5), "line")):
            probes += [f"meas tran {label}_before_{name} find {node} at={select - 50e-9:.9g}",
                       f"meas tran {label}_lowest_{name} min {node} from={select:.9g} to={select + 2e-6:.9g}"]
    body = body[:control] + probes + body[control:]
    body[body.index(".control") + 1] += " v(xmacro.xanalog.bus)"
    figures = measure.parse_figures(bench.run("gap", body, LEVELS))

    # Compare the two rows
    cds = {}
    for row, name in zip(rows, names):
        signal = measure.fractional_code(figures.get(f"trip_signal{name}"), row.time(row.signal_start), window["signal"], length)
        reset = measure.fractional_code(figures.get(f"trip_reset{name}"), row.time(row.reset_start), window["reset"], length)
        cds[name] = signal - reset
        levels = measure.require(figures, [f"{label}_{part}_{name}" for label in ("bus", "sense", "line")
                                           for part in ("before", "lowest")], "gap")
        print(f"gap: {name} gap: at the select the bus goes from {levels[0]:.4f} V to at least {levels[1]:.4f} V, the sense "
              f"node from {levels[2]:.4f} V to {levels[3]:.4f} V and the line from {levels[4]:.4f} V to {levels[5]:.4f} V; "
              f"signal {signal:.3f} reset {reset:.3f} cds {cds[name]:.3f}", flush=True)
        for label, value in zip(("bus", "sense", "line"), levels[1::2]):
            print(f"{label}_lowest_{name}_v = {value:.6g}")
    macro_deck.print_deviations(macro_deck.reference_deviations(figures, names, "gap"))
    print(f"cds_short_gap = {cds['short']:.6g}")
    print(f"cds_normal_gap = {cds['normal']:.6g}")
    print(f"gap_cds_lsb = {cds['normal'] - cds['short']:.6g}")
    return 0


def main():
    if sys.argv[1:] == ["gap"]:
        return gap_case(Bench("row_gap"))
    bench = Bench("row")
    settle(bench)
    code = ramp_trim_bench.trimmed_code(bench)

    # Scout the crossings on pixel copies, then on row 5 of the macro
    estimate_signal, estimate_reset = macro_deck.estimate(bench)
    vx_signal, vx_reset, code_signal, code_reset = macro_deck.scout(bench, estimate_signal, estimate_reset, LIGHT, 5, FIRST_ROW,
                                                                    trim_code=code)
    win_signal, win_reset = macro_deck.window_before(code_signal), macro_deck.window_before(code_reset)
    print(f"row: scout crossings at {vx_signal:.4f} V and {vx_reset:.4f} V")
    print(f"row: windows {win_signal} (signal) and {win_reset} (reset)")

    # Convert the row
    logic = ROOT / "build" / "logic" / "row_logic"
    if not logic.exists():
        raise measure.MeasureError(f"{logic} is missing; run make logic")
    # Copy the logic into the run folder and name it relative to it
    # ngspice lowers the case of sim_args with the rest of the deck, so a path with capitals would not open.
    shutil.copyfile(logic, bench.folder / "row_logic")
    body = [f".param win_signal={win_signal}", f".param win_reset={win_reset}", *bits("ws", win_signal), *bits("wr", win_reset),
            f".param shift={SHIFT:.9g}", *(f".param t{bit}={(code >> bit) & 1}" for bit in range(5)),
            '.model row_logic d_cosim simulation="ivlng" sim_args=["./row_logic"]',
            ".include " + str(ROOT / "benches" / "row.sp")]
    text = bench.run("row", body, LEVELS)
    row = measure.parse_figures(text)
    # Icarus prints into ngspice's progress line, so the codes are found anywhere in the text.
    codes = re.findall(r"row_logic: at (\d+) ns signal (\d+) reset (\d+) cds (-?\d+)", text)
    if len(codes) != 2:
        raise measure.MeasureError(f"row: expected two rows of logic codes, found {len(codes)}")
    logic_signal, logic_reset, logic_cds = (int(value) for value in codes[1][1:])
    pd_signal, line_signal, pd_reset, line_reset = measure.require(row, [
        "pd_at_signal", "line_at_signal", "pd_at_reset", "line_at_reset"], "row")
    pd_start, pd_settled, reset_line, vx_signal, vx_reset, rs_high, rr_high = measure.require(
        row, ["pd_at_start", "pd_after_reset", "line_after_reset", "vx_signal", "vx_reset", "rs_high_v", "rr_high_v"], "row")
    vsig_signal, vref_signal, vsig_reset, vref_reset, vbp_excursion = measure.require(
        row, ["vsig_at_signal", "vref_at_signal", "vsig_at_reset", "vref_at_reset", "vbp_excursion_mv"], "row")
    deviations = macro_deck.reference_deviations(row, [""], "row")

    # Cross-check against the trip instants
    period = measure.PERIOD
    trip_signal = measure.code_from_trip(row.get("trip_signal"), SECOND_ROW + SIGNAL_START * period, win_signal)
    trip_reset = measure.code_from_trip(row.get("trip_reset"), SECOND_ROW + RESET_START * period, win_reset)

    # Report
    figures = {
        "win_signal": win_signal, "win_reset": win_reset,
        "pd_signal_v": pd_signal, "pd_reset_v": pd_reset, "pd_start_v": pd_start, "pd_after_reset_v": pd_settled,
        "line_signal_v": line_signal, "line_reset_v": line_reset, "vx_signal_v": vx_signal, "vx_reset_v": vx_reset,
        "logic_signal": logic_signal, "logic_reset": logic_reset, "logic_cds": logic_cds,
        "trip_signal_code": trip_signal, "trip_reset_code": trip_reset,
        "logic_minus_trip_signal": logic_signal - trip_signal, "logic_minus_trip_reset": logic_reset - trip_reset,
        "reset_above_window": logic_reset - win_reset, "signal_above_window": logic_signal - win_signal,
        "reset_level_v": reset_line, "reset_level_error_lsb": (reset_line - (measure.V_START - 32 * measure.LSB)) / measure.LSB,
        "rs_high_v": rs_high, "rr_high_v": rr_high,
        "vsig_signal_v": vsig_signal, "vref_signal_v": vref_signal, "vsig_reset_v": vsig_reset, "vref_reset_v": vref_reset,
        "vbp_excursion_mv": vbp_excursion,
        "cds_error_lsb": measure.cds_error(logic_cds, vx_reset, vx_signal),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    macro_deck.print_deviations(deviations)
    if measure.MISS in (logic_signal, logic_reset):
        print("row: a conversion saw no crossing in its window")
        return 1
    return 0


if __name__ == "__main__":
    measure.run_script(main, "row")
