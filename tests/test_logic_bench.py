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
          "tests/faults/swapper_phase_stuck.patch"]
SELECT = "rtl/murdac_select.sv"
ODD_SAMPLES = 8190
INJECTED_33 = 6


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

    # Change the copy's selection logic by one substitution
    def change(self, old, new):
        path = self.folder / SELECT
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
        self.assertEqual(found, {"mismatches": 0, "unknown_outputs": 0})

    def test_stuck_phase(self):
        log("applying the stuck-phase fault")
        patch = subprocess.run(["patch", "-p1", "-i", "tests/faults/swapper_phase_stuck.patch"],
                               cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(patch.returncode, 0, patch.stdout + patch.stderr)
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)

        # Both elements are wrong at nearly every odd sample
        self.assertGreater(found["mismatches"], 1.9 * ODD_SAMPLES)
        self.assertLessEqual(found["mismatches"], 2 * ODD_SAMPLES)
        self.assertEqual(found["unknown_outputs"], 0)

    def test_overrange_threshold(self):
        self.change("(main_code > 6'd32)", "(main_code > 6'd33)")
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(found["mismatches"], INJECTED_33)

    def test_unreset_register(self):
        self.change("      diff_previous <= 7'd64;\n", "")
        result, found = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(found["unknown_outputs"], 7)
        self.assertGreater(found["mismatches"], 0)

    def test_compile_failure(self):
        self.change("endmodule", "endmodul")
        result, found = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(found, {})

    def test_missing_model(self):
        (self.folder / "model" / "murdac_reference.svh").unlink()
        result, found = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(found, {})


if __name__ == "__main__":
    unittest.main()
