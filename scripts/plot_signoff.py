"""Datasheet plots from a sign-off run

Generates doc/transfer.png and doc/fpn.png from the folders that `make check` leaves in build/signoff/nyacol:
the model's transfer curve and INL at each corner (model_inl's transfer.csv), and each pixel's CDS code in the
three mismatch samples of fpn_dark and fpn_mid at ss (their command logs, from the extracted column).
"""

import csv
import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from nyacol_measure import MeasureError, run_script, transition_inl
from spice_run import ROOT

RUN = ROOT / "build" / "signoff" / "nyacol" / "spec"
CORNERS = ["tt_1p20V_27C", "ss_1p08V_0C", "ff_1p32V_70C"]
SAMPLES = ["ss_1p08V_0C_sample_1", "ss_1p08V_0C_sample_2", "ss_1p08V_0C_sample_3"]
ROW = re.compile(r"^fpn_\w+: row (\d+) signal (\d+) reset (\d+);", re.M)


def transfer(corner):
    """(photodiode, cds) pairs of the model's converted rows at one corner."""
    path = RUN / "model_inl" / corner / "transfer.csv"
    if not path.exists():
        raise MeasureError(f"{path} is missing; run make check first")
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle) if int(row["signal"]) != 511]
    return [(float(row["photodiode_v"]), int(row["cds"])) for row in rows]


def inl_curve(points):
    """Each code's transition level and its distance from the best-fit line, in LSB."""
    points = sorted(points, key=lambda point: -point[0])
    transitions = {}
    for (level_before, code_before), (level_after, code_after) in zip(points, points[1:]):
        for code in range(code_before + 1, code_after + 1):
            transitions[code] = 0.5 * (level_before + level_after)
    codes = sorted(transitions)
    _, _, slope, _, _ = transition_inl(points)
    mean_code = sum(codes) / len(codes)
    mean_level = sum(transitions[code] for code in codes) / len(codes)
    return codes, [(transitions[code] - mean_level - slope * (code - mean_code)) / slope for code in codes]


def plot_transfer():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.6), sharex=False)
    for corner in CORNERS:
        points = transfer(corner)
        top.plot([level for level, _ in points], [code for _, code in points], lw=1, label=corner)
        codes, errors = inl_curve(points)
        bottom.plot(codes, errors, lw=0.8, label=corner)
        print(f"plot_signoff: {corner} INL from {min(errors):.2f} to {max(errors):.2f} LSB", flush=True)
    top.set_xlabel("Photodiode level referred to the line at V_START (V)")
    top.set_ylabel("CDS code")
    top.set_title("Transfer and INL, real-number model (scripts/plot_signoff.py)", fontsize=10)
    top.legend(fontsize=8)
    bottom.set_xlabel("CDS code")
    bottom.set_ylabel("INL (LSB)")
    bottom.axhline(2, color="red", ls="--", lw=0.8)
    bottom.axhline(-2, color="red", ls="--", lw=0.8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "transfer.png", dpi=100)
    print("plot_signoff: wrote doc/transfer.png", flush=True)


def plot_fpn():
    figure, axes = plt.subplots(1, 2, figsize=(8, 4), sharey=False)
    for axis, kind in zip(axes, ["dark", "mid"]):
        for sample in SAMPLES:
            path = RUN / f"fpn_{kind}" / sample / "command.log"
            if not path.exists():
                raise MeasureError(f"{path} is missing; run make check first")
            rows = sorted((int(row), int(signal) - int(reset)) for row, signal, reset in ROW.findall(path.read_text()))
            if len(rows) != 16:
                raise MeasureError(f"{path} has {len(rows)} pixels, not 16")
            mean = sum(code for _, code in rows) / 16
            axis.plot([row for row, _ in rows], [code - mean for _, code in rows], "o-", ms=3, lw=0.8,
                      label=sample.replace("ss_1p08V_0C_", ""))
        axis.set_title(f"fpn_{kind}, ss 1.08 V 0 C, extracted column", fontsize=9)
        axis.set_xlabel("Pixel (row)")
        axis.set_ylabel("CDS code minus column mean (LSB)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("Pixel FPN after CDS (scripts/plot_signoff.py)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "fpn.png", dpi=100)
    print("plot_signoff: wrote doc/fpn.png", flush=True)


def main():
    plot_transfer()
    plot_fpn()
    return 0


if __name__ == "__main__":
    run_script(main, "plot_signoff")
