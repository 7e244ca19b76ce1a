#!/usr/bin/env python3
"""Model parameters from the transistor blocks

Runs the block decks that give the macro's real-number model its parameters at one corner, under the sign-off
tool or on its own at typical, and prints each parameter as it comes.

  measure(bench, code)  ramp slope S0 and bend S1 on the row line, line drop D, crossing quadratic a0 to a2,
                        comparator delay t_comp, reset residues R (pixel reset level and trim reset level)
  code_slopes(bench)    (S0, S1) of the ramp generator for each of the 32 trim codes, at 27 C and 1.2 V
"""

import copy
import re
import time

import nyacol_measure
from nyacol_measure import LSB, V_START, MeasureError
from spice_run import ROOT, Bench

ROW_LINE = "spice/row_line.spice"
V_RRST = V_START - 32 * LSB
V_TRIM_RESET = 0.22
RESET_LEVELS = [V_RRST, V_TRIM_RESET - 32 * LSB]

# Crossing sweep, by the line level where each copy should cross
SWEEP_COPIES = 16
# The top stays above a dark pixel's crossing, V_RRST plus its residue, at every corner.
SWEEP_HIGH = 0.42
SWEEP_LOW = 0.16
# Line levels at which M_AMP is off in every copy, for the photodiode's reference level
OFF_HIGH = 0.75
OFF_LOW = 0.65

# Aim the first sweep inside the span, so that its copies cross at every corner
AIM_HIGH = 0.41
AIM_LOW = 0.21

# Trim codes run for the superposition, and the check code
BIT_CODES = [1, 2, 4, 8, 16]
CHECK_CODE = 31


def trim_bits(code):
    """The .param line of the trim word's five bits."""
    if not 0 <= code <= 31:
        raise MeasureError(f"trim code {code} is outside 0 to 31")
    return ".param " + " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(5))


def evenly(high, low, count):
    return [high - index * (high - low) / (count - 1) for index in range(count)]


def ramp_line(bench, code):
    """S0, S1 and D from the ramp generator and buffer on a dark row line."""
    text = bench.run("ramp_line", [trim_bits(code), ".include " + str(ROOT / "benches" / "ramp_line.sp")], [ROW_LINE])
    start, = nyacol_measure.require(nyacol_measure.parse_figures(text), ["line_at_release"], "ramp_line")
    if abs(start - V_START) > 10 * LSB:
        raise MeasureError(f"ramp_line: the line sits at {start:.4f} V before the release, not at V_START")
    table = nyacol_measure.read_table(bench.folder / "ramp_line.txt", ["time", "v(ramp)", "v(line)", "v(line_far)", "row_current"])

    # Fit the ramp node too, to tell the generator's bend from the buffer's
    slope, bend, worst_slope, worst_level = nyacol_measure.slope_fit(table["time"], table["v(ramp)"])
    print(f"ramp_line: ramp node S0 {slope:.2f} V/s, S1 {bend:.2f} /s, worst slope residual {worst_slope:.3f} %, "
          f"worst level deviation {worst_level:.3f} LSB", flush=True)
    slope, bend, worst_slope, worst_level = nyacol_measure.slope_fit(table["time"], table["v(line)"])

    # Read the drop at the peak row current
    peak = max(range(len(table["time"])), key=lambda index: table["row_current"][index])
    print(f"ramp_line: peak row current {table['row_current'][peak] * 1e6:.2f} uA at {table['time'][peak] * 1e6:.1f} us, "
          f"line at {table['v(line)'][peak]:.4f} V", flush=True)
    drop = table["v(line)"][peak] - table["v(line_far)"][peak]
    return {"ramp_slope_v_per_s": slope, "ramp_bend_per_s": bend, "ramp_fit_residual_pct": worst_slope,
            "ramp_level_deviation_lsb": worst_level, "line_drop_v": drop}


# Pixel of the drawn column whose devices and capacitors stand for the drawn pixel
DRAWN_PIXEL = 5


