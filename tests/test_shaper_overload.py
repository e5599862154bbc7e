"""Tests of the shaper at and beyond full scale"""

import hashlib
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import murdac_model  # noqa: E402
import shaper_overload  # noqa: E402
import spectrum  # noqa: E402
from murdac_model import ModelError  # noqa: E402

# Codes "m d" a line of the bench's tone, 2^16 + 4096 samples, from the shaper before it handled overload
NORMAL_CODES = {
    -60.0: "2253a92b5b5ab719feecb980459b93c2ad26046416a119ae71020ab1ce9b25c9",
    -6.0: "838c05333e3f7e21625082852070c290e952ca3cb8d190d00764e8cc827833f6",
    -1.0: "39fa25677176a6114519c22049b36341a2388aac661331c9f437c1302345357f",
}
# 1 LSB of fed-back error through NTF / (1 - 1/z), whose absolute sum is 4.03, and 2 LSB of carry
INTEGRAL_BOUND_LSB = 6.03


def log(message):
    print(f"test_shaper_overload: {message}", flush=True)


def clipped_sine(level_db):
    """THD+N of a sine of the bench's tone, cut off at full scale."""
    n = np.arange(shaper_overload.SAMPLES)
    x = 10.0 ** (level_db / 20.0) * np.sin(2.0 * math.pi * shaper_overload.TONE_CYCLES * n / shaper_overload.SAMPLES)
    return spectrum.thdn_db(512.0 * np.clip(x, -1.0, 1.0), shaper_overload.TONE_CYCLES, *shaper_overload.AUDIO_HZ)


class OverloadTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")
        cls.folder = Path(tempfile.mkdtemp(prefix="murdac_overload_"))
        cls.image = cls.folder / "murdac_drive.vvp"
        log(f"building the shaper into {cls.folder}")
        shaper_overload.build(cls.image)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def play(self, name, first, second=None):
        x, start = shaper_overload.case_input(first, second)
        log(f"playing {name}, {len(x)} samples")
        codes, _ = shaper_overload.play(self.image, x, self.folder, name)
        result = shaper_overload.figures(codes, x, start)
        log(f"{name}: " + ", ".join(f"{key} {value:g}" for key, value in result.items()))
        return codes, result

    def test_full_scale_tone_stays_bounded(self):
        _, result = self.play("tone_0", (0.0,))
        self.assertLess(result["peak_integral_lsb"], 1.05)
        self.assertEqual(result["clipped_samples"], 0)
        self.assertEqual(result["overload_samples"], 0)
        self.assertLess(result["thdn_db"], -120.0)

    def test_tone_beyond_full_scale_clips_like_a_cut_sine(self):
        _, result = self.play("tone_0.5", (0.5,))
        expected = clipped_sine(0.5)
        log(f"a sine cut at full scale: {expected:.2f} dB")
        self.assertAlmostEqual(result["thdn_db"], expected, delta=0.3)
        self.assertGreater(result["overload_samples"], 10000)
        self.assertLess(result["peak_integral_lsb"], INTEGRAL_BOUND_LSB)

    def test_dc_at_full_scale(self):
        for value in (1.0, -1.0):
            with self.subTest(value=value):
                _, result = self.play(f"step_dc_{value:g}", (-6.0,), ("dc", value))
                self.assertLess(result["peak_integral_lsb"], 1.0)
                self.assertEqual(result["clipped_samples"], 0)
                self.assertEqual(result["overload_samples"], 0)
                self.assertLess(abs(result["dc_error_lsb"]), 1e-3)

    def test_dc_just_inside_full_scale(self):
        # Without a saturated feedback the loop ran away at this level
        for value in (0.999, -0.999):
            with self.subTest(value=value):
                _, result = self.play(f"dc_{value:g}", ("dc", value))
                self.assertLess(result["peak_integral_lsb"], 1.0)
                self.assertEqual(result["clipped_samples"], 0)
                self.assertLess(abs(result["dc_error_lsb"]), 1e-3)

    def test_dc_beyond_full_scale_holds_the_rail(self):
        for value, rail in ((2.0, 32), (-2.0, 0)):
            with self.subTest(value=value):
                codes, result = self.play(f"step_dc_{value:g}", (-6.0,), ("dc", value))
                main = codes["m"][shaper_overload.STEP_AT:]
                self.assertTrue(np.all(main[4:] == rail), f"m leaves {rail} while the input is {value:g}")
                self.assertAlmostEqual(result["dc_error_lsb"], 16.0 * (math.copysign(1.0, value) - value), delta=0.01)
                self.assertLess(result["peak_integral_lsb"], INTEGRAL_BOUND_LSB)

    def test_recovers_when_the_input_falls_back(self):
        for name, first, second in (("fall_6", (6.0,), (-6.0,)), ("fall_dc_m2", ("dc", -2.0), (0.0,)),
                                    ("fall_dc_4", ("dc", 4.0), ("dc", 0.5))):
            with self.subTest(name=name):
                codes, result = self.play(name, first, second)
                before = codes["overload"][:shaper_overload.STEP_AT]
                self.assertGreater(before.sum(), 1000, "the first input must overload the shaper")
                self.assertLessEqual(result["settle_samples"], 8)
                self.assertEqual(result["overload_samples"], 0)
                later = np.abs(codes["s"][shaper_overload.STEP_AT + 8:])
                self.assertLess(later.max(), shaper_overload.NORMAL_PEAK_LSB)

    def test_normal_codes_are_unchanged(self):
        for level, digest in NORMAL_CODES.items():
            with self.subTest(level=level):
                codes, _ = self.play(f"tone_{level:g}", (level,))
                text = "".join(f"{m} {d}\n" for m, d in zip(codes["m"].tolist(), codes["d"].tolist()))
                self.assertEqual(hashlib.sha256(text.encode()).hexdigest(), digest)
                self.assertEqual(codes["overload"].sum(), 0)

    def test_garbled_input_fails(self):
        inputs = self.folder / "garbled.txt"
        inputs.write_text("0.25\n-0.5\nhalf\n0.1\n")
        with self.assertRaisesRegex(ModelError, "not a number after sample 2"):
            murdac_model.run(self.image, {"input": inputs, "out": self.folder / "garbled_out.txt"})

    def test_empty_input_fails(self):
        inputs = self.folder / "empty.txt"
        inputs.write_text("")
        with self.assertRaisesRegex(ModelError, "holds no sample"):
            murdac_model.run(self.image, {"input": inputs, "out": self.folder / "empty_out.txt"})

    def test_missing_input_fails(self):
        with self.assertRaisesRegex(ModelError, "cannot read"):
            murdac_model.run(self.image, {"input": self.folder / "missing.txt", "out": self.folder / "out.txt"})
        with self.assertRaisesRegex(ModelError, r"\+input=PATH is missing"):
            murdac_model.run(self.image, {"out": self.folder / "out.txt"})

    def test_short_or_garbled_codes_fail(self):
        path = self.folder / "codes.txt"
        for text, message in (("0 16 64 0.0 0\n1 17 66 0.1 0\n", "2 rows of 5 fields, 3 rows of 5 expected"),
                              ("0 16 64 0.0 0\n1 17 66 0.1\n2 18 72 0.2 0\n", "cannot read"),
                              ("0 16 64 0.0 0\n2 17 66 0.1 0\n1 18 72 0.2 0\n", "3 rows of 5 expected"),
                              ("0 16 64 0.0 0\n1 17 66 0.1 1\n2 18 72 0.2 0\n", "flags 1 overloaded samples")):
            with self.subTest(text=text):
                path.write_text(text)
                with self.assertRaisesRegex(ModelError, message):
                    shaper_overload.read_codes(path, 3, 0)
        path.write_text("0 16 64 0.0 0\n1 17 66 0.1 1\n2 18 72 0.2 0\n")
        self.assertEqual(shaper_overload.read_codes(path, 3, 1)["m"].tolist(), [16, 17, 18])


