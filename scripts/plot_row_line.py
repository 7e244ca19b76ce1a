"""Row line plot for the datasheet

Generates doc/row_line.png. Runs the bootstrapped row driver of benches/boost.sp on a row line loaded by 128
M_SEL gates and its wire over one 350 us row at typical, and plots the rs level against time with VDD + 0.6 V
marked.
"""

import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from nyacol_measure import MeasureError
from spice_run import ROOT, Bench

DECK = ROOT / "benches" / "boost.sp"
OUTPUT = ROOT / "doc" / "row_line.png"
VDD = 1.2
ROW_START = 5e-6
ROW_END = 355e-6
# Lines of the bench deck that the runner's header and netlist replace
_DROPPED = re.compile(r"^\s*\.(include|lib|end)\b|^\s*\.param\s+vdd\s*=", re.I)


def circuit():
    """The circuit lines of the boost deck, without its title, models, cells and control block."""
    lines = DECK.read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower().startswith(".control"):
            break
        if not _DROPPED.match(line):
            body.append(line)
    return body


def main():
    bench = Bench("plot_row_line")
    # Run the row as the bench does, step held to 50 ns
    body = circuit() + [
        ".control",
        "save v(out_high) v(vdd)",
        "tran 1n 357u 0 50n uic",
        "wrdata row_line.txt v(out_high) v(vdd)",
        ".endc",
    ]
    bench.run("row_line", body)
    data = numpy.loadtxt(bench.folder / "row_line.txt")
    time, level = data[:, 0], data[:, 1]
    if time[-1] < ROW_END:
        raise MeasureError("the run ended before the row did")

    # Read the level 2 us after the row starts and at its end
    start = float(numpy.interp(ROW_START + 2e-6, time, level))
    end = float(numpy.interp(ROW_END, time, level))
    print(f"plot_row_line: rs level {start:.4f} V at the start of the row, {end:.4f} V at its end", flush=True)
    print(f"plot_row_line: {start - VDD:.4f} V and {end - VDD:.4f} V above VDD", flush=True)

    # Draw the level with VDD + 0.6 V marked
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(time * 1e6, level, color="tab:blue", linewidth=1, label="rs")
    axes.axhline(VDD + 0.6, color="tab:red", linestyle="--", linewidth=1, label="VDD + 0.6 V")
    axes.axhline(VDD, color="grey", linestyle=":", linewidth=1, label="VDD")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Row line level (V)")
    axes.set_title("Bootstrapped rs line, 128 pixels, tt 1.2 V 27 C (scripts/plot_row_line.py)", fontsize=10)
    axes.set_ylim(-0.1, 2.2)
    axes.legend(loc="lower center")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=100)
    print(f"plot_row_line: wrote {OUTPUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plot_row_line: {error}", file=sys.stderr)
        sys.exit(1)
