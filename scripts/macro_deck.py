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

# The first clock edge after the supplies and bias have settled
# VBP's and VBN's 20 pF decouplings charge in 4 to 6 us from a cold start (the row bench's settle run), and the
# row bench fails where they take longer than this.
FIRST_EDGE = 10.1e-6

# Window start above the scout's crossing, in codes
MARGIN = 8

# The scout's own window: 64 codes, opening 32 codes above the estimate of the pixel copies
# The FPN benches use 96 codes opening 48 above, because their copies have no mismatch while row 0 of the macro
# has its own, and at ss the copies' estimate of a mid-scale crossing was 35 codes off.
SCOUT_CODES = 64
SCOUT_ABOVE = 32

# Relative tolerance of the window scout's run
# In a 40 us piece of an FPN sample's scout at ss it took 29% fewer time points than 1e-4.
SCOUT_RELTOL = 3e-4

# Periods of the photodiode reading ahead of a probed row
PROBE_PERIODS = 10

LINE = "v(xmacro.xanalog.line{})"
VSIG = "v(xmacro.xanalog.xcolumn.vsig)"
VBP, VBN = "v(xmacro.xanalog.vbp)", "v(xmacro.xanalog.vbn)"
VREF, SENSE = "v(xmacro.xanalog.vref)", "v(xmacro.xanalog.sense)"


def on_grid(time):
    """The first clock edge (100 ns + k periods) at or after time."""
    periods = -(-(time - 100e-9 - 1e-12) // PERIOD)
    return 100e-9 + periods * PERIOD


def trim_pins(code):
    """The tester's TRIM[4:0] lines at a code, each pin through 1 kOhm."""
    if not 0 <= code <= 31:
        raise measure.MeasureError(f"trim code {code} is outside 0 to 31")
    lines = [f"* Trim pins at code {code}", "vtrim_high trim_high_source 0 pwl(0 0 1u {vdd})", "vtrim_low trim_low_source 0 0"]
    for bit in range(4, -1, -1):
        lines.append(f"rtrim{bit} trim_{'high' if code >> bit & 1 else 'low'}_source trim{bit} 1k")
    return lines


def deck_body(sequence, rows, exposures, probes=(), far_exposures=(), names=None, trim_code=12, end=None):
    """The deck of the macro over the sequence, with meas lines for each converted row.

    exposures are (pixel, start, current) triples of light on a photodiode for EXPOSURE from start, and
    far_exposures the same for the far columns' lumped photodiode of a row. probes are (pixel, time) pairs at
    which V_PD and VSIG are read. names label each row's meas lines (the row's index by default). The trim pins
    are set to trim_code. The run ends one period after the last row, or at end where given."""
    names = names or [str(row.row) for row in rows]
    end = end or rows[-1].time(rows[-1].end + 1)
    # Solve with KLU, which gives the same trips in 12% less time on the whole circuit. The block benches keep
    # ngspice's default solver, because with KLU the ramp trim bench's operating point failed in one sample.
    body = [".option klu", ".csparam half = {vdd / 2}",
            "* Supplies, ramped up over 1 us for a start from zero with uic",
            *(f"v{name} {name} 0 pwl(0 0 1u {{vdd}})" for name in ("vdda", "vddb", "vddr", "vddo", "vddd")),
            "* Bias current, 1 uA from a high-impedance source", "ibias vddb ibias 1u", "rbias vddb ibias 100meg",
            *trim_pins(trim_code),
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
             f"save v(comparator) {VSIG} {VBP} {VBN} {VREF} {SENSE} " + " ".join(f"v(pd{index})" for index in range(16))
             + " " + " ".join(sorted({LINE.format(row.row) for row in rows})),
             # Limit the step to half a clock period. Against 40 ns it moved the trips of a scout row by at most
             # 1.2 ns (0.006 LSB) and ran 15% faster, since the edges and the trips set the step, not the limit.
             f"tran 10n {end:.9g} 0 100n uic",
             f"let vref_sense = {VREF} - {SENSE}"]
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
                 f"meas tran vbp_high{name} max {VBP} from={row.time(0):.9g} to={row.time(row.end):.9g}",
                 f"meas tran vbp_low{name} min {VBP} from={row.time(0):.9g} to={row.time(row.end):.9g}"]
        body += _reference_meas(row, name)
    for index, when in probes:
        body += [f"meas tran pd_previous{index} find v(pd{index}) at={when:.9g}",
                 f"meas tran vsig_previous{index} find {VSIG} at={when:.9g}"]
    body.append(".endc")
    return body


# Settling of the bias from power-up: each node within its tolerance of its level at SETTLE_END, in V
# VREF is taken against the replica's level, which it follows. The held ramp has no defined level before the
# first row's ramp reset and drifts with leakage, and VREF minus the sense node moves with the line's level.
SETTLE_END = 60e-6
REPLICA = "v(xmacro.xanalog.replica)"
SETTLE_TOLERANCE = {"vbn": (VBN, 1e-3), "vbp": (VBP, 1e-3), "vref": ("vref_follow", 0.3e-3)}


