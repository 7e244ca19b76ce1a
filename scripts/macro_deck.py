"""nyacol whole-circuit decks at the sequencer's timing

The macro with its supplies, bias, trim pins, sequencer waveforms and photodiodes, for the benches that keep
the logic out of the run, and the window scout that places their 16-code windows on the macro itself.
"""

import math

import nyacol_measure as measure
from nyacol_measure import LSB, PERIOD, SYNC_LATENCY, V_START
from row_sequence import Row, Sequence
from spice_run import LEVELS

LIGHT = {"dark": 0.0, "mid": 240e-12}
EXPOSURE = 10e-6

# The first clock edge after the supplies, bias and ramp have settled
# VBP's 20 pF decoupling charges through the 1.2 uA load reference, which takes about 8 us from a cold start.
FIRST_EDGE = 15.1e-6

# Window start above the scout's crossing, in codes
MARGIN = 8

# The scout's own window: 64 codes, opening 32 codes above the estimate of the pixel copies
# The FPN benches use 96 codes opening 48 above, because their copies have no mismatch while row 0 of the macro
# has its own, and at ss the copies' estimate of a mid-scale crossing was 35 codes off.
SCOUT_CODES = 64
SCOUT_ABOVE = 32

# Periods of the photodiode reading ahead of a probed row
PROBE_PERIODS = 10

LINE = "v(xmacro.xanalog.line{})"
VSIG = "v(xmacro.xanalog.xcolumn.vsig)"