def drawn_pixel(bench):
    """The pixel as drawn, a subcircuit pixel_drawn made of one pixel's devices and the capacitors on its
    photodiode and drain from the extracted column, or None when the bench simulates the column's schematic.

    The extracted column puts about 1 fF more on each photodiode and 0.16 fF from it to M_AMP's drain, which move
    the crossing against the photodiode level by several LSB, so the block runs take the pixel as the
    whole-circuit benches see it. Capacitors to a neighbour's nodes go to VSS."""
    text = bench.netlist.read_text(errors="replace")
    found = re.search(r"^\.subckt\s+column\s.*?^\.ends", text, re.I | re.M | re.S)
    if not found:
        return None
    names = {f"PD{DRAWN_PIXEL}": "PD", f"xpixel{DRAWN_PIXEL}_d": "D", "vsig": "VSIG", f"RAMP{DRAWN_PIXEL}": "RAMP",
             f"RS{DRAWN_PIXEL}": "RS", f"RR{DRAWN_PIXEL}": "RR", "VSS": "VSS"}
    inner = {f"PD{DRAWN_PIXEL}", f"xpixel{DRAWN_PIXEL}_d"}
    devices, capacitors = [], []
    for line in found[0].splitlines()[1:-1]:
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Xx" and inner & set(fields[1:5]):
            devices.append(" ".join([fields[0]] + [names.get(node, "VSS") for node in fields[1:5]] + fields[5:]))
        elif fields[0][0] in "Cc" and inner & set(fields[1:3]):
            capacitors.append(" ".join([fields[0]] + [names.get(node, "VSS") for node in fields[1:3]] + fields[3:]))
    if len(devices) != 3 or not capacitors:
        raise MeasureError(f"the extracted column gave {len(devices)} devices and {len(capacitors)} capacitors "
                           f"for pixel {DRAWN_PIXEL}, not 3 and some")
    print(f"model_parameters: pixel as drawn, {len(capacitors)} capacitors, "
          f"{sum(float(line.split()[3]) for line in capacitors) * 1e15:.3f} fF in all", flush=True)
    return "\n".join([".subckt pixel_drawn PD VSIG RAMP RS RR VSS", *devices, *capacitors, ".ends"])


def pixel_deck(bench, deck, drawn):
    """The pixel deck to include: the deck itself, or a copy in the run folder on the pixel as drawn."""
    path = ROOT / "benches" / deck
    if drawn is None:
        return path
    text = re.sub(r"^(xpixel\S*\s.*\s)pixel\s*$", r"\1pixel_drawn", path.read_text(), flags=re.M)
    copy_path = bench.folder / f"drawn_{deck}"
    copy_path.write_text(drawn + "\n" + text)
    return copy_path


def start_levels(bench, targets):
    """Photodiode levels of a replica of M_AMP carrying I_LOAD with its source at each target."""
    bench.run("crossing_levels", [".include " + str(ROOT / "benches" / "crossing_levels.sp")])
    table = nyacol_measure.read_table(bench.folder / "crossing_levels.txt", ["v-sweep", "v(gate)"])
    return [nyacol_measure.interpolate(table["v-sweep"], table["v(gate)"], target) for target in targets]


def read_copies(figures, copies, where, optional=False, referred=False):
    """V_PD, V_X and t_comp of each copy, by copy. Unless optional, a copy without a crossing is a MeasureError.

    With referred, V_PD is the photodiode's level with M_AMP off, read with the line at OFF_HIGH and OFF_LOW and
    carried to V_START along that coupling, and the level read at V_START itself follows as a fourth value.
    Near the top of the range M_AMP already holds inversion charge at V_START, which the photodiode's charge
    does not see, so a level read there bends the crossing curve by up to 25 LSB."""
    found = {}
    for index in copies:
        names = [f"photodiode{index}", f"crossing{index}", f"vsig_fall{index}", f"out_rise{index}"]
        if referred:
            names += [f"photodiode_high{index}", f"photodiode_low{index}"]
        if optional and not all(name in figures for name in names):
            print(f"{where}: copy {index} has no crossing", flush=True)
            continue
        values = nyacol_measure.require(figures, names, where)
        photodiode, crossing, fall, rise = values[:4]
        if referred:
            coupling = (values[4] - values[5]) / (OFF_HIGH - OFF_LOW)
            found[index] = (values[5] - coupling * (OFF_LOW - V_START), crossing, rise - fall, photodiode)
            print(f"{where}: copy {index} V_PD {found[index][0]:.5f} V (at V_START {photodiode:.5f} V, off-state "
                  f"coupling {coupling:.4f}), V_X {crossing:.5f} V, t_comp {(rise - fall) * 1e9:.1f} ns", flush=True)
        else:
            found[index] = (photodiode, crossing, rise - fall)
            print(f"{where}: copy {index} V_PD {photodiode:.5f} V, V_X {crossing:.5f} V, "
                  f"t_comp {(rise - fall) * 1e9:.1f} ns", flush=True)
    return found


