#!/usr/bin/env python3
"""Model benches: the model's INL, and the model against the transistors

Both first run the block simulations that give the model its parameters at the bench's corner
(scripts/model_parameters.py). 'inl' then converts a photodiode level stepped over every code in the model and
prints inl_lsb about a best-fit line through the code transitions. 'match' converts one mid-scale row with the
whole circuit (the pixel exposed as in the row bench, 64-code windows placed by pixel copies), reads the pixel's
photodiode with the line at V_START just before its row, converts that level in the model in window mode, and
prints midscale_error_lsb, the model's CDS code minus the transistors', both in the transistors' windows. 'match'
runs the ramp and the whole circuit at the trim code that the model's search picks for the part, and 'inl' at the
default code 12.
"""

import csv
import sys

import macro_deck
import model_parameters
import model_run
import nyacol_measure as measure
import ramp_trim_bench
from macro_deck import FIRST_EDGE, LIGHT
from nyacol_measure import PERIOD, V_START
from spice_run import Bench

SWEEP = model_run.MODEL + ["benches/model_sweep_tb.sv"]


def points_from(output):
    """The sweep's rows as (photodiode, signal, reset, cds, valid) tuples."""
    rows = []
    for line in output.splitlines():
        if line.startswith("point "):
            fields = line.split()
            if len(fields) != 6:
                raise measure.MeasureError(f"cannot read the sweep line '{line}'")
            rows.append((float(fields[1]), *(int(field) for field in fields[2:])))
    if not rows:
        raise measure.MeasureError("the sweep printed no points")
    if any(not row[4] for row in rows):
        raise measure.MeasureError("a model row gave no VALID")
    return rows


def line_codes(output, key, count):
    """The integers of the one line that starts with key."""
    lines = [line.split() for line in output.splitlines() if line.startswith(key + " ")]
    if len(lines) != 1 or len(lines[0]) != count + 1:
        raise measure.MeasureError(f"expected one '{key}' line of {count} codes, found {lines}")
    return [int(field) for field in lines[0][1:]]


