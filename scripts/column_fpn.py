#!/usr/bin/env python3
"""Column FPN bench: the drawn column alone, dark

The column's 16 pixels, load and comparator, with every line driven from a bench source through a real source
impedance at the sequencer's timing. The ramp lines follow the ramp generator's path (window level, ramp,
V_START, run to the reset level, hold) through 100 Ohm, as the ramp buffer would drive them, and idle lines sit
at the park level. rs and rr come at VDD + 0.75 V through 1 kOhm. The biases are made in the bench as the
macro's bias makes them: VBN and VBP from diodes, VREF from a replica of the pixel on the ramp bus. As in the
macro's FPN bench, 16 whole rows run first as the previous frame, then the same 16 rows are converted in window
mode, and each count is taken from the comparator's trip instant.
"""

import nyacol_measure as measure
from nyacol_measure import LSB, PERIOD, SYNC_LATENCY, V_START
from row_sequence import Row
from spice_run import Bench

COLUMN = ["spice/column.spice"]

V_RRST = V_START - 32 * LSB
PARK = 0.5
BOOST = 0.75
FIRST_EDGE = 15.1e-6
SCOUT_CODES = 192
MARGIN = 8
EDGE = 50e-9


class Level:
    """A bench level as PWL points, stepping with 50 ns edges or ramping at one LSB a period."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def step(self, when, level):
        self._hold(when)
        self.points.append((when + EDGE, level))

    def ramp(self, start, periods):
        level = self.points[-1][1]
        self._hold(start)
        self.points.append((start + periods * PERIOD, level - periods * LSB))

    def _hold(self, when):
        # Keep time points strictly increasing: a ramp's end may fall on the next step's start.
        if when > self.points[-1][0]:
            self.points.append((when, self.points[-1][1]))

    def pwl(self):
        return "pwl(" + " ".join(f"{time:.10g} {value:.6f}" for time, value in self.points) + ")"


def drive(row, win_signal, win_reset, line, bus, select, reset):
    """The ramp line, the ramp bus and the row's rs and rr over one row, as the macro drives them."""
    time = row.time
    for level in (line, bus):
        level.step(time(0), V_START - win_signal * LSB)
        level.ramp(time(row.signal_start), row.length)
        level.step(time(row.run_reset), V_START)
        level.ramp(time(row.run_to_level), row.pixel_reset - row.run_to_level)
        level.step(time(row.level_reset), V_START - win_reset * LSB)
        level.ramp(time(row.reset_start), row.length)
    line.step(time(row.end), PARK)
    select.step(time(0), 1)
    select.step(time(row.end), 0)
    reset.step(time(row.pixel_reset), 1)
    reset.step(time(row.pixel_settle), 0)


def deck(rows, windows):
    """The column over the given rows, with the bench's biases and line sources."""
    lines = [Level(PARK) for _ in range(16)]
    selects, resets = [Level(0) for _ in range(16)], [Level(0) for _ in range(16)]
    bus = Level(V_START)
    for row, (win_signal, win_reset) in zip(rows, windows):
        drive(row, win_signal, win_reset, lines[row.row], bus, selects[row.row], resets[row.row])
    body = [".csparam half = {vdd / 2}",
            "* Supplies, ramped up over 1 us",
            "vdd vdd 0 pwl(0 0 1u {vdd})",
            "* VBN: the bias unit's diode at 0.3 uA", "ibias_n vdd vbn 0.3u",
            "xdiode_n vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            "* VBP: 32 load copies at 4.8 uA, decoupled to VDD as in the bias", "ibias_p vbp 0 4.8u",
            "xdiode_p vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
            "xdecouple_p vdd vbp cap_cmim w=57.7e-6 l=57.7e-6 m=4",
            "* Ramp bus through the buffer's output resistance",
            f"vbus bus_source 0 {bus.pwl()}", "rbus bus_source bus 100",
            "* VREF: a replica of M_AMP in reset on the bus, 16 copies at four times I_LOAD",
            "xreplica_load vref vbp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
            "xreplica vref vref bus 0 sg13_lv_nmos w=2u l=1u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
            "cw_vref vref 0 150f",
            "* Row lines"]
    for index in range(16):
        lines_index = lines[index]
        body += [f"vline{index} line{index}_source 0 {lines_index.pwl()}", f"rline{index} line{index}_source ramp{index} 100",
                 f"vrs{index} rs{index}_source 0 {_logic(selects[index])}", f"rrs{index} rs{index}_source rs{index} 1k",
                 f"vrr{index} rr{index}_source 0 {_logic(resets[index])}", f"rrr{index} rr{index}_source rr{index} 1k",
                 f"cphotodiode{index} pd{index} 0 10f"]
    body += ["* Column",
             "xcolumn vdd 0 vref vbn vbp comparator " + " ".join(f"pd{index}" for index in range(16)),
             "+ " + " ".join(f"ramp{index}" for index in range(16)),
             "+ " + " ".join(f"rs{index}" for index in range(16)),
             "+ " + " ".join(f"rr{index}" for index in range(16)) + " column",
             "* Comparator output load: the logic's synchroniser input", "cw_out comparator 0 5f",
             *(f".ic v(pd{index})=0.5" for index in range(16)),
             ".control",
             "save v(comparator) " + " ".join(f"v(pd{index})" for index in range(16)),
             f"tran 10n {rows[-1].time(rows[-1].end + 1):.9g} 0 40n uic"]
    for number, row in enumerate(rows):
        body += [f"meas tran trip_signal{number} when v(comparator)=half rise=1 td={row.time(row.signal_start):.9g}",
                 f"meas tran trip_reset{number} when v(comparator)=half rise=1 td={row.time(row.reset_start):.9g}"]
    body.append(".endc")
    return body


