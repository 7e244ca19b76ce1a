#!/usr/bin/env python3
"""Ramp trim bench: the production trim on the model, then the transistor ramp at the corner

Runs the ramp generator at 27 C and 1.2 V of the corner's process for the slope of every TRIM code, and a pixel
reset at both reset levels for its residue (scripts/model_parameters.py), searches the trim code on the model as the tester would
(benches/trim_procedure_tb.sv, which also sweeps the untrimmed slope from 0.8 to 1.2 of its own), and then runs
the transistor ramp at the corner with the code that the search picked (benches/ramp_trim.sp). Prints the code,
both differences of the search, the model's worst gain error after trim over the sweep, and the corner's
gain_error_pct, cover_low_pct, cover_high_pct and linearity_lsb.
"""

import re

import model_parameters
import model_run
import nyacol_measure as measure
from spice_run import ROOT, Bench

TRIM_BENCH = model_run.MODEL + ["benches/trim_procedure_tb.sv"]


def search(bench, slopes, residues, sweep=True):
    """The model's trim search over the given (S0, S1) of each code and reset residues; returns its figures.
    With sweep, the bench also sweeps the untrimmed slope and reports the worst gain error after trim."""
    parameters = {"reset_residue": residues["reset_residue_v"], "reset_residue_trim": residues["reset_residue_trim_v"]}
    for code, (slope, bend) in enumerate(slopes):
        parameters[f"code_slope_{code}"] = slope
        parameters[f"code_bend_{code}"] = bend
    binary = model_run.compile_bench(TRIM_BENCH, bench.folder, "trim_procedure_tb")
    output = model_run.run_bench(binary, parameters, ["+sweep=1"] if sweep else [])
    for line in output.splitlines():
        if line.startswith("trim: code") or line.startswith("trim: worst"):
            print(line, flush=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[\d.]+)$", output, re.M)}
    names = ["trim_code", "d_code_diff", "d_next_diff", "model_gain_error_pct"] + (["swept_gain_error_worst_pct"] if sweep else [])
    found = measure.require(figures, names + ["trim_failures"], "trim search")
    if found[-1] != 0:
        raise measure.MeasureError(f"{int(found[-1])} trim measurements on the model failed")
    return dict(zip(names, found))


def trimmed_search(bench):
    """The production trim's search for the bench's process and mismatch sample: the ramp generator's code slopes
    and the reset residues at 27 C and 1.2 V, then the model's search, as ramp_trim runs them. Prints the code as
    trim_code and returns the search's figures."""
    found = search(bench, model_parameters.code_slopes(bench), model_parameters.trim_residues(bench), sweep=False)
    code = int(found["trim_code"])
    print(f"{bench.name}: the model's search picked trim code {code}", flush=True)
    print(f"trim_code = {code}")
    return found


def trimmed_code(bench):
    """The code that the production trim picks for the bench's part (trimmed_search)."""
    return int(trimmed_search(bench)["trim_code"])


def main():
    bench = Bench("ramp_trim")

    # Slope of every code and the reset residues at 27 C and 1.2 V, then the search on the model
    # The other parameters of the model keep their nominal values, because the difference of the two counts
    # depends on the pixel only through where its reset leaves the crossing.
    slopes = model_parameters.code_slopes(bench)
    residues = model_parameters.trim_residues(bench)
    found = search(bench, slopes, residues)
    code = int(found["trim_code"])
    print(f"ramp_trim: the model's search picked code {code}", flush=True)

    # Run the transistor ramp at the corner with that code
    body = [f".param trim_code={code}", f".include {ROOT / 'benches' / 'ramp_generator_load.sp'}",
            f".include {ROOT / 'benches' / 'ramp_trim.sp'}"]
    figures = measure.parse_figures(bench.run("corner", body))
    if measure.require(figures, ["failed_runs"], "ramp_trim")[0] != 0:
        raise measure.MeasureError("a ramp run at the corner failed")
    names = ["gain_error_pct", "cover_low_pct", "cover_high_pct", "slope_default_mv_us", "power_uw", "linearity_lsb",
             "reset_settle_lsb"]
    corner = dict(zip(names, measure.require(figures, names, "ramp_trim")))

    for name, value in found.items():
        print(f"{name} = {int(value)}" if name.startswith(("trim_code", "d_")) else f"{name} = {value:.4f}")
    for name, value in corner.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    measure.run_script(main, "ramp_trim")
