#!/usr/bin/env python3
"""FPN bench: 16 pixels of one column, dark or at mid-scale

The bench drives the sequencer's waveforms itself, so the logic stays out of this long run. Every row is
first reset as the reset half of a row, light with equal photocurrent then falls on all 16 photodiodes (none for dark),
and each row is converted in window mode. Each count is taken from the comparator's trip instant on the
clock grid, with the synchroniser's latency, as the column logic would latch it.
"""

import sys

import nyacol_measure as measure
from nyacol_measure import PERIOD
from row_sequence import Row, Sequence
from row_bench import MARGIN
from spice_run import LEVELS, ROOT, Bench

LIGHT = {"dark": 0.0, "mid": 240e-12}
EXPOSURE = 10e-6

# The first clock edge after the supplies, bias and ramp have settled
FIRST_EDGE = 5.1e-6


def deck_body(sequence, rows, light, exposure_start):
    body = [".csparam half = {vdd / 2}",
            "* Supplies, ramped up over 1 us for a start from zero with uic",
            *(f"v{name} {name} 0 pwl(0 0 1u {{vdd}})" for name in ("vdda", "vddb", "vddr", "vddo", "vddd")),
            "* Bias current, 1 uA from a high-impedance source", "ibias vddb ibias 1u", "rbias vddb ibias 100meg",
            "* Trim pins at code 12", "vtrim_high trim_high_source 0 pwl(0 0 1u {vdd})", "vtrim_low trim_low_source 0 0",
            "rtrim4 trim_low_source trim4 1k", "rtrim3 trim_high_source trim3 1k", "rtrim2 trim_high_source trim2 1k",
            "rtrim1 trim_low_source trim1 1k", "rtrim0 trim_low_source trim0 1k",
            "* Sequencer waveforms", *sequence.sources(),
            "* Photodiodes with equal photocurrent during the exposure"]
    for index in range(16):
        body.append(f"cphotodiode{index} pd{index} 0 10f")
        if light:
            body.append(f"ilight{index} pd{index} 0 pwl(0 0 {exposure_start:.9g} 0 {exposure_start + 10e-9:.9g} {light:.4g} "
                        f"{exposure_start + EXPOSURE:.9g} {light:.4g} {exposure_start + EXPOSURE + 10e-9:.9g} 0)")
    body += ["* Macro",
             "xmacro vdda vddb vddr vddo vddd 0 ibias vramp trim4 trim3 trim2 trim1 trim0 ramp_reset ramp_hold row_reset",
             "+ " + " ".join(f"sel{index}" for index in range(16)),
             "+ " + " ".join(f"pd{index}" for index in range(16)) + " comparator nyacol",
             *(f".ic v(pd{index})=0.5" for index in range(16)),
             ".control",
             "save v(comparator) " + " ".join(f"v(pd{index})" for index in range(16)),
             f"tran 10n {rows[-1].time(rows[-1].end + 1):.9g} 0 40n uic"]
    for row in rows:
        index = row.row
        body += [f"meas tran trip_signal{index} when v(comparator)=half rise=1 td={row.time(row.signal_start):.9g}",
                 f"meas tran trip_reset{index} when v(comparator)=half rise=1 td={row.time(row.reset_start):.9g}",
                 f"meas tran pd_signal{index} find v(pd{index}) at={row.time(row.signal_start):.9g}",
                 f"meas tran pd_reset{index} find v(pd{index}) at={row.time(row.reset_start):.9g}"]
    body.append(".endc")
    return body


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    if kind not in LIGHT:
        raise measure.MeasureError(f"say dark or mid, not '{kind}'")
    bench = Bench(f"fpn_{kind}")

    # Scout the crossings
    scout = measure.parse_figures(bench.run("scout", [".include " + str(ROOT / "benches" / "row_scout.sp")]))
    vx_reset, vx_signal = measure.require(scout, ["scout_vx_reset", "scout_vx_signal"], "scout")
    if kind == "dark":
        vx_signal = vx_reset
    win_signal, win_reset = measure.window_for(vx_signal, MARGIN), measure.window_for(vx_reset, MARGIN)
    expected = (vx_reset - vx_signal) / measure.LSB
    print(f"fpn_{kind}: windows {win_signal} (signal) and {win_reset} (reset)")

    # Lay out the rows
    sequence, first = Sequence(), FIRST_EDGE
    for index in range(16):
        first = sequence.pre_reset(index, first)
    exposure_start = first + 2e-6
    first = exposure_start + EXPOSURE + 2e-6
    first = 100e-9 + round((first - 100e-9) / PERIOD) * PERIOD
    rows = []
    for index in range(16):
        rows.append(Row(first, window=True, row=index))
        sequence.row(rows[-1], win_signal, win_reset)
        first = rows[-1].time(rows[-1].end + 1)

    # Convert the column
    clock = [f"* Clock grid: edges at 100 ns + k * {PERIOD * 1e9:.0f} ns"]
    figures = measure.parse_figures(bench.run("column", clock + deck_body(sequence, rows, LIGHT[kind], exposure_start), LEVELS))

    # Count each pixel
    signal_codes, reset_codes, reset_levels = [], [], []
    for row in rows:
        index = row.row
        signal_codes.append(measure.code_from_trip(figures.get(f"trip_signal{index}"), row.time(row.signal_start), win_signal))
        reset_codes.append(measure.code_from_trip(figures.get(f"trip_reset{index}"), row.time(row.reset_start), win_reset))
        reset_levels.append(measure.require(figures, [f"pd_reset{index}"], "column")[0])
        print(f"fpn_{kind}: row {index} signal {signal_codes[-1]} reset {reset_codes[-1]}")
    print(f"win_signal = {win_signal}")
    print(f"win_reset = {win_reset}")
    print(f"pd_reset_spread_mv = {measure.sigma(reset_levels) * 1e3:.6g}")
    cds = measure.column_codes(signal_codes, reset_codes)

    # Report
    print(f"cds_mean = {measure.mean(cds):.6g}")
    print(f"mean_shift_lsb = {measure.mean(cds) - expected:.6g}")
    print(f"sigma_raw_lsb = {measure.sigma(signal_codes):.6g}")
    print(f"sigma_lsb = {measure.sigma(cds):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as problem:
        print(f"fpn: cannot measure: {problem}", file=sys.stderr)
        sys.exit(1)
