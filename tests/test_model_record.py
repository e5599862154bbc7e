"""Murdac shaper model and 100-code record."""

import hashlib
import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
SOURCES = [MODEL / "murdac_shaper.sv", MODEL / "murdac_record.sv"]
NTF_HEADER = MODEL / "murdac_ntf.svh"

SAMPLES = 100
AMPLITUDE = 10.0 ** (-0.4 / 20.0)
M_TOP = 32
D_TOP = 127
D_RESET = 64

# Both records as the dac and mode benches play them, from the shaper before it handled overload
RECORD_SHA256 = "37525f877bb9510b1a35749ae8f4655b568b77352d41033199004052b9637002"
RECORD_FIRST_LINES = ["0 16 64", "1 17 66", "2 18 72", "3 19 80", "4 20 93"]
SHORT_RECORD_SHA256 = "bfb2c79e157d6af9c46099bc1bb511a53ac4fae4da548a4e084ec28c8fbb3757"

COEFFICIENT = re.compile(r"^localparam real NTF_([AB])([0-3]) = ([-+0-9.eE]+);$", re.MULTILINE)


def log(message):
    print(f"test_model_record: {message}", flush=True)


def parse_ntf(text):
    found = {(kind, int(index)): float(value) for kind, index, value in COEFFICIENT.findall(text)}
    missing = [f"NTF_{kind}{index}" for kind in "AB" for index in range(4)
               if (kind, index) not in found]
    if missing:
        raise ValueError(f"NTF header lacks {', '.join(missing)}")
    numerator = np.array([found[("B", index)] for index in range(4)])
    denominator = np.array([found[("A", index)] for index in range(4)])
    return numerator, denominator


def sine():
    n = np.arange(SAMPLES)
    return AMPLITUDE * np.sin(2.0 * math.pi * n / SAMPLES)


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)


class RecordTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")

        cls.folder = Path(tempfile.mkdtemp(prefix="murdac_record_"))
        cls.image = cls.folder / "murdac_record.vvp"
        cls.record = cls.folder / "record.txt"

        # Build the model
        log(f"building into {cls.folder}")
        build = run(["iverilog", "-g2012", "-I", str(MODEL), "-s", "murdac_record",
                     "-o", str(cls.image)] + [str(source) for source in SOURCES], ROOT)
        if build.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{build.stdout}{build.stderr}")

        # Play the record
        log("running the record")
        play = run(["vvp", "-n", str(cls.image), f"+record={cls.record}"], cls.folder)
        if play.returncode != 0:
            raise RuntimeError(f"vvp failed:\n{play.stdout}{play.stderr}")
        cls.output = play.stdout
        cls.figures = dict(re.findall(r"^(\w+) = (\S+)$", play.stdout, re.MULTILINE))
        log(", ".join(f"{name} {value}" for name, value in cls.figures.items()))

        cls.lines = cls.record.read_text().splitlines()
        table = np.array([[int(field) for field in line.split()] for line in cls.lines])
        cls.n, cls.m, cls.d = table[:, 0], table[:, 1], table[:, 2]

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def test_record_has_100_lines(self):
        self.assertEqual(len(self.lines), SAMPLES)
        for line in self.lines:
            self.assertRegex(line, r"^\d+ \d+ \d+$")
        self.assertTrue(np.array_equal(self.n, np.arange(SAMPLES)))

    def test_codes_in_range(self):
        self.assertTrue(((self.m >= 0) & (self.m <= M_TOP)).all(), "m outside 0..32")
        self.assertTrue(((self.d >= 0) & (self.d <= D_TOP)).all(), "D outside 0..127")

    def test_record_reaches_both_main_ends(self):
        self.assertIn(0, self.m, f"no m = 0 (lowest m is {self.m.min()})")
        self.assertIn(M_TOP, self.m, f"no m = 32 (highest m is {self.m.max()})")

    def test_paths_sum_to_input(self):
        x = sine()
        error = self.m - 16 - 16.0 * x
        integral = np.cumsum(error)
        level = np.floor(64.0 * integral + 63.5 + 0.5).astype(int)
        clipped = (level < 0) | (level > D_TOP)
        residue = np.abs(np.concatenate(([0], (level - self.d)[:-1]))) / 64.0

        # Allow 1/64 LSB because each sample holds the difference of two D roundings
        d_last = np.concatenate(([D_RESET], self.d[:-1]))
        total = (self.m - 16) - (self.d - d_last) / 64.0
        miss = np.abs(total - 16.0 * x)
        limit = 1.0 / 64.0 + residue + 1e-9
        bad = np.flatnonzero(~clipped & (miss > limit))
        log(f"largest path-sum miss {miss[~clipped].max() * 128:.3f}/128 LSB, "
            f"{int(clipped.sum())} clipped")
        self.assertEqual(bad.size, 0, f"path sum misses 16*x at n = {bad.tolist()}")

    def test_main_error_follows_ntf(self):
        numerator, denominator = parse_ntf(NTF_HEADER.read_text())
        error = self.m - 16 - 16.0 * sine()

        # Undo the NTF to recover the quantizer error
        quantizer = np.zeros(SAMPLES)
        for n in range(SAMPLES):
            feed = sum(denominator[k] * error[n - k] for k in range(4) if n >= k)
            back = sum(numerator[k] * quantizer[n - k] for k in range(1, 4) if n >= k)
            quantizer[n] = (feed - back) / numerator[0]

        inside = (self.m > 0) & (self.m < M_TOP)
        log(f"largest quantizer error {np.abs(quantizer[inside]).max():.6f} LSB")
        self.assertTrue((np.abs(quantizer[inside]) <= 0.5 + 1e-6).all(),
                        "quantizer error exceeds half an LSB")

    def test_printed_figures_match_record(self):
        x = sine()
        integral = np.cumsum(self.m - 16 - 16.0 * x)
        level = np.floor(64.0 * integral + 64.0)
        steps = np.abs(np.diff(np.concatenate(([D_RESET], self.d))))

        self.assertEqual(int(self.figures["lowest_m"]), self.m.min())
        self.assertEqual(int(self.figures["highest_m"]), self.m.max())
        self.assertEqual(int(self.figures["largest_d_step"]), steps.max())
        self.assertAlmostEqual(float(self.figures["peak_s"]), np.abs(integral).max(), places=5)
        self.assertEqual(int(self.figures["clipped_samples"]),
                         int(((level < 0) | (level > D_TOP)).sum()))

    def test_record_is_unchanged(self):
        self.assertEqual(self.lines[:5], RECORD_FIRST_LINES)
        self.assertEqual(hashlib.sha256(self.record.read_bytes()).hexdigest(), RECORD_SHA256)

    def test_short_record_is_unchanged(self):
        log("running the 50-code record at -0.2 dBFS")
        short = self.folder / "record50.txt"
        play = run(["vvp", "-n", str(self.image), f"+record={short}", "+samples=50", "+amplitude_db=-0.2"], self.folder)
        self.assertEqual(play.returncode, 0, play.stdout + play.stderr)
        self.assertEqual(hashlib.sha256(short.read_bytes()).hexdigest(), SHORT_RECORD_SHA256)

    def test_missing_plusarg_fails(self):
        log("running without +record")
        result = run(["vvp", "-n", str(self.image)], self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("+record=PATH is missing", result.stdout + result.stderr)

    def test_unwritable_record_fails(self):
        log("running into a missing folder")
        target = self.folder / "missing" / "record.txt"
        result = run(["vvp", "-n", str(self.image), f"+record={target}"], self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot write", result.stdout + result.stderr)


class NtfHeaderTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.text = NTF_HEADER.read_text()
        cls.numerator, cls.denominator = parse_ntf(cls.text)

    def test_header_is_generated(self):
        first = self.text.splitlines()[0]
        self.assertIn("generated by scripts/ntf_synth.py", first.lower())
        self.assertIn("do not edit", first.lower())

    def test_out_of_band_gain(self):
        nyquist = abs(np.polyval(self.numerator, -1.0) / np.polyval(self.denominator, -1.0))
        log(f"|NTF(-1)| = {nyquist:.6f}")
        self.assertLess(abs(nyquist - 1.5), 0.015)

    def test_unity_at_infinity(self):
        self.assertAlmostEqual(self.numerator[0] / self.denominator[0], 1.0, places=12)

    def test_zeros_on_unit_circle_near_dc(self):
        zeros = np.roots(self.numerator)
        self.assertEqual(len(zeros), 3)
        for zero in zeros:
            self.assertLess(abs(abs(zero) - 1.0), 1e-3, f"zero {zero} off the unit circle")
            self.assertLess(abs(np.angle(zero)), math.pi / 128, f"zero {zero} too far from DC")

    def test_poles_inside_unit_circle(self):
        poles = np.roots(self.denominator)
        self.assertEqual(len(poles), 3)
        log(f"largest |pole| {np.abs(poles).max():.6f}")
        self.assertTrue((np.abs(poles) < 1.0).all())

    def test_garbled_header_fails(self):
        garbled = self.text.replace("NTF_A2", "NTF_X2")
        with self.assertRaises(ValueError):
            parse_ntf(garbled)


if __name__ == "__main__":
    unittest.main()