def inl(bench, parameters):
    binary = model_run.compile_bench(SWEEP, bench.folder, "model_sweep_tb")
    rows = points_from(model_run.run_bench(binary, model_run.plusargs(parameters)))
    with open(bench.folder / "transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["photodiode_v", "signal", "reset", "cds"])
        writer.writerows(row[:4] for row in rows)

    # Fit the transitions of every code that the signal conversion reaches
    converted = [(level, cds) for level, signal, reset, cds, _ in rows if signal != measure.MISS]
    inl_lsb, dnl_lsb, volts_per_code, first, last = measure.transition_inl(converted)
    print(f"model_inl: {len(rows)} rows, codes {first} to {last}", flush=True)
    print(f"inl_lsb = {abs(inl_lsb):.4f}")
    print(f"inl_signed_lsb = {inl_lsb:.4f}")
    print(f"dnl_lsb = {dnl_lsb:.4f}")
    print(f"gain_mv_per_code = {-volts_per_code * 1e3:.5f}")
    print(f"last_code = {last}")
    return 0


def match(bench, parameters, code):
    # Convert the row bench's mid-scale pixel with the whole circuit
    # Its photodiode is read just before the row, selected with the line at V_START. After the signal conversion
    # it would read several millivolts off, because a conducting M_AMP moves its photodiode.
    estimate_signal, estimate_reset = macro_deck.estimate(bench)
    row_index = 5
    row, starts, figures = macro_deck.scout_run(bench, estimate_signal, estimate_reset, LIGHT["mid"], row_index,
                                                FIRST_EDGE, probe=True, trim_code=code)
    macro_deck.print_deviations(macro_deck.reference_deviations(figures, [str(row_index)], "model_match"))
    codes = {}
    for name, start in (("signal", row.signal_start), ("reset", row.reset_start)):
        trip = figures.get(f"trip_{name}{row_index}")
        codes[name] = measure.code_from_trip(trip, row.time(start), starts[name], row.length)
        if codes[name] == measure.MISS:
            raise measure.MeasureError(f"the transistors' {name} conversion saw no crossing in its window")
    at_start, = measure.require(figures, [f"pd_previous{row_index}"], "model_match")

    # Refer the level to M_AMP off, through the crossing sweep's own pairs of the two readings
    pairs = parameters["photodiode_pairs"]
    photodiode = measure.interpolate([pair[0] for pair in pairs], [pair[1] for pair in pairs], at_start)
    print(f"model_match: photodiode {at_start:.5f} V at V_START, {photodiode:.5f} V with M_AMP off", flush=True)
    transistor_cds = codes["signal"] - codes["reset"]
    print(f"model_match: transistors signal {codes['signal']} reset {codes['reset']} cds {transistor_cds}", flush=True)

    # Convert the same level in the model, each window opening 8 codes above the model's own crossing level
    # Windows are placed by level, as the tester places them, because the ramp's gain error moves a full-mode
    # code away from the level that the same window code starts at.
    binary = model_run.compile_bench(SWEEP, bench.folder, "model_sweep_tb")
    model_parameters = model_run.plusargs(parameters)
    signal_level = (parameters["crossing_a0"] + parameters["crossing_a1"] * photodiode
                    + parameters["crossing_a2"] * photodiode ** 2)
    held = V_START - 32 * PERIOD * parameters["ramp_slope_v_per_s"]
    windows = {"signal": measure.window_for(signal_level, macro_deck.MARGIN),
               "reset": measure.window_for(held + parameters["reset_residue_v"], macro_deck.MARGIN)}
    # Convert it again in the transistors' windows from the model's equations
    # A window code moves the start by one nominal LSB while the untrimmed ramp runs up to 13 % off it, so the
    # same crossing reads a code that depends on where its window opens: 24 codes apart moved the CDS by 3 at ss.
    # The model's windows are 18 codes long, so the transistors' 66-code windows are taken through the same
    # equations, which must first give the model row's own codes.
    arguments = [f"+photodiode={photodiode:.9f}", f"+win_signal={windows['signal']}", f"+win_reset={windows['reset']}",
                 f"+other_signal={starts['signal']}", f"+other_reset={starts['reset']}", f"+other_length={row.length}"]
    output = model_run.run_bench(binary, model_parameters, arguments)
    rows = points_from(output)
    _, own_signal, own_reset, own_cds, _ = rows[-1]
    if measure.MISS in (own_signal, own_reset):
        raise measure.MeasureError(f"the model missed a window (signal {own_signal}, reset {own_reset})")
    print(f"model_match: model in its own windows {windows['signal']} and {windows['reset']}: signal {own_signal} "
          f"reset {own_reset} cds {own_cds}", flush=True)
    if line_codes(output, "check", 2) != [own_signal, own_reset]:
        raise measure.MeasureError(f"the model's equations gave {line_codes(output, 'check', 2)} where its row gave "
                                   f"{[own_signal, own_reset]}")
    model_signal, model_reset, model_cds = line_codes(output, "other", 3)
    if measure.MISS in (model_signal, model_reset):
        raise measure.MeasureError(f"the model's crossing falls outside the transistors' windows (signal "
                                   f"{model_signal}, reset {model_reset})")
    print(f"model_match: model in the transistors' windows {starts['signal']} and {starts['reset']}: signal "
          f"{model_signal} reset {model_reset} cds {model_cds}", flush=True)

    print(f"photodiode_at_start_v = {at_start:.6f}")
    print(f"photodiode_v = {photodiode:.6f}")
    print(f"transistor_cds = {transistor_cds}")
    print(f"model_cds = {model_cds}")
    print(f"model_own_window_cds = {own_cds}")
    print(f"midscale_error_lsb = {model_cds - transistor_cds}")
    return 0


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    if kind not in ("inl", "match"):
        raise measure.MeasureError(f"say inl or match, not '{kind}'")
    bench = Bench(f"model_{kind}")
    if kind == "inl":
        return inl(bench, model_parameters.measure(bench))
    # Take the model's ramp at the code that the transistors convert at
    code = ramp_trim_bench.trimmed_code(bench)
    return match(bench, model_parameters.measure(bench, code), code)


if __name__ == "__main__":
    measure.run_script(main, "model")