def on_grid(time):
    """The first clock edge (100 ns + k periods) at or after time."""
    periods = -(-(time - 100e-9 - 1e-12) // PERIOD)
    return 100e-9 + periods * PERIOD


def deck_body(sequence, rows, exposures, probes=(), far_exposures=(), names=None):
    """The deck of the macro over the sequence, with meas lines for each converted row.

    exposures are (pixel, start, current) triples of light on a photodiode for EXPOSURE from start, and
    far_exposures the same for the far columns' lumped photodiode of a row. probes are (pixel, time) pairs at
    which V_PD and VSIG are read. names label each row's meas lines (the row's index by default)."""
    names = names or [str(row.row) for row in rows]
    # Solve with KLU, which gives the same trips in 12% less time on the whole circuit. The block benches keep
    # ngspice's default solver, because with KLU the ramp trim bench's operating point failed in one sample.
    body = [".option klu", ".csparam half = {vdd / 2}",
            "* Supplies, ramped up over 1 us for a start from zero with uic",
            *(f"v{name} {name} 0 pwl(0 0 1u {{vdd}})" for name in ("vdda", "vddb", "vddr", "vddo", "vddd")),
            "* Bias current, 1 uA from a high-impedance source", "ibias vddb ibias 1u", "rbias vddb ibias 100meg",
            "* Trim pins at code 12", "vtrim_high trim_high_source 0 pwl(0 0 1u {vdd})", "vtrim_low trim_low_source 0 0",
            "rtrim4 trim_low_source trim4 1k", "rtrim3 trim_high_source trim3 1k", "rtrim2 trim_high_source trim2 1k",
            "rtrim1 trim_low_source trim1 1k", "rtrim0 trim_low_source trim0 1k",
            "* Sequencer waveforms", *sequence.sources(),
            "* Photodiodes, lit only during their exposures"]
    body += [f"cphotodiode{index} pd{index} 0 10f" for index in range(16)]
    body += _light_sources("ilight", "pd{}", exposures)
    # Expose the far columns of a row
    # Their 127 photodiodes are one lumped node of 1.27 pF, so 60 nA over the exposure takes them about
    # 0.47 V down from the reset level, near 0.2 V, as saturated pixels.
    body += _light_sources("ifar_light", "xmacro.xanalog.xfar.pd{}", far_exposures)
    body += ["* Macro",
             "xmacro vdda vddb vddr vddo vddd 0 ibias vramp trim4 trim3 trim2 trim1 trim0 ramp_reset ramp_hold row_reset",
             "+ " + " ".join(f"sel{index}" for index in range(16)),
             "+ " + " ".join(f"pd{index}" for index in range(16)) + " comparator nyacol",
             *(f".ic v(pd{index})=0.5" for index in range(16)),
             # Start the far columns' photodiodes dark too, not at 0 V, which a first reset would see as saturated
             *(f".ic v(xmacro.xanalog.xfar.pd{index})=0.5" for index in range(16)),
             ".control",
             f"save v(comparator) {VSIG} v(xmacro.xanalog.vbp) " + " ".join(f"v(pd{index})" for index in range(16))
             + " " + " ".join(sorted({LINE.format(row.row) for row in rows})),
             # Limit the step to half a clock period. Against 40 ns it moved the trips of a scout row by at most
             # 1.2 ns (0.006 LSB) and ran 15% faster, since the edges and the trips set the step, not the limit.
             f"tran 10n {rows[-1].time(rows[-1].end + 1):.9g} 0 100n uic"]
    for row, name in zip(rows, names):
        index = row.row
        line = LINE.format(index)
        signal, reset = row.time(row.signal_start), row.time(row.reset_start)
        body += [f"meas tran trip_signal{name} when v(comparator)=half rise=1 td={signal:.9g}",
                 f"meas tran trip_reset{name} when v(comparator)=half rise=1 td={reset:.9g}",
                 f"meas tran vx_signal{name} find {line} when v(comparator)=half rise=1 td={signal:.9g}",
                 f"meas tran vx_reset{name} find {line} when v(comparator)=half rise=1 td={reset:.9g}",
                 f"meas tran comparator_signal{name} find v(comparator) at={signal:.9g}",
                 f"meas tran comparator_reset{name} find v(comparator) at={reset:.9g}",
                 f"meas tran pd_signal{name} find v(pd{index}) at={signal:.9g}",
                 f"meas tran pd_reset{name} find v(pd{index}) at={reset:.9g}",
                 f"meas tran pd_own_reset{name} find v(pd{index}) at={row.time(row.level_reset):.9g}",
                 f"meas tran vsig_signal{name} find {VSIG} at={signal:.9g}",
                 f"meas tran vsig_reset{name} find {VSIG} at={reset:.9g}",
                 f"meas tran vsig_own_reset{name} find {VSIG} at={row.time(row.level_reset):.9g}",
                 f"meas tran vbp_high{name} max v(xmacro.xanalog.vbp) from={row.time(0):.9g} to={row.time(row.end):.9g}",
                 f"meas tran vbp_low{name} min v(xmacro.xanalog.vbp) from={row.time(0):.9g} to={row.time(row.end):.9g}"]
    for index, when in probes:
        body += [f"meas tran pd_previous{index} find v(pd{index}) at={when:.9g}",
                 f"meas tran vsig_previous{index} find {VSIG} at={when:.9g}"]
    body.append(".endc")
    return body


def _light_sources(prefix, node, exposures):
    """Current sources for a list of (index, start, current) exposures, one source for each index."""
    points = {}
    for index, start, current in exposures:
        if current:
            points.setdefault(index, []).extend([(start, 0), (start + 10e-9, current), (start + EXPOSURE, current),
                                                 (start + EXPOSURE + 10e-9, 0)])
    lines = []
    for index, pairs in points.items():
        pairs.sort()
        text = " ".join(f"{time:.9g} {current:.4g}" for time, current in [(0.0, 0.0)] + pairs)
        lines.append(f"{prefix}{index} {node.format(index)} 0 pwl({text})")
    return lines


def scout_run(bench, estimate_signal, estimate_reset, light, row_index, previous_edge, codes=SCOUT_CODES, above=SCOUT_ABOVE,
              probe=False):
    """One row of the macro converted with windows of `codes` codes opening `above` codes above the estimates.

    The row runs once as the previous frame's row from previous_edge, its photodiode is exposed, and the row is
    then converted. With probe, the row is first selected for PROBE_PERIODS with its line held at V_START, and its
    V_PD is read at the end of that as pd_previous<row>. Returns the row, its window codes by conversion, and the
    deck's figures."""
    sequence = Sequence()
    previous = Row(previous_edge, window=True, row=row_index)
    sequence.row(previous, measure.window_for(estimate_signal, MARGIN), measure.window_for(estimate_reset, MARGIN))
    exposure_start = previous.time(previous.end) + 1e-6
    first_edge = on_grid(exposure_start + EXPOSURE + 1e-6)
    probes = []
    if probe:
        probes.append((row_index, first_edge + (PROBE_PERIODS - 0.25) * PERIOD))
        first_edge = sequence.selected_at_start(row_index, first_edge, PROBE_PERIODS)
    length = codes + SYNC_LATENCY
    row = Row(first_edge, row=row_index, length=length)
    starts = {name: measure.window_for(level, above) for name, level in (("signal", estimate_signal), ("reset", estimate_reset))}
    sequence.row(row, starts["signal"], starts["reset"])
    body = deck_body(sequence, [row], [(row_index, exposure_start, light)], probes)
    return row, starts, measure.parse_figures(bench.run("scout_macro", body, LEVELS))


def scout(bench, estimate_signal, estimate_reset, light, row_index, previous_edge, codes=SCOUT_CODES, above=SCOUT_ABOVE):
    """Crossing levels of one pixel on the macro itself, each found in a 64-code window.

    Returns the row line's levels at the signal and reset trips, then the codes at which they fall, with their
    fractions."""
    row, starts, figures = scout_run(bench, estimate_signal, estimate_reset, light, row_index, previous_edge, codes, above)

    # Accept only trips inside the scout's windows
    levels, found = [], []
    for name, start in (("signal", row.signal_start), ("reset", row.reset_start)):
        trip = figures.get(f"trip_{name}{row_index}")
        code = measure.code_from_trip(trip, row.time(start), starts[name], row.length)
        if code == measure.MISS or code <= starts[name] + 2:
            raise measure.MeasureError(f"scout: the {name} crossing is outside the scout's window from code {starts[name]}")
        levels += measure.require(figures, [f"vx_{name}{row_index}"], "scout")
        found.append(measure.fractional_code(trip, row.time(start), starts[name], row.length))
        print(f"{bench.name}: scout {name} crossing at code {found[-1]:.2f}, line at {levels[-1]:.4f} V", flush=True)
    return levels + found


def window_before(code, margin=MARGIN):
    """The window code that puts a crossing found at code (with its fraction) margin periods into the window.

    Windows are placed from the scout's codes, not from its line levels, because the row line sits a few LSB
    off the ramp's nominal level (the VREF replica's current passes the sense switch)."""
    return max(0, min(measure.MISS - measure.WINDOW_CODES, math.floor(code) - margin))


def estimate(bench):
    """Crossing levels from the pixel copies of benches/row_scout.sp, to place the scout's own windows."""
    from spice_run import ROOT
    figures = measure.parse_figures(bench.run("scout", [".include " + str(ROOT / "benches" / "row_scout.sp")]))
    return measure.require(figures, ["scout_vx_signal", "scout_vx_reset"], "scout")
