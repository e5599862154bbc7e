"""Tests of the benches' figures"""

import math
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15
FULL_SCALE_RMS = 512e-6 / math.sqrt(2)


def log(message):
    print(f"test_bench_figures: {message}", file=sys.stderr, flush=True)


def block(path, first, last):
    lines = Path(path).read_text().splitlines()
    return lines[lines.index(first):lines.index(last) + 1]


def a_curve(frequency):
    square = frequency ** 2
    return 12194 ** 2 * square ** 2 / ((square + 20.6 ** 2) * numpy.sqrt((square + 107.7 ** 2) * (square + 737.9 ** 2))
                                       * (square + 12194 ** 2))


def a_weighted_bandwidth(low=20.0, high=20e3):
    frequency = numpy.geomspace(low, high, 200001)
    weight = (a_curve(frequency) / a_curve(numpy.array(1e3))) ** 2
    return float(numpy.sum((weight[1:] + weight[:-1]) * numpy.diff(frequency)) / 2)


class DeckTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH")

    def run_deck(self, path):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                                    timeout=120)
        figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
        log(f"{Path(path).name}: exit {result.returncode}, {figures}")
        return result, figures

    def assert_same_block(self, case, bench, first, last):
        case_lines = block(case, first, last)
        self.assertGreater(len(case_lines), 5)
        self.assertEqual(case_lines, block(bench, first, last), f"{case} no longer holds the bench's own lines")


class WeightingTest(DeckTest):

    FIRST = "* A-weight the differential output current density"
    LAST = "print noise_a_na dr_a_db"

    def test_known_bandwidth(self):
        log("checking the A-weighted bandwidth against the A curve's values")
        bandwidth = a_weighted_bandwidth()
        self.assertAlmostEqual(20 * math.log10(a_curve(numpy.array(100.0)) / a_curve(numpy.array(1e3))), -19.1, 1)
        self.assertAlmostEqual(20 * math.log10(a_curve(numpy.array(10e3)) / a_curve(numpy.array(1e3))), -2.5, 1)
        self.assertGreater(bandwidth, 12000)
        self.assertLess(bandwidth, 13000)

    def test_flat_density(self):
        log("A-weighting the flat density of a 100 Ohm load")
        case = CASES / "noise/flat_density.sp"
        self.assert_same_block(case, ROOT / "benches/noise.sp", self.FIRST, self.LAST)
        result, figures = self.run_deck(case)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

        # compare with 4kT/R over the A-weighted bandwidth
        expected_a = math.sqrt(4 * BOLTZMANN * KELVIN_27C / 100 * a_weighted_bandwidth())
        self.assertAlmostEqual(figures["noise_a_na"] / (expected_a * 1e9), 1, delta=0.005)
        self.assertAlmostEqual(figures["dr_a_db"], 20 * math.log10(FULL_SCALE_RMS / expected_a), delta=0.05)

    def test_wrong_band_fails(self):
        log("A-weighting a density that starts at 10 Hz")
        case = CASES / "noise/wrong_band.sp"
        self.assert_same_block(case, ROOT / "benches/noise.sp", self.FIRST, self.LAST)
        result, figures = self.run_deck(case)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not 20 Hz to 20 kHz", result.stdout + result.stderr)
        self.assertNotIn("noise_a_na", figures)


