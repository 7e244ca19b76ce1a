#!/usr/bin/env python3
"""Column cases: window stand-in, reset lag and row banding on the whole circuit

Each case runs the macro at the sequencer's timing, with the logic out of the run, as the FPN benches do, and
converts at the trim code that the model's search picks for the part.

window   converts one mid-scale pixel four times, each after a previous row like the scout's, with its
         crossings 2, 4, 8 and 12 codes into the 16-code windows, and prints the spread of its CDS code with
         the fraction of a period kept.
history  converts one pixel after its photodiode was saturated and then again after it was dark
         (lag), and another pixel with the far columns of its row dark and then saturated (banding).
full     converts one mid-scale pixel in a full 512-code row and then in a window row, and prints the
         difference of the two CDS codes (a make target outside CI, full-row).
trim     runs one trial of the production trim at the searched code, after the trial before's last row and the
         tester's wait: a full row that resets a dark pixel at VRAMP = 0.22 V and converts it from 0.45 V, then
         one MODE = 1 conversion from 0.20 V. Prints the difference of the two counts against the model's, and
         where the conversion from 0.20 V trips.
"""

import sys

import macro_deck
import nyacol_measure as measure
import ramp_trim_bench
from macro_deck import EXPOSURE, FIRST_EDGE, LIGHT, on_grid
from nyacol_measure import V_START
from row_sequence import Row, Sequence
from spice_run import LEVELS, Bench

OFFSETS = (2, 4, 8, 12)

# Trim levels of the tester's VRAMP, its wait before each trial, and the gap between the trial's two rows
# The drain-hold loop recovers within 30 us after a conversion from 0.20 V at tt.
TRIM_LOW_START = 0.20
TRIM_RESET_LEVEL = 0.22
TRIM_WAIT = 50e-6
TRIM_GAP = 1e-6
WAIT_PROBES = (10e-6, 20e-6, 30e-6, 40e-6)

# Codes of the conversion from 0.20 V that the run covers, past the slow part's crossing at 85 codes
TRIM_LOW_CODES = 128

RAMP = "v(xmacro.xanalog.ramp)"
DAC_OUT = "v(xmacro.xanalog.xramp.dac_out)"

# Saturating light: 450 pA over the exposure takes 10 fF from the reset level to about 0.2 V
SATURATE = 450e-12
FAR_SATURATE = 60e-9


def fractional(figures, name, row, windows):
    """Signal and reset codes of one converted row, with their fractions."""
    codes = []
    for kind, start in (("signal", row.signal_start), ("reset", row.reset_start)):
        trip = figures.get(f"trip_{kind}{name}")
        try:
            codes.append(measure.fractional_code(trip, row.time(start), windows[kind], row.length))
        except measure.MeasureError as problem:
            state = figures.get(f"comparator_{kind}{name}")
            raise measure.MeasureError(f"{name}: {kind} conversion: {problem}; the comparator output was {state} V "
                                       f"as the window opened, and its next rise came at {trip} s") from None
    return codes