def sweep(bench, starts, part, optional=False):
    body = [".param " + " ".join(f"start{index}={level:.6f}" for index, level in enumerate(starts, start=1)),
            f".param off_high={OFF_HIGH} off_low={OFF_LOW}",
            ".include " + str(pixel_deck(bench, "crossing_sweep.sp", drawn_pixel(bench)))]
    return read_copies(nyacol_measure.parse_figures(bench.run(part, body)), range(1, len(starts) + 1), part, optional,
                       referred=True)


def start_for(aim, target):
    """The start level that the quadratic aim (lowest power first) maps to the target crossing, by Newton steps."""
    level = (target - aim[0]) / aim[1]
    for _ in range(20):
        level -= (aim[0] + aim[1] * level + aim[2] * level ** 2 - target) / (aim[1] + 2 * aim[2] * level)
    return level


def crossings(bench, starts):
    """a0 to a2 and t_comp from the crossing sweep, with the sweep's (V_PD, V_X) pairs.

    The replica's start levels miss the crossings by up to about 30 mV, because rs and the falling line couple
    into the floating photodiodes. A first sweep at inner targets gives a quadratic from start level to crossing,
    and the second sweep, at starts placed on that quadratic, is the one measured."""
    aimed = sweep(bench, starts, "crossing_aim", optional=True)
    if len(aimed) < 4:
        raise MeasureError(f"crossing_aim: only {len(aimed)} of {SWEEP_COPIES} copies crossed")
    aim, _ = nyacol_measure.polynomial_fit([starts[index - 1] for index in aimed], [aimed[index][1] for index in aimed], 2)
    copies = sweep(bench, [start_for(aim, target) for target in evenly(SWEEP_HIGH, SWEEP_LOW, SWEEP_COPIES)],
                   "crossing_sweep")

    # Fit the quadratic from V_PD to V_X
    pairs = [(value[0], value[1]) for value in copies.values()]
    (a0, a1, a2), worst = nyacol_measure.polynomial_fit([pair[0] for pair in pairs], [pair[1] for pair in pairs], 2)
    delays = [value[2] for value in copies.values()]
    return {"crossing_a0": a0, "crossing_a1": a1, "crossing_a2": a2, "crossing_fit_residual_lsb": worst / LSB,
            "crossing_high_v": max(pair[1] for pair in pairs), "crossing_low_v": min(pair[1] for pair in pairs),
            "comparator_delay_s": nyacol_measure.mean(delays), "comparator_delay_min_s": min(delays),
            "comparator_delay_max_s": max(delays), "crossing_points": sorted(pairs),
            "photodiode_pairs": sorted((value[3], value[0]) for value in copies.values())}


def reset_residue(bench, starts):
    """R after a reset at the pixel reset level and after the trim's reset at 0.22 V - 32 LSB, against the held line."""
    body = [f".param start17={starts[0]:.6f} start18={starts[1]:.6f}",
            ".include " + str(pixel_deck(bench, "reset_residue.sp", drawn_pixel(bench)))]
    figures = nyacol_measure.parse_figures(bench.run("reset_residue", body))
    before = nyacol_measure.require(figures, ["before_reset17", "before_reset18"], "reset_residue")
    print(f"reset_residue: photodiodes before the reset at {before[0]:.4f} V and {before[1]:.4f} V", flush=True)
    copies = read_copies(figures, [17, 18], "reset_residue")
    # Take R against the line as held through the reset, which the model's own line level stands for
    held = nyacol_measure.require(figures, ["line_held17", "line_held18"], "reset_residue")
    print(f"reset_residue: line held at {held[0]:.5f} V and {held[1]:.5f} V in the reset", flush=True)
    return {"reset_residue_v": copies[17][1] - held[0], "reset_residue_trim_v": copies[18][1] - held[1]}


def report(figures):
    """Print the numeric figures as 'name = value' lines."""
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}", flush=True)


