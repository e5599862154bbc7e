"""Tests of the logic bench"""

import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
COPIED = ["benches/logic.sh", "benches/logic_tb.sv", "benches/logic_reset_tb.sv", "rtl/murdac_select.sv",
          "model/murdac_shaper.sv", "model/murdac_ntf.svh", "model/murdac_reference.svh",
          "tests/faults/swapper_phase_stuck.patch", "tests/faults/dwa_pointer_short.patch",
          "tests/faults/rotate_pointer_stuck.patch"]
SELECT = "rtl/murdac_select.sv"
BENCH = "benches/logic_tb.sv"
ODD_SAMPLES = 8190
INJECTED_33 = 6
CASES = 20
CHECKED = 16381
ROTATE_SAMPLES = 3780
DWA_SAMPLES = 3777
MODE3_SAMPLES = 3780
CLEAN = {"mismatches": 0, "balance_violations": 0, "unknown_outputs": 0}


def log(message):
    print(f"test_logic_bench: {message}", flush=True)


class LogicBenchTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp", "patch"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="logic_bench_"))
        for name in COPIED:
            target = self.folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, target)

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    # Change a file of the copy by one substitution
    def change(self, old, new, name=SELECT):
        path = self.folder / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def run_bench(self):
        result = subprocess.run(["bash", "benches/logic.sh"], cwd=self.folder, capture_output=True, text=True,
                                timeout=300, env={"PATH": os.environ["PATH"],
                                                  "SIGNOFF_DIR": str(self.folder / "run")})
        found = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
        log(f"exit {result.returncode}, {found}")
        return result, found

    def test_clean_logic(self):
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(found, CLEAN)

    def apply(self, name):
        log(f"applying {name}")
        patch = subprocess.run(["patch", "-p1", "-i", f"tests/faults/{name}.patch"],
                               cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(patch.returncode, 0, patch.stdout + patch.stderr)

    def test_stuck_phase(self):
        self.apply("swapper_phase_stuck")
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)

        # Both elements are wrong at nearly every odd sample
        self.assertGreater(found["mismatches"], 1.9 * ODD_SAMPLES)
        self.assertLessEqual(found["mismatches"], 2 * ODD_SAMPLES)
        self.assertEqual(found["balance_violations"], 0)
        self.assertEqual(found["unknown_outputs"], 0)

    def test_dwa_pointer_short(self):
        self.apply("dwa_pointer_short")
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)

        # Nearly every dwa sample is wrong and unbalanced, and the pointer
        # carries the error into the rotate segments after them
        self.assertGreater(found["mismatches"], 0.95 * DWA_SAMPLES)
        self.assertLessEqual(found["mismatches"], CHECKED)
        self.assertGreater(found["balance_violations"], 0.95 * DWA_SAMPLES)
        self.assertLessEqual(found["balance_violations"], DWA_SAMPLES)
        self.assertEqual(found["unknown_outputs"], 0)

    def test_rotate_pointer_stuck(self):
        self.apply("rotate_pointer_stuck")
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)

        # Balance is checked in dwa alone, whose own steps stay right
        self.assertGreater(found["mismatches"], 0.95 * ROTATE_SAMPLES)
        self.assertLessEqual(found["mismatches"], CHECKED)
        self.assertEqual(found["balance_violations"], 0)
        self.assertEqual(found["unknown_outputs"], 0)

    def test_mode3_as_dwa(self):
        self.change("      MODE_DWA:    begin", "      MODE_DWA, 2'd3: begin")
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(found["mismatches"], 0.9 * MODE3_SAMPLES)
        self.assertEqual(found["unknown_outputs"], 0)

    def test_overrange_step_by_code(self):
        self.change("assign units_wrapped = units[4:0];", "assign units_wrapped = main_code[4:0];")
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(found["mismatches"], 0)
        self.assertGreater(found["balance_violations"], 0)

    def test_unreset_pointer(self):
        self.change("      pointer       <= 5'd0;\n", "")
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)

        # The ten cases in rotate or dwa after reset lose all 32 units at
        # each of the six samples
        self.assertEqual(found["unknown_outputs"], 10 * 6 * 32)
        self.assertGreater(found["mismatches"], 0)

    def test_overrange_threshold(self):
        self.change("(main_code > 6'd32)", "(main_code > 6'd33)")
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(found["mismatches"], INJECTED_33)

    def test_unreset_register(self):
        self.change("      diff_previous <= 7'd64;\n", "")
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(found["unknown_outputs"], 7 * CASES)
        self.assertGreater(found["mismatches"], 0)

    def test_compile_failure(self):
        self.change("endmodule", "endmodul")
        result, found = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(found, {})

    def test_missing_mode_in_record(self):
        self.change("2'd3, 2'd0};", "2'd0, 2'd0};", BENCH)
        self.change("2'd0, 2'd3, 2'd1", "2'd0, 2'd0, 2'd1", BENCH)
        self.change("2'd1, 2'd3, 2'd2", "2'd1, 2'd0, 2'd2", BENCH)
        result, found = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("never applied in mode 3", result.stdout)
        self.assertEqual(found, {})

    def test_garbled_balance_figure(self):
        self.change('"balance_violations = %0d"', '"balance_violations = x%0d"', BENCH)
        result, found = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("balance_violations", found)

    def test_missing_model(self):
        (self.folder / "model" / "murdac_reference.svh").unlink()
        result, found = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(found, {})


if __name__ == "__main__":
    unittest.main()