def window_case(bench):
    """One pixel converted with its crossings at each offset into the window."""
    code = ramp_trim_bench.trimmed_code(bench)
    estimate_signal, estimate_reset = macro_deck.estimate(bench)
    _, _, code_signal, code_reset = macro_deck.scout(bench, estimate_signal, estimate_reset, LIGHT["mid"], 5, FIRST_EDGE,
                                                     trim_code=code)

    # Lay out each offset's own previous row, then the exposed row
    # Give every previous row the scout's windows, so that each case starts from the scout's own history and
    # the crossing that the scout found falls where the case puts it.
    sequence = Sequence()
    previous_windows = (measure.window_for(estimate_signal, macro_deck.MARGIN), measure.window_for(estimate_reset, macro_deck.MARGIN))
    exposures, rows, names, windows = [], [], [], []
    first = FIRST_EDGE
    for offset in OFFSETS:
        previous = Row(first, row=5)
        sequence.row(previous, *previous_windows)
        end = previous.time(previous.end)
        exposures.append((5, end + 1e-6, LIGHT["mid"]))
        row = Row(on_grid(end + EXPOSURE + 2e-6), row=5)
        # Place each window so the crossing falls offset periods after it opens
        # The scout's codes place it, not its line levels: the line sits a few LSB off the ramp's nominal level.
        window = {"signal": macro_deck.window_before(code_signal, offset), "reset": macro_deck.window_before(code_reset, offset)}
        sequence.row(row, window["signal"], window["reset"])
        rows.append(row)
        names.append(f"offset{offset}")
        windows.append(window)
        first = row.time(row.end + 1)
    body = macro_deck.deck_body(sequence, rows, exposures, names=names, trim_code=code)
    figures = measure.parse_figures(bench.run("windows", body, LEVELS))
    macro_deck.print_deviations(macro_deck.reference_deviations(figures, names, "window"))

    # Compare the conversions
    cds = []
    for row, name, window in zip(rows, names, windows):
        signal, reset = fractional(figures, name, row, window)
        cds.append(signal - reset)
        print(f"window: crossings {name[6:]} codes in: signal {signal:.3f} reset {reset:.3f} cds {cds[-1]:.3f}", flush=True)
    print(f"window_cds_mean = {measure.mean(cds):.6g}")
    print(f"window_spread_lsb = {max(cds) - min(cds):.6g}")
    return 0


def history_case(bench):
    """Reset lag after a saturated photodiode, and banding from the far columns of a row."""
    code = ramp_trim_bench.trimmed_code(bench)
    estimate_signal, estimate_reset = macro_deck.estimate(bench)
    _, _, _, code_reset = macro_deck.scout(bench, estimate_reset, estimate_reset, 0.0, 5, FIRST_EDGE, trim_code=code)
    window = {"signal": macro_deck.window_before(code_reset), "reset": macro_deck.window_before(code_reset)}

    # Lay out the rows
    # Pixel 5 is saturated before its first row and dark before its second. Pixel 9 is dark in both of its rows,
    # and the far columns of row 9 are saturated before its second.
    sequence, rows, names = Sequence(), [], []
    exposures, far_exposures = [], []
    first = FIRST_EDGE
    for index in (5, 9):
        previous = Row(first, row=index)
        sequence.row(previous, window["signal"], window["reset"])
        first = previous.time(previous.end + 1)
    # Give every measured row the same idle gap before it, lit or not
    # The far_dark and far_saturated rows then differ only in the far columns' light.
    plan = ((5, "saturated", SATURATE, 0.0), (5, "dark", 0.0, 0.0), (9, "far_dark", 0.0, 0.0),
            (9, "far_saturated", 0.0, FAR_SATURATE))
    for index, name, light, far_light in plan:
        if light:
            exposures.append((index, first + 1e-6, light))
        if far_light:
            far_exposures.append((index, first + 1e-6, far_light))
        row = Row(on_grid(first + EXPOSURE + 2e-6), row=index)
        sequence.row(row, window["signal"], window["reset"])
        rows.append(row)
        names.append(name)
        first = row.time(row.end + 1)
    body = macro_deck.deck_body(sequence, rows, exposures, far_exposures=far_exposures, names=names, trim_code=code)
    figures = measure.parse_figures(bench.run("history", body, LEVELS))
    macro_deck.print_deviations(macro_deck.reference_deviations(figures, names, "history"))

    # Lag: the reset conversion after a saturated photodiode against the one after a dark one
    reset_codes, cds_codes = {}, {}
    for row, name in zip(rows, names):
        reset_start = row.time(row.reset_start)
        reset_codes[name] = measure.fractional_code(figures.get(f"trip_reset{name}"), reset_start, window["reset"])
        if name != "saturated":
            signal = measure.fractional_code(figures.get(f"trip_signal{name}"), row.time(row.signal_start), window["signal"])
            cds_codes[name] = signal - reset_codes[name]
        print(f"history: {name}: reset {reset_codes[name]:.3f}" + (f" cds {cds_codes[name]:.3f}" if name in cds_codes else ""), flush=True)
    print(f"lag_lsb = {reset_codes['saturated'] - reset_codes['dark']:.6g}")

    # Banding: one pixel with its row's far columns dark, then saturated
    print(f"banding_reset_lsb = {reset_codes['far_saturated'] - reset_codes['far_dark']:.6g}")
    print(f"banding_cds_lsb = {cds_codes['far_saturated'] - cds_codes['far_dark']:.6g}")
    return 0


