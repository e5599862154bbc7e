"""Tests of the Murdac spectrum code"""

import importlib.util
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPECTRUM = ROOT / "tools" / "spectrum.py"
FAULTS = ROOT / "tests" / "faults"
CLOCK_HZ = 6.25e6
SAMPLES = 2 ** 16
FULL_SCALE_UA = 512.0
TONE_CYCLES = 11


def log(message):
    print(f"test_spectrum: {message}", flush=True)


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tone(level_dbfs, cycles, samples=SAMPLES, phase=0.3):
    amplitude = FULL_SCALE_UA * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(samples) / samples + phase)


def white(density_ua, seed=5, samples=SAMPLES):
    return np.random.default_rng(seed).normal(0.0, density_ua * math.sqrt(CLOCK_HZ / 2), samples)


def noise_dbfs(density_ua, low, high):
    return 10 * math.log10(density_ua ** 2 * (high - low) / (FULL_SCALE_UA ** 2 / 2))


def cycles_at(frequency):
    return round(frequency * SAMPLES / CLOCK_HZ)


def known_answers(module):
    """Failed known-answer checks of a spectrum module, each as text."""
    failures = []

    def expect(name, measured, expected, tolerance):
        if abs(measured - expected) > tolerance:
            failures.append(f"{name} reads {measured:.3f}, {expected:.3f} expected")

    try:
        # Read tones of known level
        for level in (-0.5, -6.0, -60.0):
            expect(f"tone at {level} dBFS", module.tone_dbfs(tone(level, TONE_CYCLES), TONE_CYCLES), level, 0.1)

        # Read white noise of known density in both bands
        density = 0.02
        for band in ((20e3, 3.125e6), (20.0, 20e3)):
            expect(f"white noise from {band[0]:g} to {band[1]:g} Hz",
                   module.band_dbfs(white(density), *band), noise_dbfs(density, *band), 0.5)

        # Tell the bands apart with one tone in each
        mixed = tone(-20.0, cycles_at(5e3)) + tone(-40.0, cycles_at(200e3))
        expect("audio band with tones at 5 and 200 kHz", module.band_dbfs(mixed, 20.0, 20e3), -20.0, 0.1)
        expect("OBN band with tones at 5 and 200 kHz", module.band_dbfs(mixed, 20e3, 3.125e6), -40.0, 0.1)

        # Take THD+N of a tone with a known third harmonic and noise floor
        distorted = tone(-6.0, TONE_CYCLES) + tone(-76.0, 3 * TONE_CYCLES) + white(1e-3)
        rest = 10 ** (-7.0) + 10 ** ((noise_dbfs(1e-3, 20.0, 20e3) + 6.0) / 10)
        expect("THD+N", module.thdn_db(distorted, TONE_CYCLES, 20.0, 20e3), 10 * math.log10(rest), 0.5)
    except Exception as error:  # a planted bug may also break the code outright
        failures.append(f"{type(error).__name__}: {error}")
    return failures


class KnownAnswerTest(unittest.TestCase):

    def test_known_answers(self):
        log("known answers of tools/spectrum.py")
        failures = known_answers(load(SPECTRUM, "spectrum_under_test"))
        self.assertEqual(failures, [])

    def test_planted_bugs_are_caught(self):
        for patch in ("spectrum_full_scale_peak_to_peak.patch", "spectrum_band_edges_swapped.patch"):
            with self.subTest(patch=patch), tempfile.TemporaryDirectory() as folder:
                copy = Path(folder) / "tools" / "spectrum.py"
                copy.parent.mkdir()
                shutil.copy(SPECTRUM, copy)
                with open(FAULTS / patch) as handle:
                    done = subprocess.run(["patch", "-p1", "--quiet"], stdin=handle, cwd=folder,
                                          capture_output=True, text=True)
                self.assertEqual(done.returncode, 0, f"{patch} does not apply:\n{done.stdout}{done.stderr}")
                failures = known_answers(load(copy, "spectrum_patched"))
                log(f"{patch}: {len(failures)} known answers fail, first: {failures[:1]}")
                self.assertTrue(failures, f"no known answer fails with {patch}")


class BandTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.spectrum = load(SPECTRUM, "spectrum_bands")

    def test_reversed_band_fails(self):
        log("reversed and empty bands")
        signal = white(0.01)
        for band in ((3.125e6, 20e3), (20e3, 20e3), (-1.0, 20e3)):
            with self.assertRaisesRegex(self.spectrum.SpectrumError, "empty or reversed"):
                self.spectrum.band_dbfs(signal, *band)

    def test_band_above_nyquist_fails(self):
        with self.assertRaisesRegex(self.spectrum.SpectrumError, "above half the clock"):
            self.spectrum.band_dbfs(white(0.01), 20e3, 4e6)

    def test_doubled_amplitude_reads_six_db_more(self):
        single = self.spectrum.tone_dbfs(tone(-20.0, TONE_CYCLES), TONE_CYCLES)
        double = self.spectrum.tone_dbfs(2 * tone(-20.0, TONE_CYCLES), TONE_CYCLES)
        self.assertAlmostEqual(double - single, 20 * math.log10(2), delta=0.01)

    def test_offset_stays_out_of_the_band(self):
        log("DC offset against the audio band")
        signal = tone(-60.0, TONE_CYCLES) + 50.0
        self.assertAlmostEqual(self.spectrum.band_dbfs(signal, 20.0, 20e3), -60.0, delta=0.1)

    def test_tone_at_the_edge_fails(self):
        with self.assertRaisesRegex(self.spectrum.SpectrumError, "too close"):
            self.spectrum.tone_dbfs(tone(-6.0, 1), 1)

    def test_silent_band_fails(self):
        with self.assertRaisesRegex(self.spectrum.SpectrumError, "no power"):
            self.spectrum.band_dbfs(np.zeros(SAMPLES), 20e3, 3.125e6)


class RecordTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.spectrum = load(SPECTRUM, "spectrum_records")
        cls.folder = Path(tempfile.mkdtemp(prefix="murdac_spectrum_"))
        cls.good = [f"{index} {value:.6f} {value + 1:.6f} {value + 1.25:.6f}"
                    for index, value in enumerate(tone(-6.0, 5, samples=2048))]

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def write(self, name, lines):
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_good_record_loads(self):
        record = self.spectrum.load_record(self.write("good.txt", self.good))
        self.assertEqual(record["n"].size, 2048)
        self.assertAlmostEqual(record["i_total_ua"][5] - record["i_main_ua"][5], 1.0, places=6)
        self.assertAlmostEqual(record["i_average_ua"][5] - record["i_main_ua"][5], 1.25, places=6)

    def test_bad_records_fail(self):
        cases = {
            "missing": (None, "cannot read record"),
            "short": (self.good[:100], "100 lines, at least 1024 needed"),
            "letters": (self.good[:7] + ["7 1.0 abc 1.0"] + self.good[8:], "line 8 holds a value that is not a number"),
            "fields": (self.good[:9] + ["9 1.0 1.0"] + self.good[10:], "line 10 has 3 fields, 4 expected"),
            "sequence": (self.good[:3] + self.good[4:] + ["2047 0 0 0"], "line 4 is sample 4, 3 expected"),
            "nan": (self.good[:2] + ["2 nan 0.0 0.0"] + self.good[3:], "line 3 holds NaN or infinity"),
        }
        for name, (lines, message) in cases.items():
            with self.subTest(case=name):
                path = self.folder / f"{name}.txt" if lines is None else self.write(f"{name}.txt", lines)
                with self.assertRaises(self.spectrum.SpectrumError) as caught:
                    self.spectrum.load_record(path)
                log(f"{name}: {caught.exception}")
                self.assertIn(message, str(caught.exception))

    def test_command_line_fails_on_a_bad_record(self):
        path = self.write("short_cli.txt", self.good[:10])
        done = subprocess.run([sys.executable, str(SPECTRUM), str(path)], capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("spectrum: error: record", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_command_line_prints_the_band(self):
        path = self.write("cli.txt", self.good)
        done = subprocess.run([sys.executable, str(SPECTRUM), str(path), "--band", "20", "20000", "--tone-bin", "5"],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertRegex(done.stdout, r"tone_dbfs = -6\.0\d\d")


if __name__ == "__main__":
    unittest.main()