class FiguresTest(unittest.TestCase):

    def codes(self, s, overload=None):
        s = np.asarray(s, dtype=float)
        return {"m": np.full(s.size, 16), "d": np.full(s.size, 64), "s": s,
                "overload": np.zeros(s.size, bool) if overload is None else np.asarray(overload, bool)}

    def test_peak_takes_the_largest_magnitude_in_either_order(self):
        # 1.25 LSB is within the normal range, so only -1.5 counts for settling
        for s, settle in (([0.5, -1.5, 1.25, 0.0], 2), ([0.0, 1.25, -1.5, 0.5], 3)):
            with self.subTest(s=s):
                result = shaper_overload.figures(self.codes(s), np.zeros(4), 0)
                self.assertEqual(result["peak_integral_lsb"], 1.5)
                self.assertEqual(result["settle_samples"], settle)

    def test_clipping_and_settling_of_the_stretch(self):
        # -1.0 quantizes to D = 0 and +1.0 to 128, which clips
        s = [3.0, 2.0, -1.0, 1.0, -1.01, 0.3, 0.2]
        result = shaper_overload.figures(self.codes(s, [1, 1, 0, 0, 0, 0, 0]), np.zeros(7), 2)
        self.assertEqual(result["clipped_samples"], 2)
        self.assertEqual(result["overload_samples"], 0)
        self.assertEqual(result["settle_samples"], 0)
        self.assertEqual(result["peak_integral_lsb"], 1.01)

    def test_dc_error_has_its_sign(self):
        # m = 32 while the input is 1.5: the output is 8 LSB short
        codes = self.codes([0.0] * 4)
        codes["m"][:] = 32
        result = shaper_overload.figures(codes, np.full(4, 1.5), 0)
        self.assertAlmostEqual(result["dc_error_lsb"], -8.0)
        result = shaper_overload.figures(codes, np.full(4, 0.75), 0)
        self.assertAlmostEqual(result["dc_error_lsb"], 4.0)


if __name__ == "__main__":
    unittest.main()