def full_case(bench):
    """One pixel converted by a full 512-code row, then by a window row, each after the same exposure."""
    code = ramp_trim_bench.trimmed_code(bench)
    estimate_signal, estimate_reset = macro_deck.estimate(bench)
    _, _, code_signal, code_reset = macro_deck.scout(bench, estimate_signal, estimate_reset, LIGHT["mid"], 5, FIRST_EDGE,
                                                     trim_code=code)
    # Open the window row's signal window at the scout's crossing, not 8 codes before it
    # Its previous row is the full row, whose reset conversion keeps the pixel's line low for about 80 us after
    # its trip, and the photodiode then crosses 7 to 8 codes later than after the scout's window row.
    window = {"signal": macro_deck.window_before(code_signal, 0), "reset": macro_deck.window_before(code_reset)}

    # Lay out a previous row, then the full row and the window row, each after its exposure
    sequence = Sequence()
    previous = Row(FIRST_EDGE, row=5)
    sequence.row(previous, window["signal"], window["reset"])
    end = previous.time(previous.end)
    exposures, rows = [], []
    for name in ("full", "window"):
        exposures.append((5, end + 1e-6, LIGHT["mid"]))
        row = Row(on_grid(end + EXPOSURE + 2e-6), window=name == "window", row=5)
        if name == "full":
            sequence.row(row)
        else:
            sequence.row(row, window["signal"], window["reset"])
        rows.append(row)
        end = row.time(row.end)
    body = macro_deck.deck_body(sequence, rows, exposures, names=["full", "window"], trim_code=code)
    figures = measure.parse_figures(bench.run("full", body, LEVELS))

    # Compare the two rows
    full = fractional(figures, "full", rows[0], {"signal": 0, "reset": 0})
    windowed = fractional(figures, "window", rows[1], window)
    print(f"full: full row signal {full[0]:.3f} reset {full[1]:.3f}, window row signal {windowed[0]:.3f} reset {windowed[1]:.3f}")
    print(f"full_cds = {full[0] - full[1]:.6g}")
    print(f"window_cds = {windowed[0] - windowed[1]:.6g}")
    print(f"full_minus_window_lsb = {(full[0] - full[1]) - (windowed[0] - windowed[1]):.6g}")
    return 0


