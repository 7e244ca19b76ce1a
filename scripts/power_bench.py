#!/usr/bin/env python3
"""Power bench: one full 350 us row at mid-scale

Row 5 is reset as the reset half of a row, exposed to mid-scale, and converted in normal mode with full 512-count ramps,
at the trim code that the model's search picks for the part.
The supply currents are averaged over the 350 us row time. The column's figure carries a 1/128 share of the
bias; the ramp generator, buffer, selects and drivers carry the rest of it.
"""

import macro_deck
import nyacol_measure as measure
import ramp_trim_bench
from macro_deck import FIRST_EDGE, deck_body
from row_sequence import Row, Sequence
from spice_run import LEVELS, Bench

ROW_TIME = 350e-6


def main():
    bench = Bench("power")
    code = ramp_trim_bench.trimmed_code(bench)
    sequence = Sequence()
    first = sequence.pre_reset(5, FIRST_EDGE)
    exposure_start = first + 1e-6
    first = exposure_start + 12e-6
    first = 100e-9 + round((first - 100e-9) / measure.PERIOD) * measure.PERIOD
    row = Row(first, window=False, row=5)
    sequence.row(row)
    end = first + ROW_TIME
    body = deck_body(sequence, [row], [(5, exposure_start, 240e-12)], trim_code=code)

    # Average over the row time, not just the conversion
    control = body.index(".control")
    body[control + 1] += " i(vvdda) i(vvddb) i(vvddr)"
    body[control + 2] = f"tran 10n {end + 1e-6:.9g} 0 100n uic"
    body.insert(body.index(".endc"), "\n".join([
        f"meas tran column_current avg i(vvdda) from={first:.9g} to={end:.9g}",
        f"meas tran bias_current avg i(vvddb) from={first:.9g} to={end:.9g}",
        f"meas tran driver_current avg i(vvddr) from={first:.9g} to={end:.9g}"]))
    figures = measure.parse_figures(bench.run("row", body, LEVELS))
    column, bias, drivers = (-value for value in measure.require(figures, ["column_current", "bias_current", "driver_current"], "row"))
    crossing = measure.code_from_trip(figures.get("trip_signal5"), row.time(row.signal_start), 0, row.length)
    vdd = bench.vdd
    print(f"power: signal crossing at code {crossing}")
    macro_deck.print_deviations(macro_deck.reference_deviations(figures, ["5"], "power"))
    print(f"column_uw = {vdd * (column + bias / 128) * 1e6:.6g}")
    print(f"drivers_uw = {vdd * (drivers + bias * 127 / 128) * 1e6:.6g}")
    print(f"bias_uw = {vdd * bias * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    measure.run_script(main, "power")
