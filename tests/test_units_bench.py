"""Main array bench figure tests"""

import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/units"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FIRST = "* check the unit currents"
LAST = ".endc"


def log(message):
    print(f"test_units_bench: {message}", file=sys.stderr, flush=True)


def block(path):
    lines = Path(path).read_text().splitlines()
    return lines[lines.index(FIRST):lines.index(LAST) + 1]


def spread_pct(values):
    mean = sum(values) / len(values)
    return 100 * max(abs(value - mean) for value in values) / mean


class UnitsBenchTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH")

    def run_case(self, name):
        case = CASES / f"{name}.sp"
        self.assertGreater(len(block(case)), 10)
        self.assertEqual(block(case), block(ROOT / "benches/units.sp"), f"{case} no longer holds the bench's own lines")
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(["ngspice", "-b", str(case)], cwd=folder, capture_output=True, text=True, timeout=60)
        figures = {}
        for figure, value in FIGURE.findall(result.stdout):
            figures.setdefault(figure, []).append(float(value))
        log(f"{name}: exit {result.returncode}, {figures}")
        return result, figures

    def test_one_high_source_and_low_sink(self):
        log("source 5 0.5 % high, sink 7 0.5 % low, two MSBs 1 % off")
        result, figures = self.run_case("one_high")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        source = [8e-6] * 32
        source[5] = 8.04e-6
        sink = [8e-6] * 32
        sink[7] = 7.96e-6
        for found, wanted in zip(figures["unit_spread_pct"], [spread_pct(source), spread_pct(sink)]):
            self.assertAlmostEqual(found, wanted, delta=1e-5)
        self.assertAlmostEqual(figures["unit_spread_pct"][0], 0.4843, delta=1e-4)
        source_mean, sink_mean = sum(source) / 32, sum(sink) / 32
        wanted = [source_mean / 8e-6, source_mean / 8.08e-6, sink_mean / 8e-6, sink_mean / 7.92e-6]
        for found, value in zip(figures["main_over_msb"], wanted, strict=True):
            self.assertAlmostEqual(found, value, delta=1e-6)

    def test_low_unit_then_high_unit(self):
        log("source 2 0.3 % low before source 20 0.2 % high: the low one is the worst")
        result, figures = self.run_case("low_then_high")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        source = [8e-6] * 32
        source[2], source[20] = 7.976e-6, 8.016e-6
        self.assertAlmostEqual(figures["unit_spread_pct"][0], spread_pct(source), delta=1e-5)
        self.assertGreater(figures["unit_spread_pct"][0], 0.29)
        self.assertLess(figures["unit_spread_pct"][1], 1e-9)

    def test_high_unit_then_low_unit(self):
        log("source 2 0.3 % high before source 20 0.2 % low: the high one is the worst")
        result, figures = self.run_case("high_then_low")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        source = [8e-6] * 32
        source[2], source[20] = 8.024e-6, 7.984e-6
        self.assertAlmostEqual(figures["unit_spread_pct"][0], spread_pct(source), delta=1e-5)
        self.assertGreater(figures["unit_spread_pct"][0], 0.29)

    def test_short_vector_fails(self):
        log("31 source currents")
        result, figures = self.run_case("short_vector")
        self.assertIn("63 unit currents, not 64", result.stdout + result.stderr)
        self.assertNotIn("unit_spread_pct", figures)

    def test_reversed_sense_fails(self):
        log("sink currents of the wrong sign")
        result, figures = self.run_case("reversed_sense")
        self.assertIn("sense of the currents is wrong", result.stdout + result.stderr)
        self.assertNotIn("unit_spread_pct", figures)


if __name__ == "__main__":
    unittest.main()
