"""nyacol bench runner

Runs the decks of a scripted bench in ngspice, either under the sign-off tool (which hands over the
models, corner and cells in SIGNOFF_HEADER and SIGNOFF_NETLIST) or on its own at the typical corner.
"""

import os
import pathlib
import re
import subprocess
import time

from nyacol_measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ["spice/column.spice", "spice/far_columns.spice", "spice/nyacol_analog.spice", "spice/nyacol.spice"]
CELLS = ["pixel", "column_load", "column_comparator", "row_driver", "ramp_select", "ramp_generator", "ramp_buffer", "bias", "park_level", "reference_follower"]
# ngspice's batch progress lines, read while a long run goes on
_PROGRESS = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")
PROGRESS_SECONDS = 30
# A failed measure is left to the script, which reads it as a missing figure.
_PROBLEM = re.compile(r"^\s*(error\b|fatal\b)(?!.*measure)|timestep too small|simulation\(s\) aborted|"
                      r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


def _simulated_time(log):
    """The last transient time that ngspice's progress lines report in a log, or None."""
    with open(log, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        handle.seek(max(0, handle.tell() - 4096))
        tail = handle.read().decode(errors="replace")
    values = _PROGRESS.findall(tail)
    return float(values[-1]) if values else None


def _defines(path, name):
    """Whether a netlist file defines the named subcircuit."""
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.I | re.M)
    return bool(pattern.search(pathlib.Path(path).read_text(errors="replace")))


def _pdk():
    root = os.environ.get("PDK_ROOT")
    if not root or not pathlib.Path(root, "ihp-sg13g2").is_dir():
        raise MeasureError("PDK_ROOT does not hold ihp-sg13g2")
    return pathlib.Path(root, "ihp-sg13g2")


class Bench:
    """One run folder and the decks of one bench at one corner."""

    def __init__(self, name):
        self.name = name
        if os.environ.get("SIGNOFF_DIR"):
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
            self.environment = dict(os.environ)
        else:
            self.folder = ROOT / "build" / "runs" / name
            self.folder.mkdir(parents=True, exist_ok=True)
            self.vdd, self.corner = 1.2, "tt_1p20V_27C"
            self.header, self.netlist = self._typical_header(), self._own_netlist()
            self.environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), PDK="ihp-sg13g2")

    def _typical_header(self):
        models = _pdk() / "libs.tech" / "ngspice" / "models"
        lines = [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
                 f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
                 ".option seed=1 reltol=1e-4 method=gear chgtol=1e-15 bypass=1", ".temp 27", ".param vdd=1.2"]
        osdi = sorted((_pdk() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
        path = self.folder / "header.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def _own_netlist(self):
        parts = []
        for cell in CELLS:
            path = ROOT / "build" / "cells" / f"{cell}.spice"
            if not path.exists():
                raise MeasureError(f"{path} is missing; run make netlists")
            parts.append(path.read_text())
        parts.append((_pdk() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text())
        path = self.folder / "cells.spice"
        path.write_text("\n".join(parts))
        return path

    def run(self, part, body, levels=()):
        """Write and run one deck; return its log. Any ngspice complaint is a MeasureError."""
        # Drop the column's schematic level where the netlist holds the extracted column
        if _defines(self.netlist, "column"):
            levels = [level for level in levels if level != "spice/column.spice"]
        lines = [f"* {self.name} {part} at {self.corner}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / level}"' for level in levels]
        deck = self.folder / f"{part}.sp"
        deck.write_text("\n".join(lines + body + [".end", ""]))
        log = self.folder / f"{part}.log"
        print(f"{self.name}: running {part}", flush=True)
        began = time.monotonic()
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder, env=self.environment,
                                       stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            while True:
                try:
                    process.wait(timeout=PROGRESS_SECONDS)
                    break
                except subprocess.TimeoutExpired:
                    # Stop a run that has already complained, since some complaints leave ngspice waiting for ever
                    problem = _PROBLEM.search(log.read_text(errors="replace"))
                    if problem:
                        process.kill()
                        process.wait()
                        raise MeasureError(f"ngspice reported '{problem[0].strip()}' in {part} and was stopped; see {log}")
                    reached = _simulated_time(log)
                    if reached is not None:
                        print(f"{self.name}: {part} has reached {reached * 1e6:.1f} us", flush=True)
        done = process
        text = log.read_text(errors="replace")
        print(f"{self.name}: {part} took {time.monotonic() - began:.0f} s", flush=True)
        if done.returncode != 0:
            raise MeasureError(f"ngspice stopped with exit code {done.returncode} in {part}; see {log}")
        problem = _PROBLEM.search(text)
        if problem:
            raise MeasureError(f"ngspice reported '{problem[0].strip()}' in {part}; see {log}")
        return text
