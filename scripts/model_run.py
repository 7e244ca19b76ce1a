"""nyacol model runs in Icarus

Compiles the logic, the real-number model and one SystemVerilog bench, and runs it with the model's
parameters as plusargs.
"""

import pathlib
import subprocess

from nyacol_measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ["rtl/nyacol_ctrl.sv", "rtl/column_digital.sv", "rtl/nyacol_logic.sv"]
MODEL = LOGIC + ["model/nyacol_model.sv", "benches/model_tester.sv"]


def compile_bench(sources, folder, name):
    """Compile the sources into folder/name.vvp; a compiler complaint is a MeasureError."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{name}.vvp"
    print(f"model: compiling {name}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise MeasureError(f"iverilog failed on {name}: {done.stderr.strip() or done.stdout.strip()}")
    return binary


def run_bench(binary, parameters=None, arguments=()):
    """Run a compiled bench with +name=value for each parameter; return its output."""
    plusargs = [f"+{name}={value:.12g}" for name, value in (parameters or {}).items()]
    print(f"model: running {pathlib.Path(binary).stem}", flush=True)
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs, *arguments], capture_output=True, text=True)
    (pathlib.Path(binary).with_suffix(".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"vvp stopped with exit code {done.returncode} in {pathlib.Path(binary).stem}")
    if "$finish called" not in done.stdout + done.stderr:
        raise MeasureError(f"{pathlib.Path(binary).stem} ended before its $finish")
    return done.stdout


# Model parameters by their block-run names
PLUSARGS = {
    "ramp_slope_v_per_s": "ramp_slope", "ramp_bend_per_s": "ramp_bend", "line_drop_v": "line_drop",
    "crossing_a0": "crossing_a0", "crossing_a1": "crossing_a1", "crossing_a2": "crossing_a2",
    "reset_residue_v": "reset_residue", "reset_residue_trim_v": "reset_residue_trim",
    "comparator_delay_s": "comparator_delay",
}


def plusargs(parameters):
    """The model's plusargs from the block runs' parameter names; a missing one is a MeasureError."""
    missing = [name for name in PLUSARGS if name not in parameters]
    if missing:
        raise MeasureError(f"the block runs gave no {', '.join(missing)}")
    return {PLUSARGS[name]: parameters[name] for name in PLUSARGS}
