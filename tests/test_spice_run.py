"""Tests of the bench runner's handling of ngspice"""

import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import spice_run  # noqa: E402
from nyacol_measure import MeasureError  # noqa: E402

# A stand-in for ngspice that complains as d_cosim does on a missing file, then waits as ngspice 45 does
WAITING_NGSPICE = """#!/bin/sh
echo "/tmp/run/row_logic: Unable to open input file."
exec sleep 600
"""
# A stand-in for ngspice that runs cleanly
CLEAN_NGSPICE = """#!/bin/sh
echo "figure = 1.0"
"""


class Runner(unittest.TestCase):

    def bench(self, folder, ngspice):
        # Make the stand-in the first ngspice on PATH
        tools = pathlib.Path(folder, "tools")
        tools.mkdir()
        script = tools / "ngspice"
        script.write_text(ngspice)
        script.chmod(0o755)
        header = pathlib.Path(folder, "header.spice")
        netlist = pathlib.Path(folder, "cells.spice")
        header.write_text("* header\n")
        netlist.write_text("* cells\n")
        environment = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                       "SIGNOFF_VDD": "1.2", "PATH": f"{tools}{os.pathsep}{os.environ['PATH']}"}
        with mock.patch.dict(os.environ, environment):
            return spice_run.Bench("runner")

    def test_complaint_stops_a_waiting_run(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = self.bench(folder, WAITING_NGSPICE)
            with mock.patch.object(spice_run, "PROGRESS_SECONDS", 0.2):
                with self.assertRaisesRegex(MeasureError, "was stopped"):
                    bench.run("deck", [])

    def test_clean_run_returns_its_log(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = self.bench(folder, CLEAN_NGSPICE)
            self.assertIn("figure = 1.0", bench.run("deck", []))


if __name__ == "__main__":
    unittest.main()
