"""Tests of the Murdac real-number model and its bench figures"""

import math
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import murdac_model  # noqa: E402
import spectrum  # noqa: E402
from murdac_model import ModelError  # noqa: E402

CLOCK_HZ = 6.25e6
SAMPLES = 2 ** 16
CYCLES = 11
FULL_SCALE_POWER = 512.0 ** 2 / 2
NOISE_FLOOR_PA = 100.0
NOISE_CORNER_HZ = 5e3


def log(message):
    print(f"test_model: {message}", flush=True)


def expected_noise(shares, low, high, corner=NOISE_CORNER_HZ):
    """Power in uA^2 of S(f) = shares floor^2 (1 + corner / f) between two frequencies."""
    floor = NOISE_FLOOR_PA * 1e-6
    return shares * floor ** 2 * ((high - low) + corner * math.log(high / low))


def level_db(measured, expected):
    return 10 * math.log10(measured / expected)


class ModelRunTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")
        cls.folder = Path(tempfile.mkdtemp(prefix="murdac_model_test_"))
        cls.image = cls.folder / "murdac_model.vvp"
        log(f"building the model into {cls.folder}")
        murdac_model.build(murdac_model.MODEL_SOURCES, cls.image)

        cls.weights = cls.folder / "weights.txt"
        murdac_model.write_weights(cls.weights, murdac_model.ideal_weights(NOISE_FLOOR_PA, NOISE_CORNER_HZ))
        cls.quiet = cls.run_model("quiet", noise=0)
        cls.noisy = cls.run_model("noisy", noise=1, seed=7)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    @classmethod
    def run_model(cls, name, image=None, samples=SAMPLES, level=-60.0, noise=0, seed=1, weights=None, edges="none",
                  mode=0):
        log(f"running {name}: {samples} samples at {level:g} dBFS, noise {noise}, seed {seed}, edge terms {edges}, "
            f"mode {mode}")
        out = cls.folder / f"{name}.txt"
        printed = murdac_model.run(image or cls.image, {
            "weights": weights or cls.weights, "edges": edges, "out": out, "samples": samples, "warmup": 1024,
            "cycles": CYCLES, "amplitude_db": level, "noise": noise, "seed": seed, "mode": mode})
        return printed, spectrum.load_record(out, minimum=samples)

    def test_record_length_and_figures(self):
        printed, record = self.quiet
        self.assertEqual(record["n"].size, SAMPLES)
        self.assertEqual(printed["range_aware"], 1.0)
        self.assertGreater(printed["peak_integral_lsb"], 0.9)
        self.assertLess(printed["peak_integral_lsb"], 1.6)
        self.assertGreaterEqual(printed["clipped_samples"], 0)

    def test_ideal_record_levels(self):
        _, record = self.quiet
        main = spectrum.band_dbfs(record["i_main_ua"], 20e3, 3.125e6)
        total = spectrum.band_dbfs(record["i_total_ua"], 20e3, 3.125e6)
        tone = spectrum.tone_dbfs(record["i_total_ua"], CYCLES)
        log(f"ideal weights: main path {main:.2f} dBFS, combined {total:.2f} dBFS, tone {tone:.3f} dBFS")
        self.assertAlmostEqual(main, -29.7, delta=0.5)
        self.assertLess(total, -62.0)
        self.assertAlmostEqual(tone, -60.0, delta=0.05)

    def test_ideal_combined_output_is_the_code_sum(self):
        # Without noise the combined output steps by 0.5 uA and the main path by 32 uA
        _, record = self.quiet
        self.assertTrue(np.array_equal(record["i_main_ua"] % 32.0, np.zeros(SAMPLES)))
        self.assertTrue(np.array_equal(record["i_total_ua"] % 0.5, np.zeros(SAMPLES)))

    def test_noise_density(self):
        # The flicker band is wide, because 1/f noise in a few low bins scatters by several dB
        _, quiet = self.quiet
        _, noisy = self.noisy
        for column, shares in (("i_main_ua", 32), ("i_total_ua", 36)):
            noise = noisy[column] - quiet[column]
            for low, high, tolerance in ((200e3, 3.125e6, 0.3), (1e3, 20e3, 1.0)):
                measured = spectrum.band_power(noise, low, high)
                error = level_db(measured, expected_noise(shares, low, high))
                white_only = level_db(measured, expected_noise(shares, low, high, corner=0.0))
                log(f"{column} {low:g} to {high:g} Hz: {error:+.2f} dB from the fitted density, "
                    f"{white_only:+.2f} dB from its floor alone")
                self.assertLess(abs(error), tolerance)
                if low < NOISE_CORNER_HZ:
                    self.assertGreater(white_only, 1.5, "the 1/f part is missing")

    def test_noise_repeats_with_its_seed(self):
        _, first = self.run_model("seed7a", samples=4096, noise=1, seed=7)
        _, again = self.run_model("seed7b", samples=4096, noise=1, seed=7)
        _, other = self.run_model("seed8", samples=4096, noise=1, seed=8)
        self.assertTrue(np.array_equal(first["i_total_ua"], again["i_total_ua"]))
        self.assertFalse(np.array_equal(first["i_total_ua"], other["i_total_ua"]))

    def test_bias_noise_follows_the_signed_code(self):
        # Only the common term is on, so the main path's noise is (2m - 32) times one white draw
        weights = self.folder / "bias_weights.txt"
        murdac_model.write_weights(weights, murdac_model.ideal_weights(bias_floor_pa=NOISE_FLOOR_PA))
        _, quiet = self.run_model("bias_quiet", level=-6.0, noise=0, weights=weights)
        _, noisy = self.run_model("bias_noisy", level=-6.0, noise=1, seed=3, weights=weights)
        signed_code = quiet["i_main_ua"] / 16.0
        noise = noisy["i_main_ua"] - quiet["i_main_ua"]
        away = signed_code != 0
        self.assertTrue(np.array_equal(noise[~away], np.zeros((~away).sum())), "the term must vanish at mid code")
        draw = noise[away] / signed_code[away]
        expected = (NOISE_FLOOR_PA * 1e-6) ** 2 * CLOCK_HZ / 2
        log(f"bias draw variance {np.var(draw):.4g} uA^2 against {expected:.4g}, {away.sum()} samples off mid code")
        self.assertAlmostEqual(np.var(draw) / expected, 1.0, delta=0.05)
        np.testing.assert_allclose(noisy["i_total_ua"] - noisy["i_main_ua"], quiet["i_total_ua"] - quiet["i_main_ua"],
                                   atol=2e-6, err_msg="the DIFF-DAC takes no bias term")

    def test_edge_terms_in_the_tone_record(self):
        # Only the main loss is on, so each edge takes tau * |m step| * mean level
        edges = self.folder / "edges.txt"
        murdac_model.write_edges(edges, {name: 0.01 if name == "quad_loss_main_ns" else 0.0
                                         for name in murdac_model.EDGE_NAMES})
        _, record = self.run_model("edges", samples=4096, level=-6.0, edges=edges)
        total, main = record["i_total_ua"], record["i_main_ua"]
        switched = np.abs(np.diff(main)) / 32.0
        expected = -0.01 * switched * 0.5 * (total[1:] + total[:-1])
        charge = (record["i_average_ua"] - total)[1:] * 1e9 / CLOCK_HZ
        log(f"edge charge of the -6 dBFS record: worst {np.abs(expected).max():.1f} fC")
        self.assertGreater(np.abs(expected).max(), 2.0)
        np.testing.assert_allclose(charge, expected, atol=0.01)

    def test_range_aware_quantizer_clips_less(self):
        plain_image = self.folder / "plain.vvp"
        murdac_model.build(murdac_model.MODEL_SOURCES, plain_image, {"SHAPER_RANGE_AWARE": 0})
        plain, _ = self.run_model("plain", image=plain_image, samples=16384)
        ranged, _ = self.run_model("ranged", samples=16384)
        log(f"clipped samples: {plain['clipped_samples']:g} plain, {ranged['clipped_samples']:g} range-aware")
        self.assertEqual(plain["range_aware"], 0.0)
        self.assertGreater(plain["clipped_samples"], 2 * ranged["clipped_samples"])

    def test_modes_share_the_shaper(self):
        # Equal units give the same output in every mode, which the bench's one ideal record relies on
        runs = {mode: self.run_model(f"ideal_mode{mode}", samples=4096, level=-6.0, mode=mode) for mode in (0, 1, 2)}
        for mode in (1, 2):
            with self.subTest(mode=mode):
                self.assertEqual(runs[mode][0], dict(runs[0][0], mode=float(mode)))
                self.assertTrue(np.array_equal(runs[mode][1]["i_average_ua"], runs[0][1]["i_average_ua"]))

    def test_strong_unit_follows_the_mode(self):
        log("unit 5 one uA strong in each mode")
        weights = self.folder / "unit5_weights.txt"
        strong = murdac_model.ideal_weights()
        strong["unit_source"][5] = 9.0
        murdac_model.write_weights(weights, strong)
        patterns = {}
        for mode in (0, 1, 2):
            _, record = self.run_model(f"unit5_mode{mode}", samples=4096, level=-6.0, weights=weights, mode=mode)
            codes = np.round(record["i_main_ua"] / 32.0).astype(int) + 16
            away = record["i_main_ua"] - 32.0 * (codes - 16)
            self.assertTrue(np.allclose(np.abs(away), 1.0, atol=1e-6), "unit 5 must add or take exactly 1 uA")
            patterns[mode] = (codes, away > 0)

        # Find the pointer at the first row that explains every row, for each rule in turn
        rules = {0: lambda codes, start: np.zeros(codes.size, dtype=int),
                 1: lambda codes, start: (start + np.arange(codes.size)) % 32,
                 2: lambda codes, start: (start + np.concatenate(([0], np.cumsum(codes[:-1] % 32)))) % 32}
        for mode, (codes, on) in patterns.items():
            for rule, pointer in rules.items():
                starts = range(32) if rule else (0,)
                fits = [start for start in starts if np.array_equal(on, (5 - pointer(codes, start)) % 32 < codes)]
                with self.subTest(mode=mode, rule=rule):
                    log(f"mode {mode} against rule {rule}: pointer starts that fit {fits}")
                    if rule == mode:
                        self.assertTrue(fits, f"mode {mode} does not select by its own rule")
                    else:
                        self.assertFalse(fits, f"mode {mode} also fits the rule of mode {rule}")

    def test_bad_mode_fails(self):
        settings = {"weights": self.weights, "edges": "none", "out": self.folder / "mode.txt", "samples": 100,
                    "warmup": 0, "cycles": 1, "amplitude_db": -60}
        with self.assertRaisesRegex(ModelError, "\\+mode=N is missing"):
            murdac_model.run(self.image, settings)
        for mode in ("3", "7", "-1", "1x", "rotate", ""):
            with self.subTest(mode=mode):
                with self.assertRaisesRegex(ModelError, "is not 0 \\(fixed\\), 1 \\(rotate\\) or 2 \\(dwa\\)"):
                    murdac_model.run(self.image, dict(settings, mode=mode))

    def test_missing_settings_fail(self):
        settings = {"weights": self.weights, "edges": "none", "out": self.folder / "x.txt", "samples": 100,
                    "warmup": 0, "cycles": 1, "amplitude_db": -60, "mode": 0}
        for missing in ("weights", "edges", "out", "samples", "amplitude_db", "mode"):
            with self.subTest(missing=missing):
                with self.assertRaisesRegex(ModelError, f"\\+{missing}="):
                    murdac_model.run(self.image, {name: value for name, value in settings.items() if name != missing})


class BenchFigureTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="murdac_bench_test_"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def write_record(self, name, main, total, average=None):
        average = total if average is None else average
        lines = [f"{index} {a:.6f} {b:.6f} {c:.6f}" for index, (a, b, c) in enumerate(zip(main, total, average))]
        (self.folder / f"{name}.txt").write_text("\n".join(lines) + "\n")

    @staticmethod
    def tone(level, cycles=CYCLES):
        return 512.0 * 10 ** (level / 20) * np.sin(2 * math.pi * cycles * np.arange(SAMPLES) / SAMPLES)

    @staticmethod
    def out_of_band(level):
        # a tone at 500 kHz stands for the OBN
        return BenchFigureTest.tone(level, cycles=round(500e3 * SAMPLES / CLOCK_HZ))

    def statistics(self):
        # The shaper's figures depend on the level only
        return {name: {"peak_integral_lsb": 1.1, "clipped_samples": 3.0 if "60" in name else 4.0, "range_aware": 1.0,
                       "mode": float(record[4])}
                for name, record in model_bench.RECORDS.items()}

    def write_mode(self, mode, main_obn, obn, harmonic, settled_harmonic, am_tones):
        """-60 and -6 dBFS records of one mode: OBN, main path OBN, a third harmonic and AM-band tones."""
        am = sum((self.tone(level, cycles=round(hz * SAMPLES / CLOCK_HZ)) for hz, level in am_tones),
                 np.zeros(SAMPLES))
        self.write_record(f"tone60_{mode}", self.tone(-60) + self.out_of_band(main_obn),
                          self.tone(-60) + self.out_of_band(obn) + am)
        self.write_record(f"tone6_{mode}", self.tone(-6), self.tone(-6) + self.tone(settled_harmonic, cycles=3 * CYCLES),
                          self.tone(-6) + self.tone(harmonic, cycles=3 * CYCLES))

    def test_known_figures(self):
        # The worst OBN and the least reduction lie in different modes, and swap modes in the second case
        log("bench figures from made-up records")
        self.write_record("ideal60", self.tone(-60), self.tone(-60) + self.out_of_band(-66))
        cases = {"rotate": (-60.5, "dwa", 28.5), "dwa": (-60.5, "rotate", 28.5)}
        for worst, (obn, least, reduction) in cases.items():
            with self.subTest(worst=worst):
                other = least
                self.write_mode("fixed", -30.0, -62.0, -76.0, -86.0, [(1.2e6, -100.0)])
                self.write_mode(worst, -29.0, -60.5, -96.0, -97.0, [(976.5625e3, -90.0), (1.3671875e6, -93.0)])
                self.write_mode(other, -33.0, -61.5, -86.0, -79.0, [(700e3, -95.0)])
                figures = model_bench.spectrum_figures(self.folder, self.statistics(), SAMPLES)
                modes = {name: value for value, name in murdac_model.MODES.items()}
                self.assertAlmostEqual(figures["obn_dbfs"], obn, delta=0.05)
                self.assertEqual(figures["obn_worst_mode"], modes[worst])
                self.assertAlmostEqual(figures["reduction_db"], reduction, delta=0.1)
                self.assertEqual(figures["reduction_worst_mode"], modes[least])
                self.assertAlmostEqual(figures[f"thdn_{worst}_db"], -90.0, delta=0.05)
                self.assertAlmostEqual(figures[f"thdn_{other}_db"], -80.0, delta=0.05)
                self.assertAlmostEqual(figures["thdn_db"], figures["thdn_rotate_db"], delta=1e-9)
                self.assertAlmostEqual(figures["thdn_settled_db"], figures["thdn_settled_rotate_db"], delta=1e-9)
                self.assertAlmostEqual(figures[f"thdn_settled_{other}_db"], -73.0, delta=0.05)
                self.assertAlmostEqual(figures["obn_main_dbfs"], -30.0, delta=0.05)
                self.assertAlmostEqual(figures["obn_fixed_dbfs"], -62.0, delta=0.05)
                self.assertAlmostEqual(figures["thdn_fixed_db"], -70.0, delta=0.05)
                self.assertAlmostEqual(figures["obn_ideal_dbfs"], -66.0, delta=0.05)

                # Read both AM tones of the worst mode into its band, and the larger as its spur
                self.assertAlmostEqual(figures[f"am_band_{worst}_dbfs"], 10 * math.log10(1e-9 + 10 ** -9.3), delta=0.05)
                self.assertAlmostEqual(figures[f"am_spur_{worst}_dbfs"], -90.0, delta=0.05)
                self.assertAlmostEqual(figures[f"am_spur_{worst}_khz"], 976.5625, delta=0.1)
                self.assertAlmostEqual(figures["am_spur_fixed_dbfs"], -100.0, delta=0.05)
                self.assertAlmostEqual(figures[f"am_spur_{other}_khz"], 700.0, delta=0.1)
                self.assertEqual(figures["clipped_samples_m60"], 3)
                self.assertEqual(figures["clipped_samples_m6"], 4)

    def test_shaper_that_sees_the_mode_fails(self):
        for mode in murdac_model.MODES.values():
            self.write_mode(mode, -30.0, -62.0, -76.0, -86.0, [(1.2e6, -100.0)])
        self.write_record("ideal60", self.tone(-60), self.tone(-60) + self.out_of_band(-66))
        statistics = self.statistics()
        statistics["tone6_dwa"]["clipped_samples"] = 5.0
        with self.assertRaisesRegex(ModelError, "clipped_samples is 5 in tone6_dwa but 4 in tone6_fixed"):
            model_bench.spectrum_figures(self.folder, statistics, SAMPLES)

    def test_short_record_fails(self):
        for mode in murdac_model.MODES.values():
            self.write_mode(mode, -30.0, -62.0, -76.0, -86.0, [(1.2e6, -100.0)])
        self.write_record("ideal60", self.tone(-60), self.tone(-60))
        self.write_record("tone60_rotate", self.tone(-60)[:2000], self.tone(-60)[:2000])
        with self.assertRaisesRegex(spectrum.SpectrumError, "2000 lines"):
            model_bench.spectrum_figures(self.folder, self.statistics(), SAMPLES)

    def test_missing_record_fails(self):
        for mode in murdac_model.MODES.values():
            self.write_mode(mode, -30.0, -62.0, -76.0, -86.0, [(1.2e6, -100.0)])
        self.write_record("ideal60", self.tone(-60), self.tone(-60))
        (self.folder / "tone6_dwa.txt").unlink()
        with self.assertRaisesRegex(spectrum.SpectrumError, "tone6_dwa.txt"):
            model_bench.spectrum_figures(self.folder, self.statistics(), SAMPLES)


class ShaperDefaultTest(unittest.TestCase):

    def test_one_default(self):
        text = (ROOT / "model" / "murdac_shaper.sv").read_text()
        self.assertEqual(len(re.findall(r"parameter bit RANGE_AWARE = 1'b[01]", text)), 1)
        self.assertNotIn("RANGE_AWARE =", (ROOT / "model" / "murdac_model.sv").read_text())


if __name__ == "__main__":
    unittest.main()
