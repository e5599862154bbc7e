"""Murdac noise bench's node states and figures"""

import os
import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import noise_bench  # noqa: E402

STATES = """\
* Intermediate Transient Solution
* Circuit: * noise load
* Recorded at simulation time: 2.4e-07
.ic v(vdda) = 1.8
.ic v(xcore.xlat20.slave) = 0.000349421
.ic v(xcore.xlat0.slave_n) = -2.5e-05
"""

PRINTED = """\
main_units_on = 1.6000000000e+01
diffa_code = 6.4000000000e+01
diffb_code = 6.3000000000e+01
latch_errors = 0.0000000000e+00
mid_current_ua = -9.207461370e-03
noise_na = 1.4461833958e+00
noise_a_na = 1.1056298019e+00
dr_a_db = 1.1030290453e+02
"""


class NodesetTest(unittest.TestCase):

    def test_states_become_nodesets(self):
        print("\nnode states written by wrnodev become nodesets", flush=True)
        self.assertEqual(noise_bench.nodesets(STATES),
                         ".nodeset v(vdda)=1.8\n.nodeset v(xcore.xlat20.slave)=0.000349421\n"
                         ".nodeset v(xcore.xlat0.slave_n)=-2.5e-05\n")

    def test_garbled_state_fails(self):
        print("a garbled node state fails", flush=True)
        for line in (".ic v(vdda) = high", ".ic v(vdda 1.8", "v(vdda) = 1.8"):
            with self.assertRaises(noise_bench.NoiseError, msg=line):
                noise_bench.nodesets(STATES + line + "\n")

    def test_no_states_fail(self):
        print("a state file with no node fails", flush=True)
        with self.assertRaises(noise_bench.NoiseError):
            noise_bench.nodesets("* Intermediate Transient Solution\n")


class FigureTest(unittest.TestCase):

    def test_figures_are_read(self):
        print("\nthe noise deck's figures are read", flush=True)
        found = noise_bench.figures("Note: something\n" + PRINTED)
        self.assertEqual(found["noise_na"], "1.4461833958e+00")
        self.assertEqual(found["latch_errors"], "0.0000000000e+00")
        self.assertEqual(len(found), len(noise_bench.FIGURES))

    def test_missing_figure_fails(self):
        print("a missing figure fails", flush=True)
        text = "\n".join(line for line in PRINTED.splitlines() if not line.startswith("noise_na"))
        with self.assertRaisesRegex(noise_bench.NoiseError, "noise_na"):
            noise_bench.figures(text)

    def test_twice_printed_figure_fails(self):
        print("a figure printed twice fails", flush=True)
        with self.assertRaisesRegex(noise_bench.NoiseError, "twice"):
            noise_bench.figures(PRINTED + "noise_na = 0.1\n")

    def test_command_without_signoff_fails(self):
        print("the bench outside signoff fails", flush=True)
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_bench.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_DIR", done.stderr)


if __name__ == "__main__":
    unittest.main()
