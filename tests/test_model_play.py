"""Tests of the Murdac model's code player and weights file"""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_play  # noqa: E402
import murdac_model  # noqa: E402
from murdac_model import ModelError  # noqa: E402

PLAYER = ROOT / "tools" / "model_play.py"
RECORD = ROOT / "build" / "record.txt"
DIFF_RESET = 64
RESET_UNITS = 16
CLOCK_NS = 160.0

# Unequal terms for every quad type, so that a swapped type, sign or factor shows
KNOWN_EDGES = {"quad_loss_main_ns": 0.003, "quad_loss_msb_ns": 0.011, "quad_loss_lsb_ns": 0.017,
               "quad_charge_main_fc": 0.5, "quad_charge_msb_fc": -1.5, "quad_charge_lsb_fc": 2.5}
NO_EDGES = {name: 0.0 for name in murdac_model.EDGE_NAMES}


def log(message):
    print(f"test_model_play: {message}", flush=True)


def read_codes(path):
    table = np.loadtxt(path, dtype=int, ndmin=2)
    return table[:, 1], table[:, 2]


def ideal_output(main_codes, diff_codes):
    previous = np.concatenate(([DIFF_RESET], diff_codes[:-1]))
    return 32.0 * (main_codes - 16), 32.0 * (main_codes - 16) - 0.5 * (diff_codes - previous)


def element_codes(diff_codes):
    """Codes of elements A and B after each row, by the swapper rule."""
    previous = np.concatenate(([DIFF_RESET], diff_codes[:-1]))
    even = np.arange(diff_codes.size) % 2 == 0
    code_a = np.where(even, diff_codes, 127 - previous)
    code_b = np.where(even, 127 - previous, diff_codes)
    return code_a, code_b


def ones(values):
    return np.array([bin(int(value)).count("1") for value in values])


def selected_units(main_codes, mode):
    """Thermometer word of every row by the selection rule of each mode, the pointer at 0 from reset."""
    pointer, words = 0, []
    for code in main_codes:
        start = pointer if mode in (1, 2) else 0
        words.append(sum(1 << ((start + unit) % 32) for unit in range(code)))
        pointer = (pointer + {1: 1, 2: code % 32}.get(mode, 0)) % 32
    return words


def expected_edges(main_codes, diff_codes, total, edges, mode=0):
    """Edge charge (fC) of every row, counting the quads that switch from the reset state on."""
    code_a, code_b = element_codes(diff_codes)
    previous_a = np.concatenate(([DIFF_RESET], code_a[:-1]))
    previous_b = np.concatenate(([DIFF_RESET - 1], code_b[:-1]))
    previous_total = np.concatenate(([0.0], total[:-1]))
    words = [(1 << RESET_UNITS) - 1] + selected_units(main_codes, mode)
    switched = {
        "main": np.array([bin(now ^ before).count("1") for before, now in zip(words[:-1], words[1:])]),
        "msb": ((code_a ^ previous_a) >> 6) + ((code_b ^ previous_b) >> 6),
        "lsb": ones((code_a ^ previous_a) & 63) + ones((code_b ^ previous_b) & 63),
    }
    level = 0.5 * (total + previous_total)
    return sum(switched[quad] * (edges[f"quad_charge_{quad}_fc"] - edges[f"quad_loss_{quad}_ns"] * level)
               for quad in murdac_model.QUAD_TYPES), switched


class PlayerTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")
        if not RECORD.exists():
            raise RuntimeError(f"{RECORD} is missing; run make all first")
        cls.folder = Path(tempfile.mkdtemp(prefix="murdac_play_test_"))
        cls.ideal = cls.folder / "ideal_weights.txt"
        murdac_model.write_weights(cls.ideal, murdac_model.ideal_weights())
        cls.no_edges = cls.folder / "no_edges.txt"
        murdac_model.write_edges(cls.no_edges, NO_EDGES)
        cls.known_edges = cls.folder / "known_edges.txt"
        murdac_model.write_edges(cls.known_edges, KNOWN_EDGES)
        cls.main_codes, cls.diff_codes = read_codes(RECORD)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def play(self, weights, codes=RECORD, name="out.txt", edges=None, mode=None):
        out = self.folder / name
        command = [sys.executable, str(PLAYER), "--weights", str(weights), "--edges", str(edges or self.no_edges),
                   "--codes", str(codes), "--out", str(out)]
        if mode is not None:
            command += ["--mode", str(mode)]
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
        return done, out

    def play_table(self, weights, codes=RECORD, edges=None, average=False, mode=None):
        done, out = self.play(weights, codes, edges=edges, mode=mode)
        self.assertEqual(done.returncode, 0, done.stderr)
        table = np.loadtxt(out, ndmin=2)
        self.assertEqual(table.shape[1], 4)
        self.assertTrue(np.array_equal(table[:, 0], np.arange(table.shape[0])))
        if edges is None:
            self.assertTrue(np.array_equal(table[:, 2], table[:, 3]), "zero edge terms move the average")
        return (table[:, 1], table[:, 2], table[:, 3]) if average else (table[:, 1], table[:, 2])

    def weights_with(self, name, index, value):
        weights = murdac_model.ideal_weights()
        if isinstance(weights[name], list):
            weights[name][index] = value
        else:
            weights[name] = value
        path = self.folder / f"weights_{name}_{index}.txt"
        murdac_model.write_weights(path, weights)
        return path

    def test_ideal_weights_give_the_ideal_current(self):
        log(f"playing {RECORD} with ideal weights")
        main, total = self.play_table(self.ideal)
        ideal_main, ideal_total = ideal_output(self.main_codes, self.diff_codes)
        self.assertEqual(main.size, self.main_codes.size)
        self.assertTrue(np.array_equal(main, ideal_main), f"worst main miss {np.abs(main - ideal_main).max()} uA")
        self.assertTrue(np.array_equal(total, ideal_total), f"worst total miss {np.abs(total - ideal_total).max()} uA")

    def test_unit_zero_follows_the_lowest_thermometer_bit(self):
        log("unit 0 one uA strong")
        main, total = self.play_table(self.weights_with("unit_source", 0, 9.0))
        ideal_main, ideal_total = ideal_output(self.main_codes, self.diff_codes)
        expected = np.where(self.main_codes > 0, 1.0, -1.0)
        self.assertTrue(np.allclose(main - ideal_main, expected, atol=1e-6))
        self.assertTrue(np.allclose(total - ideal_total, expected, atol=1e-6))

    def test_unit_31_follows_the_highest_thermometer_bit(self):
        main, _ = self.play_table(self.weights_with("unit_sink", 31, 8.5))
        ideal_main, _ = ideal_output(self.main_codes, self.diff_codes)
        self.assertTrue(np.allclose(main - ideal_main, np.where(self.main_codes > 31, 0.5, -0.5), atol=1e-6))

    def test_elements_subtract_and_take_their_swapped_codes(self):
        code_a, code_b = element_codes(self.diff_codes)
        for element, codes in (("a", code_a), ("b", code_b)):
            with self.subTest(element=element):
                log(f"element {element} MSB one uA strong")
                main, total = self.play_table(self.weights_with(f"{element}_source", 6, 9.0))
                ideal_main, ideal_total = ideal_output(self.main_codes, self.diff_codes)
                msb = (codes >> 6) & 1
                self.assertTrue(np.array_equal(main, ideal_main))
                self.assertTrue(np.allclose(total - ideal_total, -(2.0 * msb - 1.0), atol=1e-6))

    def test_edge_terms_known_answer(self):
        log("edge terms of the record against a count of switching quads")
        main, total, average = self.play_table(self.ideal, edges=self.known_edges, average=True)
        ideal_main, ideal_total = ideal_output(self.main_codes, self.diff_codes)
        self.assertTrue(np.array_equal(total, ideal_total), "edge terms must leave the settled samples alone")
        expected, switched = expected_edges(self.main_codes, self.diff_codes, ideal_total, KNOWN_EDGES)
        model = (average - total) * CLOCK_NS
        log(f"quads switching per edge: main {switched['main'].mean():.2f}, MSB {switched['msb'].mean():.2f}, "
            f"LSB {switched['lsb'].mean():.2f}; worst edge {np.abs(expected).max():.1f} fC")
        self.assertGreater(switched["msb"].mean() + switched["lsb"].mean(), 8.0, "the swapper flips most bits")
        self.assertGreater(np.abs(expected).max(), 50.0)
        np.testing.assert_allclose(model, expected, atol=2e-4 * CLOCK_NS)

    def test_every_mode_gives_the_ideal_current(self):
        ideal_main, ideal_total = ideal_output(self.main_codes, self.diff_codes)
        for mode in (0, 1, 2):
            with self.subTest(mode=mode):
                main, total = self.play_table(self.ideal, mode=mode)
                self.assertTrue(np.array_equal(main, ideal_main))
                self.assertTrue(np.array_equal(total, ideal_total))

    def test_strong_unit_follows_the_pointer(self):
        # Units 5 and 20 one uA strong and weak, so that a pointer off by any step shows
        weights = murdac_model.ideal_weights()
        weights["unit_source"][5] = 9.0
        weights["unit_sink"][20] = 7.0
        path = self.folder / "weights_rotation.txt"
        murdac_model.write_weights(path, weights)
        ideal_main, _ = ideal_output(self.main_codes, self.diff_codes)
        for mode in (0, 1, 2):
            with self.subTest(mode=mode):
                log(f"units 5 and 20 in mode {mode}")
                main, _ = self.play_table(path, mode=mode)
                words = np.array(selected_units(self.main_codes, mode))
                expected = np.where(words >> 5 & 1, 1.0, -1.0) - np.where(words >> 20 & 1, 1.0, -1.0)
                np.testing.assert_allclose(main - ideal_main, expected, atol=1e-6)

    def test_edge_terms_follow_the_switching_units(self):
        # Rotation switches units where the code holds still, and dwa switches many more
        _, ideal_total = ideal_output(self.main_codes, self.diff_codes)
        counts = {}
        for mode in (1, 2):
            with self.subTest(mode=mode):
                _, total, average = self.play_table(self.ideal, edges=self.known_edges, average=True, mode=mode)
                expected, switched = expected_edges(self.main_codes, self.diff_codes, ideal_total, KNOWN_EDGES, mode)
                counts[mode] = switched["main"].mean()
                log(f"mode {mode}: {counts[mode]:.2f} main quads switching per edge")
                np.testing.assert_allclose((average - total) * CLOCK_NS, expected, atol=2e-4 * CLOCK_NS)
        self.assertGreater(counts[2], 4 * counts[1])

    def test_bad_mode_fails(self):
        for mode in (3, -1, "1", 1.0, True, None):
            with self.subTest(mode=mode):
                with self.assertRaisesRegex(ModelError, "is not one of 0 \\(fixed\\), 1 \\(rotate\\), 2 \\(dwa\\)"):
                    model_play.play(self.ideal, self.no_edges, RECORD, self.folder / "bad_mode.txt", self.folder, mode)
        for mode in ("3", "x"):
            with self.subTest(option=mode):
                done, out = self.play(self.ideal, name="out_bad_mode.txt", mode=mode)
                log(f"--mode {mode}: {done.stderr.strip().splitlines()[-1]}")
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("--mode: invalid", done.stderr)
                self.assertFalse(out.exists())

    def test_edge_terms_by_quad_type(self):
        # One term at a time, so that a term given to the wrong type of quad shows
        _, ideal_total = ideal_output(self.main_codes, self.diff_codes)
        for name in murdac_model.EDGE_NAMES:
            with self.subTest(term=name):
                edges = dict(NO_EDGES, **{name: KNOWN_EDGES[name]})
                path = self.folder / f"edges_{name}.txt"
                murdac_model.write_edges(path, edges)
                _, total, average = self.play_table(self.ideal, edges=path, average=True)
                expected, _ = expected_edges(self.main_codes, self.diff_codes, ideal_total, edges)
                self.assertGreater(np.abs(expected).max(), 0.4)
                np.testing.assert_allclose((average - total) * CLOCK_NS, expected, atol=2e-4 * CLOCK_NS)

    def test_bad_edge_terms_fail(self):
        good = self.known_edges.read_text().splitlines()
        cases = {
            "missing": (None, "cannot read edge terms"),
            "lacking": ([line for line in good if not line.startswith("quad_loss_msb_ns")], "lack quad_loss_msb_ns"),
            "letters": ([line.replace("quad_charge_lsb_fc 2.5", "quad_charge_lsb_fc 2.5x") for line in good],
                        "not a number"),
            "unknown": (good + ["quad_loss_dummy_ns 0.1"], "unknown term quad_loss_dummy_ns"),
            "repeated": (good + ["quad_loss_main_ns 0.003"], "repeats quad_loss_main_ns"),
            "unit": ([line.replace("quad_loss_main_ns 0.003", "quad_loss_main_ns 3.4") for line in good],
                     "so its unit is wrong"),
        }
        for name, (lines, message) in cases.items():
            with self.subTest(case=name):
                path = self.folder / f"edges_bad_{name}.txt"
                if lines is not None:
                    path.write_text("\n".join(lines) + "\n")
                done, out = self.play(self.ideal, name=f"out_edges_{name}.txt", edges=path)
                log(f"edge terms {name}: {done.stderr.strip()}")
                self.assertEqual(done.returncode, 1)
                self.assertIn(message, done.stderr)
                self.assertFalse(out.exists(), "a failed run leaves no output")

    def test_dummy_adds_to_the_total(self):
        main, total = self.play_table(self.weights_with("dummy", 0, 0.25))
        ideal_main, ideal_total = ideal_output(self.main_codes, self.diff_codes)
        self.assertTrue(np.array_equal(main, ideal_main))
        self.assertTrue(np.allclose(total - ideal_total, 0.25, atol=1e-6))

    def test_last_row_of_a_short_record(self):
        codes = self.folder / "three.txt"
        codes.write_text("0 32 127\n1 0 0\n2 16 64\n")
        main, total = self.play_table(self.ideal, codes)
        self.assertTrue(np.array_equal(main, [512.0, -512.0, 0.0]))
        self.assertTrue(np.array_equal(total, [512.0 - 31.5, -512.0 + 63.5, -32.0]))

    def test_short_record_edge_charges(self):
        # From reset: 16 main quads and 13 DIFF-DAC bits at the first edge, all 32 main quads at the second
        codes = self.folder / "three_edges.txt"
        codes.write_text("0 32 127\n1 0 0\n2 16 64\n")
        edges = dict(NO_EDGES, quad_loss_main_ns=0.01)
        path = self.folder / "main_edges.txt"
        murdac_model.write_edges(path, edges)
        _, total, average = self.play_table(self.ideal, codes, edges=path, average=True)
        levels = 0.5 * (np.array([0.0, total[0], total[1]]) + total)
        np.testing.assert_allclose((average - total) * CLOCK_NS, -0.01 * np.array([16, 32, 16]) * levels, atol=0.01)

    def test_bad_codes_fail(self):
        good = RECORD.read_text().splitlines()
        cases = {
            "missing": (None, "cannot read codes"),
            "empty": ([], "hold no line"),
            "letters": (good[:4] + ["4 1x 64"] + good[5:], "line 5 is not three unsigned integers"),
            "fields": (good[:4] + ["4 16"] + good[5:], "line 5 is not three unsigned integers"),
            "negative": (good[:4] + ["4 -1 64"] + good[5:], "line 5 is not three unsigned integers"),
            "range": (good[:4] + ["4 33 64"] + good[5:], "line 5 has a code out of range"),
            "sequence": (good[:4] + good[5:], "line 5 is sample 5, 4 expected"),
        }
        for name, (lines, message) in cases.items():
            with self.subTest(case=name):
                path = self.folder / f"codes_{name}.txt"
                if lines is not None:
                    path.write_text("".join(line + "\n" for line in lines))
                done, out = self.play(self.ideal, path, name=f"out_{name}.txt")
                log(f"codes {name}: {done.stderr.strip()}")
                self.assertEqual(done.returncode, 1)
                self.assertIn(message, done.stderr)
                self.assertFalse(out.exists(), "a failed run leaves no output")

    def test_bad_weights_fail(self):
        good = self.ideal.read_text().splitlines()
        cases = {
            "missing": (None, "cannot read weights"),
            "letters": [line.replace("a_sink 3 1", "a_sink 3 x1") for line in good],
            "lacking": [line for line in good if not line.startswith("unit_sink 17 ")],
            "unknown": good + ["c_source 0 1.0"],
            "index": good + ["unit_source 32 8.0"],
            "repeated": good + ["dummy 0 0.0"],
            "negative": [line.replace("b_source 2 0.5", "b_source 2 -0.5") for line in good],
        }
        messages = {"missing": "cannot read weights", "letters": "not a number", "lacking": "lack unit_sink 17",
                    "unknown": "unknown entry c_source 0", "index": "unknown entry unit_source 32",
                    "repeated": "repeats dummy 0", "negative": "not positive"}
        for name, lines in cases.items():
            with self.subTest(case=name):
                path = self.folder / f"weights_bad_{name}.txt"
                if isinstance(lines, list):
                    path.write_text("\n".join(lines) + "\n")
                done, _ = self.play(path, name=f"out_weights_{name}.txt")
                log(f"weights {name}: {done.stderr.strip()}")
                self.assertEqual(done.returncode, 1)
                self.assertIn(messages[name], done.stderr)