class LinearityTest(DeckTest):

    FIRST = "* check the unit currents"
    LAST = "print inl_lsb dnl_lsb"

    def check(self, name, inl, dnl):
        case = CASES / f"mismatch/{name}.sp"
        self.assert_same_block(case, ROOT / "benches/mismatch.sp", self.FIRST, self.LAST)
        result, figures = self.run_deck(case)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertAlmostEqual(figures["inl_lsb"], inl, delta=1e-6)
        self.assertAlmostEqual(figures["dnl_lsb"], dnl, delta=1e-6)

    def fails(self, name, message):
        case = CASES / f"mismatch/{name}.sp"
        self.assert_same_block(case, ROOT / "benches/mismatch.sp", self.FIRST, self.LAST)
        result, figures = self.run_deck(case)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stdout + result.stderr)
        self.assertNotIn("inl_lsb", figures)

    def test_one_high_unit(self):
        log("one unit 8 % high among 8 uA units")

        # The endpoint step is 8.02 uA, and unit 3 ends 28 steps before the top.
        self.check("one_high", inl=0.64 * 28 / 32 / 8.02, dnl=(8.64 - 8.02) / 8.02)

    def test_low_unit_then_high_unit(self):
        log("a low unit early and a high unit late: the worst INL is negative, the worst DNL positive")
        self.check("low_then_high", inl=0.92 / 8.01, dnl=0.95 / 8.01)

    def test_high_unit_then_low_unit(self):
        log("a high unit early and a low unit late: the worst INL is positive, the worst DNL early")
        self.check("high_then_low", inl=0.92 / 8.01, dnl=0.95 / 8.01)

    def test_short_vector_fails(self):
        log("31 unit currents")
        self.fails("short_vector", "31 unit currents, not 32")

    def test_reversed_sense_fails(self):
        log("unit currents of the wrong sign")
        self.fails("reversed_sense", "sense of the unit currents is wrong")


class BiasNoiseTest(DeckTest):

    FIRST = "* take the common term from 20 Hz to 20 kHz as the full-scale power less the mid-code one"
    LAST = "print full_na mid_na bias_noise_fs_na"

    def case(self, name):
        case = CASES / f"bias_noise/{name}.sp"
        self.assert_same_block(case, ROOT / "benches/bias_noise.sp", self.FIRST, self.LAST)
        return self.run_deck(case)

    def test_known_difference(self):
        log("5 nA at full scale and 3 nA at mid code leave 4 nA")
        result, figures = self.case("difference")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertAlmostEqual(figures["bias_noise_fs_na"], 4.0, delta=1e-6)

    def test_quieter_full_scale_fails(self):
        log("3 nA at full scale and 5 nA at mid code")
        result, figures = self.case("reversed")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("is not above the mid-code noise", result.stdout + result.stderr)
        self.assertNotIn("bias_noise_fs_na", figures)

    def test_missing_mid_code_fails(self):
        log("no mid-code figure")
        result, figures = self.case("missing")
        self.assertIn("Error", result.stdout + result.stderr)
        self.assertNotIn("bias_noise_fs_na", figures)


class StartupTest(DeckTest):

    FIRST = "* take both unit currents over the last 10 ms"
    LAST = '  echo "error: the bias did not start, unit currents $&startup_p_ua and $&startup_n_ua uA"'

    def case(self, name):
        case = CASES / f"startup/{name}.sp"
        self.assert_same_block(case, ROOT / "benches/startup.sp", self.FIRST, self.LAST)
        return self.run_deck(case)

    def check(self, name, source, sink):
        # The late side leaves its 0.1 % band 39 us in, 29 us after the ramp, and steps 0.05 %
        result, figures = self.case(name)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertAlmostEqual(figures["startup_p_ua"], source, delta=1e-6)
        self.assertAlmostEqual(figures["startup_n_ua"], sink, delta=1e-6)
        self.assertAlmostEqual(figures["startup_ua"], 8.06, delta=1e-6)
        self.assertAlmostEqual(figures["startup_settle_us"], 29.0, delta=0.01)
        self.assertAlmostEqual(figures["release_step_pct"], 0.05, delta=1e-4)

    def test_source_far_from_8ua(self):
        log("source at 8.06 uA, late, with the larger step; sink at 7.97 uA")
        self.check("source_far", 8.06, 7.97)

    def test_sink_far_from_8ua(self):
        log("sink at 8.06 uA, late, with the larger step; source at 7.97 uA")
        self.check("sink_far", 7.97, 8.06)

    def test_bias_that_did_not_start_fails(self):
        log("a source at 2 uA")
        result, _ = self.case("not_started")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("the bias did not start", result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