def _logic(level):
    """A 0/1 level as rs or rr at VDD + 0.75 V."""
    return "pwl(" + " ".join(f"{time:.10g} {{{value} * (vdd + {BOOST})}}" for time, value in level.points) + ")"


def main():
    bench = Bench("column_fpn")

    # Scout the dark crossing on pixel 0 in a 192-code window
    # The reset residue puts the crossing 50 to 100 codes below the reset level, so the window is wide.
    previous = Row(FIRST_EDGE, row=0)
    scout = Row(previous.time(previous.end + 1), row=0, length=SCOUT_CODES + SYNC_LATENCY)
    start = measure.window_for(V_RRST, 0)
    figures = measure.parse_figures(bench.run("scout", deck([previous, scout], [(start, start)] * 2), COLUMN))
    codes = [measure.fractional_code(figures.get(f"trip_{kind}1"), scout.time(begin), start, scout.length)
             for kind, begin in (("signal", scout.signal_start), ("reset", scout.reset_start))]
    window = max(0, round(min(codes)) - MARGIN)
    print(f"column_fpn: scout crossings at codes {codes[0]:.2f} and {codes[1]:.2f}, windows at {window}", flush=True)

    # Run the previous frame's rows, then convert the column
    rows, first = [], FIRST_EDGE
    for index in list(range(16)) * 2:
        rows.append(Row(first, row=index))
        first = rows[-1].time(rows[-1].end + 1)
    figures = measure.parse_figures(bench.run("column", deck(rows, [(window, window)] * 32), COLUMN))

    # Count each pixel
    signal_codes, reset_codes, fine = [], [], []
    for number, row in enumerate(rows[16:], start=16):
        trips = [(figures.get(f"trip_{kind}{number}"), row.time(begin)) for kind, begin in
                 (("signal", row.signal_start), ("reset", row.reset_start))]
        signal_codes.append(measure.code_from_trip(trips[0][0], trips[0][1], window))
        reset_codes.append(measure.code_from_trip(trips[1][0], trips[1][1], window))
        if measure.MISS not in (signal_codes[-1], reset_codes[-1]):
            fine.append(measure.fractional_code(*trips[0], window) - measure.fractional_code(*trips[1], window))
            print(f"column_fpn: row {row.row} signal {signal_codes[-1]} reset {reset_codes[-1]} cds {fine[-1]:.3f}", flush=True)
    cds = measure.column_codes(signal_codes, reset_codes)
    print(f"window = {window}")
    print(f"cds_mean = {measure.mean(cds):.6g}")
    print(f"sigma_raw_lsb = {measure.sigma(signal_codes):.6g}")
    print(f"sigma_fine_lsb = {measure.sigma(fine):.6g}")
    print(f"sigma_lsb = {measure.sigma(cds):.6g}")
    return 0


if __name__ == "__main__":
    measure.run_script(main, "column_fpn")