class WeightsFileTest(unittest.TestCase):

    def test_round_trip(self):
        weights = murdac_model.ideal_weights(noise_floor_pa=0.98, noise_corner_hz=4900.0)
        weights["unit_source"][3] = 8.123456789
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "weights.txt"
            murdac_model.write_weights(path, weights, ["a comment"])
            text = path.read_text()
            self.assertTrue(text.startswith("# Murdac block weights\n# a comment\n"))
            self.assertEqual(murdac_model.read_weights(path), weights)

    def test_edge_terms_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "edges.txt"
            murdac_model.write_edges(path, KNOWN_EDGES, ["a comment"])
            self.assertTrue(path.read_text().startswith("# Murdac edge terms\n# a comment\n"))
            self.assertEqual(murdac_model.read_edges(path), KNOWN_EDGES)

    def test_ideal_weights(self):
        weights = murdac_model.ideal_weights()
        self.assertEqual(sum(weights["unit_source"]) + sum(weights["unit_sink"]), 512.0)
        self.assertEqual(weights["a_source"][6], 8.0)
        self.assertEqual(sum(weights["b_sink"]), 127 * 0.125)

    def test_codes_reader(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "codes.txt"
            path.write_text("0 16 64\n1 17 66\n")
            self.assertEqual(murdac_model.read_codes(path), [(0, 16, 64), (1, 17, 66)])
            path.write_text("0 16 128\n")
            with self.assertRaisesRegex(ModelError, "out of range"):
                murdac_model.read_codes(path)


if __name__ == "__main__":
    unittest.main()
