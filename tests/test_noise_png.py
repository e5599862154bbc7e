"""Tests of the noise density reader"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import noise_png  # noqa: E402

HEADER = " frequency         current_density  \n"


def log_sweep(low, high, per_decade=10):
    count = round(per_decade * math.log10(high / low))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


class DensityFileTest(unittest.TestCase):

    def setUp(self):
        (ROOT / "build").mkdir(exist_ok=True)
        self.folder = tempfile.TemporaryDirectory(dir=ROOT / "build")
        self.path = Path(self.folder.name) / "noise_density.txt"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        self.path.write_text(text)
        return self.path

    def test_reads_wrdata_columns(self):
        print("reading a wrdata density file", file=sys.stderr)
        frequency, density = noise_png.load_density(self.write(
            HEADER + " 2.0000000000e+01  9.1093871319e-11 \n 2.0000000000e+04  6.8811604233e-12 \n"))
        self.assertEqual(frequency, [20.0, 20e3])
        self.assertEqual(density, [9.1093871319e-11, 6.8811604233e-12])

    def test_missing_file_fails(self):
        print("reading a density file that is missing", file=sys.stderr)
        with self.assertRaises(noise_png.DensityError):
            noise_png.load_density(self.path)

    def test_garbled_line_fails(self):
        print("reading a density file with a garbled line", file=sys.stderr)
        with self.assertRaises(noise_png.DensityError):
            noise_png.load_density(self.write(HEADER + " 20  1e-11\n 200 nan-ish\n 2000 1e-12\n"))

    def test_missing_header_fails(self):
        print("reading a density file without its header", file=sys.stderr)
        with self.assertRaises(noise_png.DensityError):
            noise_png.load_density(self.write(" 20  1e-11\n 200 1e-12\n"))

    def test_falling_frequency_fails(self):
        print("reading a density file whose frequency falls", file=sys.stderr)
        with self.assertRaises(noise_png.DensityError):
            noise_png.load_density(self.write(HEADER + " 200  1e-11\n 20 1e-12\n"))

    def test_printed_figure_must_be_single(self):
        print("reading noise_na from a log that prints it twice", file=sys.stderr)
        log = Path(self.folder.name) / "noise.log"
        log.write_text("noise_na = 1.4e+00\nnoise_na = 1.5e+00\n")
        with self.assertRaises(noise_png.DensityError):
            noise_png.printed_noise_na(log)
        log.write_text("noise_na = 1.4668543437e+00\nsink_flicker_na = 1.3e-01\n")
        self.assertEqual(noise_png.printed_noise_na(log), 1.4668543437)


class BandRmsTest(unittest.TestCase):

    def test_white_density(self):
        print("integrating a white density over the audio band", file=sys.stderr)
        frequency = log_sweep(20, 20e3)
        density = [7e-12] * len(frequency)
        expected = 7e-12 * math.sqrt(20e3 - 20)
        self.assertAlmostEqual(noise_png.band_rms(frequency, density, 20, 20e3) / expected, 1, places=9)

    def test_flicker_density(self):
        print("integrating a 1/f density over the audio band", file=sys.stderr)
        frequency = log_sweep(20, 20e3)
        density = [math.sqrt(1e-19 / point) for point in frequency]
        expected = math.sqrt(1e-19 * math.log(1000))
        self.assertAlmostEqual(noise_png.band_rms(frequency, density, 20, 20e3) / expected, 1, places=9)

    def test_band_edges_inside_a_wider_sweep(self):
        print("integrating only between the band edges of a wider sweep", file=sys.stderr)
        frequency = log_sweep(1, 1e6, per_decade=7)
        density = [1e-12 * (1 + 100 / point) for point in frequency]
        rms = noise_png.band_rms(frequency, density, 20, 20e3)
        step = 0.01
        power = 0.0
        point = 20.0
        while point < 20e3:
            upper = min(point * 10 ** step, 20e3)
            middle = math.sqrt(point * upper)
            power += (1e-12 * (1 + 100 / middle)) ** 2 * (upper - point)
            point = upper
        self.assertAlmostEqual(rms / math.sqrt(power), 1, delta=0.01)
        half = noise_png.band_rms(frequency, density, 20, 10e3)
        self.assertLess(half, rms)

    def test_band_outside_the_sweep_fails(self):
        print("integrating a band that the sweep does not cover", file=sys.stderr)
        frequency = log_sweep(100, 20e3)
        density = [1e-12] * len(frequency)
        with self.assertRaises(noise_png.DensityError):
            noise_png.band_rms(frequency, density, 20, 20e3)


if __name__ == "__main__":
    unittest.main()
