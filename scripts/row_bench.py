#!/usr/bin/env python3
"""Row bench: one row converted by the whole circuit

Runs three decks at one corner. Pixel copies on a bench ramp estimate where the reset and the exposed pixel
cross, and the macro itself, driven at the sequencer's timing, then finds both crossings in 64-code windows, so
the 16-code windows of the run can be placed. The row deck converts the row with every analog block as
transistors and the logic co-simulated in Icarus. V_X of each conversion is the row line's level where the
comparator trips, with the photodiode floating. It is read in the run itself, because in window mode M_AMP
already conducts in weak inversion while the ramp is held at the window start, so a copy started from a static
state trips at another level. Prints cds_error_lsb and the figures behind it.
"""

import re
import shutil

import macro_deck
import nyacol_measure as measure
from spice_run import LEVELS, ROOT, Bench

# The logic's two rows start at these clock edges
FIRST_ROW = 5.1e-6
SECOND_ROW = 42.1e-6
LIGHT = 240e-12
SIGNAL_START = 10
RESET_START = 105


def bits(prefix, code):
    return [f".param {prefix}{bit}={(code >> bit) & 1}" for bit in range(9)]


def main():
    bench = Bench("row")

    # Scout the crossings on pixel copies, then on row 5 of the macro
    estimate_signal, estimate_reset = macro_deck.estimate(bench)
    vx_signal, vx_reset, code_signal, code_reset = macro_deck.scout(bench, estimate_signal, estimate_reset, LIGHT, 5, FIRST_ROW)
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
    if measure.MISS in (logic_signal, logic_reset):
        print("row: a conversion saw no crossing in its window")
        return 1
    return 0


if __name__ == "__main__":
    measure.run_script(main, "row")