def settle_body():
    """The idle macro from power-up to SETTLE_END, with no row selected, and meas lines for the last instant at
    which each shared reference leaves its tolerance about its final level."""
    body = deck_body(Sequence(), [], [], end=SETTLE_END)
    save = body.index(".control") + 1
    body[save] += f" {REPLICA}"
    body.insert(save + 2, f"let vref_follow = {VREF} - {REPLICA}")
    control = body.index(".endc")
    lines = []
    for label, (node, tolerance) in SETTLE_TOLERANCE.items():
        lines += [f"meas tran {label}_final find {node} at={SETTLE_END - 0.1e-6:.9g}",
                  f"let {label}_error = abs({node} - {label}_final)",
                  # Preset a marker, since a failed meas keeps the old value
                  f"let {label}_settled = 0",
                  f"meas tran {label}_settled when {label}_error={tolerance:g} fall=last",
                  f"print {label}_settled"]
    return body[:control] + lines + body[control:]


def settle_time(figures, where):
    """The time in s after which VBN, VBP and VREF against the replica all stay within their tolerances."""
    times = measure.require(figures, [f"{label}_settled" for label in SETTLE_TOLERANCE], where)
    if min(times) <= 0:
        raise measure.MeasureError(f"{where}: a reference never crossed its tolerance, so its settling was not found")
    for label, value in zip(SETTLE_TOLERANCE, times):
        print(f"{where}: {label} settles at {value * 1e6:.2f} us", flush=True)
    return max(times)


def _reference_meas(row, name):
    """meas lines for the shared references over one row: VBP and VBN against their levels just before the row,
    and VREF minus the sense node over each conversion against its value where the window opens."""
    before, start, end = row.time(0) - 50e-9, row.time(0), row.time(row.end)
    lines = []
    for node, label in ((VBP, "vbp"), (VBN, "vbn")):
        lines += [f"meas tran {label}_before{name} find {node} at={before:.9g}",
                  f"meas tran {label}_row_high{name} max {node} from={start:.9g} to={end:.9g}",
                  f"meas tran {label}_row_low{name} min {node} from={start:.9g} to={end:.9g}"]
    for kind, first in (("signal", row.signal_start), ("reset", row.reset_start)):
        opens, closes = row.time(first), row.time(first + row.length)
        lines += [f"meas tran vref_open_{kind}{name} find vref_sense at={opens:.9g}",
                  f"meas tran vref_high_{kind}{name} max vref_sense from={opens:.9g} to={closes:.9g}",
                  f"meas tran vref_low_{kind}{name} min vref_sense from={opens:.9g} to={closes:.9g}"]
    return lines


def reference_deviations(figures, names, where):
    """The largest deviations in mV over the named rows: VBP and VBN from their levels before the row, and VREF
    minus the sense node from its value where each window opens. Prints one line a row and returns the three."""
    worst = {"vbp": 0.0, "vbn": 0.0, "vref": 0.0}
    for name in names:
        found = {}
        for label in ("vbp", "vbn"):
            before, high, low = measure.require(figures, [f"{label}_{part}{name}" for part in ("before", "row_high", "row_low")], where)
            found[label] = max(high - before, before - low) * 1e3
        deviations = []
        for kind in ("signal", "reset"):
            opens, high, low = measure.require(figures, [f"vref_{part}_{kind}{name}" for part in ("open", "high", "low")], where)
            deviations.append(max(high - opens, opens - low) * 1e3)
        found["vref"] = max(deviations)
        print(f"{where}: row {name}: VBP within {found['vbp']:.3f} mV and VBN within {found['vbn']:.3f} mV of their levels "
              f"before the row, VREF minus the sense node within {found['vref']:.3f} mV of its value at each window start", flush=True)
        for label in worst:
            worst[label] = max(worst[label], found[label])
    return worst


def print_deviations(worst):
    """The 'name = value' lines of reference_deviations' result."""
    for label in ("vbp", "vbn", "vref"):
        print(f"{label}_deviation_mv = {worst[label]:.6g}")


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
              probe=False, trim_code=12, reltol=None):
    """One row of the macro converted with windows of `codes` codes opening `above` codes above the estimates.

    The row runs once as the previous frame's row from previous_edge, its photodiode is exposed, and the row is
    then converted. With probe, the row is first selected for PROBE_PERIODS with its line held at V_START, and its
    V_PD is read at the end of that as pd_previous<row>. Returns the row, its window codes by conversion, and the
    deck's figures. reltol, where given, loosens the run's relative tolerance."""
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
    body = deck_body(sequence, [row], [(row_index, exposure_start, light)], probes, trim_code=trim_code)
    if reltol:
        body.insert(0, f".option reltol={reltol:g}")
    return row, starts, measure.parse_figures(bench.run("scout_macro", body, LEVELS))


def scout(bench, estimate_signal, estimate_reset, light, row_index, previous_edge, codes=SCOUT_CODES, above=SCOUT_ABOVE,
          trim_code=12):
    """Crossing levels of one pixel on the macro itself, each found in a 64-code window.

    Returns the row line's levels at the signal and reset trips, then the codes at which they fall, with their
    fractions."""
    # Loosen reltol to 3e-4, as the FPN runs do, since the scout only places windows 8 codes before its crossing
    row, starts, figures = scout_run(bench, estimate_signal, estimate_reset, light, row_index, previous_edge, codes, above,
                                     trim_code=trim_code, reltol=SCOUT_RELTOL)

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
