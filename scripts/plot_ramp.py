"""Ramp plot for the datasheet

Generates doc/ramp.png. Runs the ramp generator of benches/ramp_generator_load.sp at trim code 12, with the bias cell
sinking IBIAS_R, over one full ramp from 0.45 V to 0.15 V at typical, and plots the ramp against time and its
deviation from the best straight line in LSB.
"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from nyacol_measure import LSB, MeasureError
from spice_run import ROOT, Bench

OUTPUT = ROOT / "doc" / "ramp.png"


def main():
    bench = Bench("plot_ramp")
    # Run code 12 in ramp mode, as the bench's slope runs do
    body = [f".include {ROOT / 'benches' / 'ramp_generator_load.sp'}",
            ".control",
            "save v(ramp) v(reset_source)",
            "tran 0.2u 182u 0 0.2u",
            "wrdata ramp.txt v(ramp) v(reset_source)",
            ".endc"]
    bench.run("ramp", body)
    data = numpy.loadtxt(bench.folder / "ramp.txt")
    time, ramp, reset = data[:, 0], data[:, 1], data[:, 3]

    # Find the reset release and the end of the ramp
    released = numpy.nonzero((reset[:-1] >= 0.6) & (reset[1:] < 0.6))[0]
    below = numpy.nonzero(ramp < 0.15)[0]
    if not len(released) or not len(below):
        raise MeasureError("the ramp was not released or did not reach 0.15 V")
    start = time[released[0]]
    end = time[below[below > released[0]][0]]

    # Fit the best straight line on a uniform grid, as the bench does
    grid = numpy.arange(start, end, 0.2e-6)
    level = numpy.interp(grid, time, ramp)
    slope, offset = numpy.polyfit(grid, level, 1)
    deviation = (level - (slope * grid + offset)) / LSB
    worst = float(numpy.max(numpy.abs(deviation)))
    print(f"plot_ramp: slope {-slope * 1e-3:.3f} mV/us, from {start * 1e6:.1f} us to {end * 1e6:.1f} us", flush=True)
    print(f"plot_ramp: worst deviation from the best line {worst:.3f} LSB", flush=True)

    # Draw both panels
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    upper.plot(time * 1e6, ramp, color="tab:blue", linewidth=1)
    upper.set_ylabel("RAMP (V)")
    upper.set_title("Ramp generator at trim code 12, tt 1.2 V 27 C (scripts/plot_ramp.py)", fontsize=10)
    upper.grid(alpha=0.3)
    lower.plot(grid * 1e6, deviation, color="tab:red", linewidth=1)
    lower.set_xlabel("Time (us)")
    lower.set_ylabel("From best line (LSB)")
    lower.set_title(f"Deviation from 0.45 V to 0.15 V, worst {worst:.2f} LSB", fontsize=10)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=100)
    print(f"plot_ramp: wrote {OUTPUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plot_ramp: {error}", file=sys.stderr)
        sys.exit(1)
