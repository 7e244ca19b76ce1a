"""nyacol measurement helpers

Figures that the bench scripts compute from simulator output: counts from comparator trip instants,
window placement, the CDS error and the spread of a column's codes.
"""

import math
import re
import sys

LSB = 0.300 / 512
PERIOD = 200e-9
V_START = 0.45
WINDOW_CODES = 16
SYNC_LATENCY = 2
WINDOW_LENGTH = WINDOW_CODES + SYNC_LATENCY
MISS = 511

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class MeasureError(Exception):
    """A simulation result that is missing or cannot be read."""


def parse_figures(text):
    """Every 'name = number' line of a simulator log, by name in lower case. The last value wins."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def require(figures, names, where):
    """The named figures, or MeasureError naming those that are absent or not finite."""
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasureError(f"{where}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def code_from_trip(trip, start, window, length=WINDOW_LENGTH, period=PERIOD):
    """The code that the column logic latches for a comparator edge at time trip.

    The conversion starts at the clock edge start with the counter at window. The edge is sampled at the
    next clock edge and passes two flip-flops, so the code is window + k + 1, where k counts the edges up
    to and including the first one after the trip. An edge before the first period or too late for the
    synchroniser to finish inside the conversion is a miss, read as 511."""
    if trip is None or not math.isfinite(trip):
        return MISS
    edges = math.ceil((trip - start) / period - 1e-9)
    if edges < 1 or edges > length - SYNC_LATENCY:
        return MISS
    return min(window + edges + 1, MISS)


def fractional_code(trip, start, window, length=WINDOW_LENGTH, period=PERIOD):
    """The code of a comparator edge at time trip with its fraction of a period, for spreads below one LSB.

    The conversion starts at the clock edge start with the counter at window, so an edge k periods in reads
    window + k. An edge that code_from_trip counts as a miss is a MeasureError."""
    if code_from_trip(trip, start, window, length, period) == MISS:
        raise MeasureError(f"no crossing inside the window from code {window}")
    return window + (trip - start) / period


def window_for(crossing_volts, margin=8):
    """The window code that puts a crossing at the given ramp level about margin codes into its window."""
    predicted = (V_START - crossing_volts) / LSB + 1
    return max(0, min(MISS - WINDOW_CODES, round(predicted) - margin))


def cds_error(cds_code, crossing_reset, crossing_signal):
    """The CDS code minus the analog difference of the two crossing levels, in LSB."""
    return cds_code - (crossing_reset - crossing_signal) / LSB


def sigma(values):
    """Sample standard deviation about the mean; needs two values or more."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a spread needs two finite values or more, got {values}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def mean(values):
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a mean needs finite values, got {values}")
    return sum(values) / len(values)


def column_codes(signal_codes, reset_codes):
    """The CDS codes of a column, signal minus reset. A conversion that missed its window leaves the pixel
    without a code, so the column has no spread to report and MeasureError names the misses."""
    if len(signal_codes) != len(reset_codes) or not signal_codes:
        raise MeasureError("a column needs one signal and one reset code for each pixel")
    missed = [index for index, codes in enumerate(zip(signal_codes, reset_codes)) if MISS in codes]
    if missed:
        raise MeasureError(f"{len(missed)} of {len(signal_codes)} pixels missed a window (pixels {missed})")
    return [signal - reset for signal, reset in zip(signal_codes, reset_codes)]


def run_script(main, name):
    """Run a bench script's main and exit with its status; a MeasureError prints why and exits 1."""
    try:
        sys.exit(main())
    except MeasureError as problem:
        print(f"{name}: cannot measure: {problem}", file=sys.stderr)
        sys.exit(1)


def transition_inl(points):
    """INL and DNL of a transfer from (input level, code) points, at its code transitions, in LSB.

    The input falls as the code rises (a photodiode level against its CDS code). Each transition level is the
    midpoint between the last point below a code and the first point at or above it. A straight line is fitted to
    the transition levels against their codes, and the INL is the largest distance of a transition from it, in
    codes. Returns (inl, dnl, volts_per_code, first_code, last_code)."""
    points = sorted(points, key=lambda point: -point[0])
    if len(points) < 4 or not all(math.isfinite(level) for level, _ in points):
        raise MeasureError(f"a transfer needs four finite points or more, got {len(points)}")
    codes = [code for _, code in points]
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        raise MeasureError("the codes do not rise as the input falls")
    transitions = {}
    for (level_before, code_before), (level_after, code_after) in zip(points, points[1:]):
        for code in range(code_before + 1, code_after + 1):
            transitions[code] = 0.5 * (level_before + level_after)
    if len(transitions) < 3:
        raise MeasureError(f"a transfer needs three code transitions or more, got {len(transitions)}")
    keys = sorted(transitions)
    count = len(keys)
    mean_code = sum(keys) / count
    mean_level = sum(transitions[key] for key in keys) / count
    slope = (sum((key - mean_code) * (transitions[key] - mean_level) for key in keys)
             / sum((key - mean_code) ** 2 for key in keys))
    if slope == 0:
        raise MeasureError("the transfer is flat")
    errors = [(transitions[key] - mean_level - slope * (key - mean_code)) / slope for key in keys]
    inl = max(errors, key=abs)
    steps = [(transitions[later] - transitions[earlier]) / slope - (later - earlier) for earlier, later in zip(keys, keys[1:])]
    dnl = max(steps, key=abs)
    return inl, dnl, slope, keys[0], keys[-1]
