"""Tests of the THD+N sweep and its table"""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "scripts"))

import murdac_model  # noqa: E402
import thdn_sweep  # noqa: E402
import thdn_sweep_png  # noqa: E402
from murdac_model import ModelError  # noqa: E402

# Unequal in every mode and level, so that a swapped column or row shows
TABLE = {"fixed": {-60.0: -47.5, -6.0: -70.25, 0.0: -31.0},
         "rotate": {-60.0: -47.75, -6.0: -78.5, 0.0: -32.0},
         "dwa": {-60.0: -48.0, -6.0: -75.125, 0.0: -33.0}}


def log(message):
    print(f"test_thdn_sweep: {message}", flush=True)


class TableTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="murdac_sweep_test_"))
        self.path = self.folder / "thdn_sweep.txt"

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def test_round_trip(self):
        thdn_sweep.write_table(self.path, TABLE, ["tt, seed 1"])
        text = self.path.read_text()
        self.assertTrue(text.startswith("# Murdac THD+N against level\n# tt, seed 1\n"))
        self.assertIn("\n-6 -70.250 -78.500 -75.125\n", text)
        self.assertEqual(thdn_sweep.read_table(self.path), TABLE)

    def test_figure_names(self):
        self.assertEqual(thdn_sweep.figure_name("rotate", -60.0), "thdn_rotate_m60_db")
        self.assertEqual(thdn_sweep.figure_name("dwa", -1.0), "thdn_dwa_m1_db")
        self.assertEqual(thdn_sweep.figure_name("fixed", 0.0), "thdn_fixed_0_db")

    def test_bad_tables_fail(self):
        thdn_sweep.write_table(self.path, TABLE)
        good = self.path.read_text().splitlines()
        header = good.index(thdn_sweep.TABLE_HEADER)
        rows = good[header + 1:]
        cases = {
            "missing": (None, "cannot read the sweep"),
            "header": (good[:header] + ["level_dbfs thdn_fixed_db thdn_dwa_db thdn_rotate_db"] + rows,
                       "does not begin with"),
            "fields": (good[:header + 1] + ["-60 -47.5 -47.75"] + rows[1:], "row 2 has 3 fields, 4 expected"),
            "letters": (good[:header + 1] + ["-60 -47.5 x -48"] + rows[1:], "row 2 holds a value that is not a number"),
            "nan": (good[:header + 1] + ["-60 -47.5 nan -48"] + rows[1:], "row 2 holds NaN or infinity"),
            "order": (good[:header + 1] + [rows[1], rows[0], rows[2]], "row 3 is at -60 dBFS, not above"),
            "repeat": (good[:header + 1] + [rows[0], rows[0], rows[2]], "row 3 is at -60 dBFS, not above"),
            "above": (good + ["3 -20 -20 -20"], "row 5 is at 3 dBFS, above full scale"),
            "one": (good[:header + 2], "fewer than two levels"),
        }
        for name, (lines, message) in cases.items():
            with self.subTest(case=name):
                if lines is None:
                    self.path.unlink(missing_ok=True)
                else:
                    self.path.write_text("\n".join(lines) + "\n")
                with self.assertRaises(ModelError) as caught:
                    thdn_sweep.read_table(self.path)
                log(f"{name}: {caught.exception}")
                self.assertIn(message, str(caught.exception))

    def test_sample_folders(self):
        for sample in ("tt_sample_2", "tt_sample_1"):
            (self.folder / sample).mkdir()
            thdn_sweep.write_table(self.folder / sample / thdn_sweep.TABLE, TABLE)
        tables = thdn_sweep_png.sample_tables(self.folder)
        self.assertEqual(list(tables), ["tt_sample_1", "tt_sample_2"])
        self.assertEqual(tables["tt_sample_2"], TABLE)

        # A sample without its table fails, as does a run with no sample
        (self.folder / "tt_sample_3").mkdir()
        with self.assertRaisesRegex(ModelError, "cannot read the sweep"):
            thdn_sweep_png.sample_tables(self.folder)
        with self.assertRaisesRegex(ModelError, "holds no sample folder"):
            thdn_sweep_png.sample_tables(self.folder / "tt_sample_1")


class SweepTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")
        cls.folder = Path(tempfile.mkdtemp(prefix="murdac_sweep_run_"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def sweep(self, weights):
        murdac_model.write_weights(self.folder / "weights.txt", weights)
        murdac_model.write_edges(self.folder / "edges.txt", {name: 0.0 for name in murdac_model.EDGE_NAMES})
        return thdn_sweep.sweep(self.folder, seed=1, levels=(-20.0, -6.0), samples=16384)

    def test_equal_units_read_alike_in_every_mode(self):
        log("sweep with ideal weights")
        table = self.sweep(murdac_model.ideal_weights())
        log(f"{table}")
        self.assertEqual(sorted(table), sorted(murdac_model.MODES.values()))
        for level in (-20.0, -6.0):
            self.assertEqual(table["fixed"][level], table["rotate"][level])
            self.assertEqual(table["fixed"][level], table["dwa"][level])
        self.assertEqual(list(self.folder.glob("sweep_*.txt")), [], "the records must be dropped")
        self.assertTrue((self.folder / "sweep_rotate_m6.log").exists())

    def test_a_strong_unit_distorts_the_fixed_mode_at_6_dbfs_below_full_scale(self):
        # 2 % on one unit is a fixed nonlinearity at -6 dBFS unless the units move
        weights = murdac_model.ideal_weights()
        weights["unit_source"][9] *= 1.02
        table = self.sweep(weights)
        log(f"unit 9 2 % strong: {table}")
        self.assertGreater(table["fixed"][-6.0], table["rotate"][-6.0] + 20.0)
        self.assertGreater(table["fixed"][-6.0], table["dwa"][-6.0] + 20.0)


if __name__ == "__main__":
    unittest.main()