def trim_case(bench):
    """The trim's two rows at the code that the model's search picks, against the model's count difference.

    The run starts with the trial before's MODE = 1 conversion from 0.20 V, which runs the ramp below the
    discharge mirror's range, then waits as the tester does before each trial."""
    found = ramp_trim_bench.trimmed_search(bench)
    code, model_difference = int(found["trim_code"]), int(found["d_code_diff"])

    # Lay out the trial before's last row, the wait, the full row from V_START and the MODE = 1 row from 0.20 V
    sequence = Sequence()
    before = Row(FIRST_EDGE, window=False, row=5, one_conversion=True)
    sequence.one_conversion(before, TRIM_LOW_START)
    first = Row(on_grid(before.time(before.end) + TRIM_WAIT), window=False, row=5)
    sequence.row(first, 0, 0, V_START, TRIM_RESET_LEVEL)
    second = Row(on_grid(first.time(first.end) + TRIM_GAP), window=False, row=5, one_conversion=True)
    sequence.one_conversion(second, TRIM_LOW_START)
    # End the run once every crossing from 0.20 V has passed
    end = second.time(second.signal_start + TRIM_LOW_CODES)
    body = macro_deck.deck_body(sequence, [first], [], names=["first"], trim_code=code, end=end)

    # Read the MODE = 1 conversion and the drain-hold loop at each conversion's start and over the wait
    control = body.index(".endc")
    save = body.index(".control") + 1
    body[save] += f" {RAMP} {DAC_OUT}"
    starts = {"signal": first.time(first.signal_start), "run_to_level": first.time(first.run_to_level),
              "reset": first.time(first.reset_start), "low": second.time(second.signal_start)}
    lines = [f"meas tran trip_low when v(comparator)=half rise=1 td={starts['low']:.9g}",
             f"let hold_error = {DAC_OUT} - {RAMP}"]
    for name, when in starts.items():
        lines.append(f"meas tran hold_error_{name} find hold_error at={when + 100e-9:.9g}")
    for wait in WAIT_PROBES:
        lines.append(f"meas tran hold_error_wait{wait * 1e6:.0f} find hold_error at={before.time(before.end) + wait:.9g}")
    # Follow the photodiode from one trip to the other
    for name, when in (("high", starts["reset"]), ("low", starts["low"])):
        lines += [f"meas tran line_trip_{name} find {macro_deck.LINE.format(5)} when v(comparator)=half rise=1 td={when:.9g}",
                  f"meas tran pd_trip_{name} find v(pd5) when v(comparator)=half rise=1 td={when:.9g}"]
    body[control:control] = lines
    figures = measure.parse_figures(bench.run("trim", body, LEVELS))
    macro_deck.print_deviations(macro_deck.reference_deviations(figures, ["first"], "trim"))
    for wait in WAIT_PROBES:
        error = measure.require(figures, [f"hold_error_wait{wait * 1e6:.0f}"], "trim")[0]
        print(f"trim: drain-hold error {wait * 1e6:.0f} us into the wait: {error * 1e3:.2f} mV", flush=True)
    for name in starts:
        error = measure.require(figures, [f"hold_error_{name}"], "trim")[0]
        print(f"trim: drain-hold error 100 ns into the {name.replace('_', ' ')} phase: {error * 1e3:.2f} mV", flush=True)
    for name in ("high", "low"):
        line, photodiode = measure.require(figures, [f"line_trip_{name}", f"pd_trip_{name}"], "trim")
        print(f"trim: the conversion from {'0.45' if name == 'high' else '0.20'} V trips with the line at {line:.5f} V "
              f"and V_PD at {photodiode:.5f} V", flush=True)

    # Count both conversions as the column logic would
    high_trip, low_trip = figures.get("trip_resetfirst"), figures.get("trip_low")
    high_count = measure.code_from_trip(high_trip, starts["reset"], 0, first.length)
    low_count = measure.code_from_trip(low_trip, starts["low"], 0, TRIM_LOW_CODES)
    if measure.MISS in (high_count, low_count):
        raise measure.MeasureError(f"a trim conversion saw no crossing (count from 0.45 V {high_count}, from 0.20 V {low_count})")
    high_code = measure.fractional_code(high_trip, starts["reset"], 0, first.length)
    low_code = measure.fractional_code(low_trip, starts["low"], 0, TRIM_LOW_CODES)
    difference = high_count - low_count
    print(f"trim: code {code}: count {high_count} ({high_code:.3f}) from 0.45 V, {low_count} ({low_code:.3f}) from 0.20 V, "
          f"difference {difference} against the model's {model_difference}", flush=True)
    print(f"trim_low_code = {low_code:.6g}")
    print(f"trim_difference = {difference}")
    print(f"trim_difference_fine = {high_code - low_code:.6g}")
    print(f"model_difference = {model_difference}")
    print(f"difference_error_counts = {difference - model_difference}")
    return 0


def main():
    cases = {"window": window_case, "history": history_case, "full": full_case, "trim": trim_case}
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    if kind not in cases:
        raise measure.MeasureError(f"say {' or '.join(cases)}, not '{kind}'")
    return cases[kind](Bench(kind))


if __name__ == "__main__":
    measure.run_script(main, "column_cases")