def measure(bench, code=12):
    """Every model parameter at the bench's corner with the ramp at the given trim code, by name."""
    found = ramp_line(bench, code)
    report(found)
    # Find the photodiode start levels of the first sweep and of the reset copies
    starts = start_levels(bench, evenly(AIM_HIGH, AIM_LOW, SWEEP_COPIES) + RESET_LEVELS)
    for part, part_starts in ((crossings, starts[:SWEEP_COPIES]), (reset_residue, starts[SWEEP_COPIES:])):
        figures = part(bench, part_starts)
        report(figures)
        found.update(figures)
    return found


def typical_header(bench):
    """A copy of the bench's header at 27 C and 1.2 V, with its process, libraries and seed kept."""
    lines = bench.header.read_text().splitlines()
    temperatures = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    supplies = [index for index, line in enumerate(lines) if re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    if len(temperatures) != 1 or len(supplies) != 1:
        raise MeasureError(f"{bench.header} needs one .temp line and one .param vdd line, "
                           f"found {len(temperatures)} and {len(supplies)}")
    lines[temperatures[0]] = ".temp 27"
    lines[supplies[0]] = re.sub(r"(?i)(\.param\s+vdd\s*=\s*)[^\s,]+", r"\g<1>1.2", lines[supplies[0]], count=1)
    path = bench.folder / "header_27C_1p2V.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def superpose(fitted):
    """(S0, S1) for each of the 32 codes: code 0's pair plus the step of each bit that is set.

    fitted holds the pairs of code 0 and of the single-bit codes 1, 2, 4, 8 and 16."""
    missing = [code for code in [0] + BIT_CODES if code not in fitted]
    if missing:
        raise MeasureError(f"superposition needs codes {missing}")
    base = fitted[0]
    return [tuple(base[part] + sum(fitted[bit][part] - base[part] for bit in BIT_CODES if code & bit) for part in (0, 1))
            for code in range(32)]


def typical_bench(bench):
    """The bench at 27 C and 1.2 V of its own process, mismatch sample kept."""
    typical = copy.copy(bench)
    typical.header = typical_header(bench)
    typical.corner = f"{bench.corner} at 27 C and 1.2 V"
    return typical


def trim_residues(bench):
    """R after a reset at the pixel reset level and at the trim's, at 27 C and 1.2 V of the bench's process."""
    typical = typical_bench(bench)
    return reset_residue(typical, start_levels(typical, RESET_LEVELS))


def code_slopes(bench):
    """(S0, S1) of the ramp generator for each of the 32 trim codes, at 27 C and 1.2 V of the bench's process.

    Codes 0, 1, 2, 4, 8 and 16 are run and superposed on code 0. Code 31 is run too, and its distance from the
    superposition is printed."""
    typical = typical_bench(bench)
    text = typical.run("ramp_codes", [".include " + str(ROOT / "benches" / "ramp_generator_load.sp"),
                                      ".include " + str(ROOT / "benches" / "ramp_codes.sp")])
    codes = [0] + BIT_CODES + [CHECK_CODE]
    nyacol_measure.require(nyacol_measure.parse_figures(text), [f"ramp_run_code{code}" for code in codes], "ramp_codes")
    fitted = {}
    for code in codes:
        table = nyacol_measure.read_table(bench.folder / f"ramp_code{code}", ["time", "v(ramp)"])
        slope, bend, worst_slope, worst_level = nyacol_measure.slope_fit(table["time"], table["v(ramp)"])
        fitted[code] = (slope, bend)
        print(f"ramp_codes: code {code} S0 {slope:.2f} V/s, S1 {bend:.2f} /s, worst slope residual {worst_slope:.3f} %, "
              f"worst level deviation {worst_level:.3f} LSB", flush=True)
    pairs = superpose(fitted)
    print(f"code31_superposition_error_pct = {100 * (pairs[CHECK_CODE][0] / fitted[CHECK_CODE][0] - 1):.4g}", flush=True)
    print(f"code31_bend_superposition_error_per_s = {pairs[CHECK_CODE][1] - fitted[CHECK_CODE][1]:.4g}", flush=True)
    return pairs


def main():
    began = time.monotonic()
    bench = Bench("model_parameters")
    print(f"model_parameters: corner {bench.corner}, run folder {bench.folder}", flush=True)
    measure(bench)
    for code, (slope, bend) in enumerate(code_slopes(bench)):
        print(f"ramp_codes: code {code} superposed S0 {slope:.2f} V/s, S1 {bend:.2f} /s", flush=True)
    print(f"model_parameters: done in {time.monotonic() - began:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    nyacol_measure.run_script(main, "model_parameters")
