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
AM_HZ = (520e3, 1710e3)


def log(message):
    print(f"test_spectrum: {message}", flush=True)


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tone(level_dbfs, cycles, samples=SAMPLES, phase=0.3):
    """A sine of that level; cycles need not be whole, for a tone between bins."""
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

        # Read the AM band and its largest tone
        expect("white noise in the AM band", module.am_band_dbfs(white(density)), noise_dbfs(density, *AM_HZ), 0.3)
        _, level = module.largest_tone_dbfs(tone(-70.0, cycles_at(976.5625e3)) + white(1e-4), *AM_HZ)
        expect("AM tone", level, -70.0, 0.1)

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


class LargestToneTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.spectrum = load(SPECTRUM, "spectrum_tones")

    def largest(self, signal, band=AM_HZ):
        frequency, level = self.spectrum.largest_tone_dbfs(signal, *band)
        log(f"largest tone {level:.3f} dBFS at {frequency / 1e3:.3f} kHz")
        return frequency, level

    def test_tone_on_and_between_bins(self):
        # The main lobe holds the whole tone wherever it falls between bins
        bin_hz = CLOCK_HZ / SAMPLES
        for offset in (0.0, 0.25, 0.5, 0.75):
            with self.subTest(offset=offset):
                cycles = cycles_at(1e6) + offset
                frequency, level = self.largest(tone(-70.0, cycles) + white(1e-5))
                self.assertAlmostEqual(level, -70.0, delta=0.1)
                self.assertAlmostEqual(frequency, cycles * bin_hz, delta=0.3 * bin_hz)

    def test_level_follows_the_amplitude(self):
        _, low = self.largest(tone(-80.0, cycles_at(700e3)))
        _, high = self.largest(tone(-74.0, cycles_at(700e3)))
        self.assertAlmostEqual(low, -80.0, delta=0.05)
        self.assertAlmostEqual(high - low, 6.0, delta=0.05)

    def test_tone_outside_the_band_is_ignored(self):
        # Louder tones below and just above the band, a small one inside
        inside = tone(-85.0, cycles_at(1171.875e3))
        for outside_hz in (390.625e3, 1720e3, 2.5e6):
            with self.subTest(outside_khz=outside_hz / 1e3):
                frequency, level = self.largest(inside + tone(-40.0, cycles_at(outside_hz)) + white(1e-5))
                self.assertAlmostEqual(level, -85.0, delta=0.2)
                self.assertAlmostEqual(frequency, 1171.875e3, delta=100.0)

    def test_two_tones_in_both_orders(self):
        first, second = cycles_at(600e3), cycles_at(1.5e6) + 0.5
        for levels in ((-75.0, -81.0), (-81.0, -75.0)):
            with self.subTest(levels=levels):
                signal = tone(levels[0], first) + tone(levels[1], second) + white(1e-5)
                frequency, level = self.largest(signal)
                louder = first if levels[0] > levels[1] else second
                self.assertAlmostEqual(level, -75.0, delta=0.1)
                self.assertAlmostEqual(frequency, louder * CLOCK_HZ / SAMPLES, delta=100.0)

    def test_white_noise_in_the_am_band(self):
        log("white noise density integrated over the AM band")
        for density in (0.01, 0.002):
            with self.subTest(density=density):
                measured = self.spectrum.am_band_dbfs(white(density, seed=11))
                self.assertAlmostEqual(measured, noise_dbfs(density, *AM_HZ), delta=0.2)

    def test_am_band_counts_its_tones(self):
        signal = tone(-70.0, cycles_at(800e3)) + tone(-70.0, cycles_at(1.2e6)) + tone(-40.0, cycles_at(300e3))
        self.assertAlmostEqual(self.spectrum.am_band_dbfs(signal), -70.0 + 10 * math.log10(2), delta=0.05)

    def test_garbled_input_fails(self):
        bad = tone(-60.0, cycles_at(1e6))
        bad[100] = np.nan
        cases = {"nan": (bad, "NaN or infinity"), "text": (["a", "b", "c"], "record of numbers"),
                 "none": (None, "at least two samples"), "table": (np.zeros((4, 4)), "at least two samples"),
                 "silent": (np.zeros(SAMPLES), "no peak")}
        for name, (signal, message) in cases.items():
            with self.subTest(case=name):
                with self.assertRaisesRegex(self.spectrum.SpectrumError, message):
                    self.spectrum.largest_tone(signal, *AM_HZ)
        with self.assertRaisesRegex(self.spectrum.SpectrumError, "empty or reversed"):
            self.spectrum.largest_tone(white(0.01), 1710e3, 520e3)
        with self.assertRaisesRegex(self.spectrum.SpectrumError, "NaN or infinity"):
            self.spectrum.am_band_dbfs(bad)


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

    def test_command_line_prints_the_largest_tone(self):
        lines = [f"{index} {value:.6f} {value:.6f} {value:.6f}"
                 for index, value in enumerate(tone(-20.0, 400, samples=2048) + tone(-6.0, 5, samples=2048))]
        path = self.write("am_cli.txt", lines)
        done = subprocess.run([sys.executable, str(SPECTRUM), str(path), "--band", "520e3", "1710e3", "--largest-tone"],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertRegex(done.stdout, r"largest_tone_dbfs = -20\.0\d\d")
        self.assertRegex(done.stdout, r"largest_tone_khz = 1220\.703")

    def test_command_line_prints_the_band(self):
        path = self.write("cli.txt", self.good)
        done = subprocess.run([sys.executable, str(SPECTRUM), str(path), "--band", "20", "20000", "--tone-bin", "5"],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertRegex(done.stdout, r"tone_dbfs = -6\.0\d\d")


if __name__ == "__main__":
    unittest.main()
