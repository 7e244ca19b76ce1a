"""Icarus run of the logic cases"""

import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/nyacol_ctrl.sv", "rtl/column_digital.sv", "rtl/nyacol_logic.sv", "tests/logic/nyacol_logic_tb.sv"]


class LogicCases(unittest.TestCase):

    def test_cases_pass(self):
        with tempfile.TemporaryDirectory() as folder:
            binary = pathlib.Path(folder) / "logic.vvp"
            subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in SOURCES)],
                           check=True, capture_output=True, text=True)
            output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
        print(output, end="")
        counted = re.search(r"^logic bench: (\d+) failures$", output, re.M)
        self.assertIsNotNone(counted, "the logic bench printed no count")
        self.assertEqual(int(counted[1]), 0)
        self.assertEqual(len(re.findall(r"^logic bench: pass ", output, re.M)), 6)


if __name__ == "__main__":
    unittest.main()
