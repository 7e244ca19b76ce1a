#!/usr/bin/env python3
"""Logic bench: the logic around the model, and the reset test

Runs benches/logic_tb.sv (the product logic inside the real-number model, every case checked against the
model's equations) and benches/logic_reset_tb.sv (unknown outputs after reset) in Icarus, and prints
failures and reset_unknowns.
"""

import os
import pathlib
import re

import model_run
import nyacol_measure as measure


def count(output, name):
    """The value of 'name = N' in a bench's output; a missing line is a MeasureError."""
    found = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"the bench printed {len(found)} lines of {name}")
    return int(found[0])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or model_run.ROOT / "build" / "runs" / "logic")

    # Cases around the model
    binary = model_run.compile_bench(model_run.MODEL + ["benches/logic_tb.sv"], folder, "logic_tb")
    output = model_run.run_bench(binary)
    for line in output.splitlines():
        if line.startswith("logic: FAIL"):
            print(line)
    failures = count(output, "failures")
    checks = re.search(r"^logic: (\d+) checks$", output, re.M)
    print(f"logic: {checks[1] if checks else 'no count of'} checks, {failures} failures", flush=True)

    # Reset test
    binary = model_run.compile_bench(model_run.LOGIC + ["benches/logic_reset_tb.sv"], folder, "logic_reset_tb")
    unknowns = count(model_run.run_bench(binary), "reset_unknowns")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    measure.run_script(main, "logic")
