"""nyacol measurement helpers

Figures that the bench scripts compute from simulator output: counts from comparator trip instants,
window placement, the CDS error and the spread of a column's codes, and the model parameters' fits (wrdata
tables, polynomial fits, a ramp's slope against its level).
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


def fine_cds(conversions):
    """The CDS of each pixel from its trip instants as fractional codes, for a spread below the code grid.

    conversions holds one (signal trip, signal start, signal window, reset trip, reset start, reset window)
    tuple a pixel. A trip outside its window leaves the pixel without a fine code, so MeasureError names it."""
    if not conversions:
        raise MeasureError("a column needs at least one pixel's trips")
    codes, missed = [], []
    for index, conversion in enumerate(conversions):
        if len(conversion) != 6:
            raise MeasureError(f"pixel {index}: expected six values, found {len(conversion)}")
        signal_trip, signal_start, signal_window, reset_trip, reset_start, reset_window = conversion
        try:
            codes.append(fractional_code(signal_trip, signal_start, signal_window)
                         - fractional_code(reset_trip, reset_start, reset_window))
        except (MeasureError, TypeError):
            missed.append(index)
    if missed:
        raise MeasureError(f"{len(missed)} of {len(conversions)} pixels have no fine code (pixels {missed})")
    return codes


def run_script(main, name):
    """Run a bench script's main and exit with its status; a MeasureError prints why and exits 1."""
    try:
        sys.exit(main())
    except MeasureError as problem:
        print(f"{name}: cannot measure: {problem}", file=sys.stderr)
        sys.exit(1)


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by the names asked for.

    The first column is the scale, time or the swept source. A missing file, a missing column or a line that is not all numbers is a
    MeasureError, and so is a table with fewer than two rows."""
    try:
        lines = open(path).read().split("\n")
    except OSError as problem:
        raise MeasureError(f"cannot read {path}: {problem}")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no table")
    heading = [name.lower() for name in rows[0]]
    missing = [name for name in names if name.lower() not in heading]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(heading):
            raise MeasureError(f"{path} line {number} has {len(row)} values for {len(heading)} columns")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers: {' '.join(row)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        for name in names:
            columns[name].append(values[heading.index(name.lower())])
    return columns


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("the fit's equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            factor = rows[index][column] / rows[column][column]
            rows[index] = [value - factor * pivot_value for value, pivot_value in zip(rows[index], rows[column])]
    result = [0.0] * size
    for index in reversed(range(size)):
        known = sum(rows[index][column] * result[column] for column in range(index + 1, size))
        result[index] = (rows[index][size] - known) / rows[index][index]
    return result


def polynomial_fit(xs, ys, degree):
    """Least-squares polynomial coefficients, lowest power first, and the worst residual.

    The fit is made about the mean of xs and expanded back, so levels near 1 V stay well conditioned. It needs
    two points more than the degree, all finite, and xs that are not all equal."""
    xs, ys = list(xs), list(ys)
    if len(xs) != len(ys) or len(xs) < degree + 2:
        raise MeasureError(f"a degree-{degree} fit needs {degree + 2} pairs or more, got {len(xs)} and {len(ys)} values")
    if not all(math.isfinite(value) for value in xs + ys):
        raise MeasureError("a fit input is not finite")
    centre = sum(xs) / len(xs)
    spread = max(abs(x - centre) for x in xs)
    if spread == 0:
        raise MeasureError("a fit needs more than one abscissa")
    # Fit on the scaled abscissa
    scaled = [(x - centre) / spread for x in xs]
    powers = range(degree + 1)
    matrix = [[sum(s ** (i + j) for s in scaled) for j in powers] for i in powers]
    vector = [sum(y * s ** i for s, y in zip(scaled, ys)) for i in powers]
    fitted = _solve(matrix, vector)
    # Expand back to powers of x
    coefficients = [0.0] * (degree + 1)
    for power, value in enumerate(fitted):
        for k in range(power + 1):
            coefficients[k] += value * math.comb(power, k) * (-centre) ** (power - k) / spread ** power
    worst = max(abs(y - sum(c * x ** k for k, c in enumerate(coefficients))) for x, y in zip(xs, ys))
    return coefficients, worst


def ramp_time(level, slope, bend, start=V_START):
    """Time after the start for the ramp dV/dt = -(slope + bend (start - V)) to fall from start to level."""
    fall = start - level
    if abs(bend * fall / slope) < 1e-9:
        return fall / slope
    return math.log1p(bend * fall / slope) / bend


def slope_fit(times, levels, high=0.44, low=0.16, pieces=14, start=V_START):
    """Fit a falling ramp's slope against its level: -dV/dt = S0 + S1 (start - V).

    The span from the first fall through high to the first fall through low is cut into pieces of equal level
    range. A line through each piece's samples gives its slope at its mean level, and a least-squares line
    through those gives S0 and S1. Returns S0 (V/s, positive for a falling ramp), S1 (1/s), the worst piece's
    slope residual in percent of S0, and the worst level deviation of the samples from the fitted ramp in LSB,
    with the ramp's start time fitted. A ramp that does not fall through both levels is a MeasureError."""
    times, levels = list(times), list(levels)
    if len(times) != len(levels) or not all(math.isfinite(value) for value in times + levels):
        raise MeasureError("a slope fit needs equal numbers of finite times and levels")
    first = next((index for index, level in enumerate(levels) if level <= high), None)
    if first is None or first == 0:
        raise MeasureError(f"the ramp does not fall through {high} V")
    last = next((index for index in range(first, len(levels)) if levels[index] <= low), None)
    if last is None:
        raise MeasureError(f"the ramp does not fall through {low} V")
    span = list(zip(times[first:last + 1], levels[first:last + 1]))
    if any(later[0] <= earlier[0] for earlier, later in zip(span, span[1:])):
        raise MeasureError("the ramp's times do not increase")
    # Fit one line to each piece of level range
    step = (high - low) / pieces
    middles, slopes = [], []
    for piece in range(pieces):
        top, bottom = high - piece * step, high - (piece + 1) * step
        samples = [(time, level) for time, level in span if bottom <= level <= top]
        if len(samples) < 4:
            raise MeasureError(f"the ramp has {len(samples)} samples from {bottom:.3f} to {top:.3f} V, too few for a slope")
        (offset, rate), _ = polynomial_fit([time for time, _ in samples], [level for _, level in samples], 1)
        mean_time = sum(time for time, _ in samples) / len(samples)
        middles.append(start - (offset + rate * mean_time))
        slopes.append(-rate)
    (slope, bend), worst_slope = polynomial_fit(middles, slopes, 1)
    if slope <= 0:
        raise MeasureError(f"the ramp does not fall: fitted slope {slope:.4g} V/s")
    # Compare the levels with the fitted ramp, its start time fitted
    lags = [time - ramp_time(level, slope, bend, start) for time, level in span]
    lag = sum(lags) / len(lags)
    worst_level = max(abs(value - lag) * (slope + bend * (start - level)) for value, (_, level) in zip(lags, span))
    return slope, bend, 100 * worst_slope / slope, worst_level / LSB


def interpolate(xs, ys, x):
    """Linear interpolation of a table whose xs rise; an x outside the table is a MeasureError."""
    if len(xs) != len(ys) or len(xs) < 2 or any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise MeasureError("an interpolation table needs two or more rising abscissae, one value each")
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x} lies outside the table from {xs[0]} to {xs[-1]}")
    index = max(index for index in range(len(xs) - 1) if xs[index] <= x)
    share = (x - xs[index]) / (xs[index + 1] - xs[index])
    return ys[index] + share * (ys[index + 1] - ys[index])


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
