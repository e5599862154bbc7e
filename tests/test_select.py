"""Murdac element selection in Icarus"""

import pathlib
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "select_tb.sv", ROOT / "rtl" / "murdac_select.sv"]


class SelectTest(unittest.TestCase):

    def test_select_tb(self):
        for tool in ("iverilog", "vvp"):
            self.assertIsNotNone(shutil.which(tool), f"{tool} is not installed")

        with tempfile.TemporaryDirectory() as folder:
            program = pathlib.Path(folder) / "select_tb.vvp"

            print("\ncompiling select_tb", flush=True)
            build = subprocess.run(
                ["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, SOURCES)],
                capture_output=True, text=True)
            self.assertEqual(build.returncode, 0, f"iverilog failed:\n{build.stdout}{build.stderr}")

            print("running select_tb", flush=True)
            run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
            print(run.stdout, end="", flush=True)
            self.assertEqual(run.returncode, 0, f"select_tb failed:\n{run.stdout}{run.stderr}")
            self.assertNotIn("FAIL", run.stdout)
            self.assertIn("select_tb: PASSED", run.stdout)
            self.assertRegex(run.stdout, r"select_tb: [1-9]\d* checks, 0 errors")


if __name__ == "__main__":
    unittest.main()
