"""Tests of the array gradient figures"""

import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gradient  # noqa: E402

TOOL = ROOT / "tools" / "gradient.py"
DIFF_GDS = ROOT / "build" / "layout" / "murdac_diff_array.gds"


def need_klayout(test):
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        test.fail(f"the klayout Python module is missing from {sys.executable}; run the tests with $PYTHON_EXE")


def need_diff_gds(test):
    need_klayout(test)
    if not DIFF_GDS.is_file():
        test.fail(f"{DIFF_GDS} is missing: run make gds first")


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *arguments], capture_output=True, text=True, timeout=120)


def figure_lines(text):
    found = {}
    for line in text.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            found.setdefault(name.strip(), []).append(float(value))
    return found


def device(polarity, source, gate, drain, x=0.0, y=0.0, unnamed=()):
    return gradient.Device(x, y, polarity, source, gate, drain, frozenset(unnamed))


class FiguresTest(unittest.TestCase):

    def test_offset_and_linear_of_a_shifted_row(self):
        active = [(-10.0, -10.0), (10.0, -10.0), (-10.0, 10.0), (10.0, 10.0), (0.0, 0.0)]
        found = gradient.figures(active, {"low": active[:2], "high": active[2:4], "middle": active[4:]})
        self.assertAlmostEqual(found["low"].dx, 0.0, places=12)
        self.assertAlmostEqual(found["low"].dy, -10.0, places=12)
        self.assertAlmostEqual(found["high"].dy, 10.0, places=12)
        self.assertAlmostEqual(found["low"].offset_um, 10.0, places=12)
        self.assertAlmostEqual(found["low"].linear_pct, 0.01, places=12)
        self.assertAlmostEqual(found["middle"].linear_pct, 0.0, places=12)
        self.assertEqual(found["low"].count, 2)

    def test_one_um_is_a_thousandth_of_a_percent(self):
        active = [(-1.0, 0.0), (1.0, 0.0)]
        found = gradient.figures(active, {"left": active[:1]})
        self.assertAlmostEqual(found["left"].linear_pct, 0.001, places=12)

    def test_linear_is_taken_from_the_mean_and_offset_from_the_box(self):
        active = [(0.0, 0.0), (0.0, 0.0), (0.0, 4.0), (30.0, 0.0)]
        found = gradient.figures(active, {"right": active[3:]})
        self.assertAlmostEqual(found["right"].offset_um, (15.0 ** 2 + 2.0 ** 2) ** 0.5, places=12)
        self.assertAlmostEqual(found["right"].dx, 15.0, places=12)
        self.assertAlmostEqual(found["right"].dy, -2.0, places=12)
        self.assertAlmostEqual(found["right"].linear_pct, (22.5 ** 2 + 1.0) ** 0.5 / 1000.0, places=12)

    def test_quadratic_is_one_percent_at_the_box_corner(self):
        active = [(-10.0, 0.0), (10.0, 0.0), (0.0, -10.0), (0.0, 10.0), (0.0, 0.0)]
        found = gradient.figures(active, {"middle": active[4:], "ends": active[:2]})
        self.assertAlmostEqual(found["middle"].quadratic_pct, -0.4, places=12)
        self.assertAlmostEqual(found["ends"].quadratic_pct, 0.1, places=12)

    def test_quadratic_corner_device(self):
        active = [(0.0, 0.0), (20.0, 0.0), (0.0, 20.0), (20.0, 20.0), (10.0, 10.0)]
        found = gradient.figures(active, {"corner": active[:1], "middle": active[4:]})
        self.assertAlmostEqual(found["corner"].quadratic_pct, 0.2, places=12)
        self.assertAlmostEqual(found["middle"].quadratic_pct, -0.8, places=12)

    def test_in_lsb(self):
        self.assertAlmostEqual(gradient.in_lsb(64, 0.05), 0.032, places=12)
        self.assertAlmostEqual(gradient.in_lsb(1, 0.377), 0.00377, places=12)

    def test_array_of_one_point_fails(self):
        with self.assertRaises(gradient.GradientError):
            gradient.figures([(1.0, 1.0), (1.0, 1.0)], {"both": [(1.0, 1.0)]})
        with self.assertRaises(gradient.GradientError):
            gradient.figures([], {})


class WorstTest(unittest.TestCase):

    def test_larger_magnitude_in_both_orders(self):
        values = [("p1", 0.01), ("p2", -0.03)]
        self.assertEqual(gradient.worst(values), ("p2", -0.03))
        self.assertEqual(gradient.worst(reversed(values)), ("p2", -0.03))
        values = [("n4", 0.02), ("n5", 0.005)]
        self.assertEqual(gradient.worst(values), ("n4", 0.02))
        self.assertEqual(gradient.worst(reversed(values)), ("n4", 0.02))

    def test_nothing_fails(self):
        with self.assertRaises(gradient.GradientError):
            gradient.worst([])

    def test_report_names_the_worst_group(self):
        groups = {key: [] for key in gradient.MAIN.counts}
        for polarity in gradient.POLARITIES:
            for unit in range(32):
                x = 10.0 * unit
                groups[(polarity, f"{polarity[0]}{unit}")] = [device(polarity, None, "vb", None, x, 0.0),
                                                             device(polarity, None, "vb", None, x, 100.0)]
        groups[("nfet", "n7")][0] = device("nfet", None, "vb", None, 70.0, 4.0)
        out = io.StringIO()
        worsts = gradient.report(groups, gradient.MAIN, out)
        self.assertEqual(worsts["centroid_offset_um"][1:], ("p0", "pfet"))
        self.assertAlmostEqual(worsts["centroid_offset_um"][0], 155.0, places=9)
        found = figure_lines(out.getvalue())
        self.assertEqual(len(found["gradient_linear_pct"]), 64)
        self.assertAlmostEqual(max(found["gradient_linear_pct"]), 0.155, places=6)


class SplitTest(unittest.TestCase):

    def test_groups_and_dummies(self):
        devices = [
            device("pfet", "vdda", "vbp", "pa6"),
            device("pfet", "pa6", "vbp", "vdda"),
            device("pfet", "vdda", "vdda", "vdda"),
            device("nfet", "$4", "$4", "$4", unnamed={"$4"}),
            device("nfet", "outp", "vbn", "sna", unnamed={"sna"}),
            device("nfet", "sna", "vbn", "na0", unnamed={"sna"}),
        ]
        groups, dummies = gradient.split(devices, gradient.DIFF_DAC)
        self.assertEqual(len(groups[("pfet", "pa6")]), 2)
        self.assertEqual(len(groups[("nfet", "na0")]), 1)
        self.assertEqual(len(groups[("nfet", "nb3")]), 0)
        self.assertEqual(len(dummies), 3)

    def test_unlabelled_drain_fails(self):
        devices = [device("pfet", "$7", "vbp", "$8", unnamed={"$7", "$8"})]
        with self.assertRaisesRegex(gradient.GradientError, "can't name"):
            gradient.split(devices, gradient.MAIN)

    def test_foreign_drain_fails(self):
        with self.assertRaisesRegex(gradient.GradientError, "drains into no group"):
            gradient.split([device("pfet", "$7", "vbp", "p32", unnamed={"$7"})], gradient.MAIN)
        with self.assertRaisesRegex(gradient.GradientError, "no pfet group"):
            gradient.split([device("pfet", "$7", "vbp", "n3", unnamed={"$7"})], gradient.MAIN)

    def test_counts(self):
        groups = {key: [None] * count for key, count in gradient.DIFF_DAC.counts.items()}
        gradient.check_counts(groups, gradient.DIFF_DAC)
        groups[("nfet", "nb4")].pop()
        with self.assertRaisesRegex(gradient.GradientError, "nb4 of the DIFF-DAC array has 15 devices"):
            gradient.check_counts(groups, gradient.DIFF_DAC)
        groups[("nfet", "nb4")] = []
        with self.assertRaisesRegex(gradient.GradientError, "no nfet group nb4"):
            gradient.check_counts(groups, gradient.DIFF_DAC)

    def test_netlist_counts(self):
        lines = [".subckt murdac_diff_array vdda vssa vbp vbn outp"]
        for (polarity, drain), count in gradient.DIFF_DAC.counts.items():
            supply, bias = ("vdda", "vbp") if polarity == "pfet" else ("vssa", "vbn")
            lines.append(f"X{drain} {drain} {bias} s{drain} {supply} sky130_fd_pr__{polarity}_01v8 w=1\n+ l=1 m={count}")
        lines += ["X9 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1.1",
                  "X10 outp vbn snal__2 vssa sky130_fd_pr__nfet_01v8 w=1 l=1.6", ".ends"]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "array.spice"
            path.write_text("\n".join(lines) + "\n")
            counts = gradient.read_netlist(str(path), "murdac_diff_array", gradient.DIFF_DAC)
            self.assertEqual(counts, gradient.DIFF_DAC.counts)
            with self.assertRaisesRegex(gradient.GradientError, "no subcircuit"):
                gradient.read_netlist(str(path), "murdac_unit_array", gradient.MAIN)


class ReaderTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def edited_copy(self, name, old, new):
        import klayout.db as db
        layout = db.Layout()
        layout.read(str(DIFF_GDS))
        top = layout.top_cell()
        for layer in layout.layer_indexes():
            for shape in top.shapes(layer).each():
                if shape.is_text() and shape.text_string == old:
                    if new is None:
                        top.shapes(layer).erase(shape)
                    else:
                        shape.text_string = new
        path = Path(self.folder.name) / name
        layout.write(str(path))
        return str(path)

    def test_diff_array_groups(self):
        need_diff_gds(self)
        print(f"\n  reading {DIFF_GDS}", file=sys.stderr)
        cell, devices = gradient.read_devices(str(DIFF_GDS))
        self.assertEqual(cell, "murdac_diff_array")
        self.assertEqual(len(devices), 2 * 18 * 18)
        groups, dummies = gradient.split(devices, gradient.DIFF_DAC)
        gradient.check_counts(groups, gradient.DIFF_DAC)
        self.assertEqual(len(dummies), 2 * (18 * 18 - 127 * 2))
        self.assertTrue(all(group.polarity == "pfet" for group in groups[("pfet", "pa6")]))
        self.assertTrue(all(group.gate == "vbn" for group in groups[("nfet", "nb5")]))

        # Every bit but bit 0 is centred. Bit 0 is one device next to the centre.
        for polarity in gradient.POLARITIES:
            active = [(one.x, one.y) for key, members in groups.items() if key[0] == polarity for one in members]
            chosen = {key[1]: [(one.x, one.y) for one in members] for key, members in groups.items() if key[0] == polarity}
            for drain, result in gradient.figures(active, chosen).items():
                limit = 3.5 if drain.endswith("0") else 1e-6
                self.assertLess(result.offset_um, limit, drain)
                self.assertLess(result.linear_pct, 0.0035 if drain.endswith("0") else 0.0001, drain)

    def test_diff_array_command(self):
        need_diff_gds(self)
        done = run_tool("--diff-gds", str(DIFF_GDS))
        self.assertEqual(done.returncode, 0, done.stderr)
        found = figure_lines(done.stdout)
        for name in gradient.DIFF_DAC.names:
            self.assertEqual(len(found[name]), 28, name)
        self.assertLess(max(found["diff_centroid_offset_um"]), 3.5)
        self.assertIn("# worst diff_centroid_offset_um", done.stdout)

    def test_named_dummy_net_leaves_a_group_empty(self):
        need_diff_gds(self)
        done = run_tool("--diff-gds", str(DIFF_GDS), "--dummy-net", "pa0")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("has no pfet group pa0", done.stderr)

    def test_unlabelled_drain_fails(self):
        need_diff_gds(self)
        path = self.edited_copy("unlabelled.gds", "pa3", None)
        done = run_tool("--diff-gds", path)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("can't name the drain net", done.stderr)

    def test_extra_group_fails(self):
        need_diff_gds(self)
        path = self.edited_copy("extra.gds", "nb2", "nc2")
        done = run_tool("--diff-gds", path)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("drains into no group", done.stderr)

    def test_wrong_array_fails(self):
        need_diff_gds(self)
        done = run_tool("--gds", str(DIFF_GDS))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no group of the main array", done.stderr)

    def test_missing_file_fails(self):
        done = run_tool("--gds", str(Path(self.folder.name) / "absent.gds"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("there is no GDS", done.stderr)

    def test_garbled_file_fails(self):
        need_klayout(self)
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02not a stream")
        done = run_tool("--diff-gds", str(path))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("can't read", done.stderr)

    def test_layout_without_devices_fails(self):
        need_klayout(self)
        import klayout.db as db
        layout = db.Layout()
        cell = layout.create_cell("wires")
        cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 300))
        cell.shapes(layout.layer(68, 5)).insert(db.Text("vdda", 100, 100))
        path = Path(self.folder.name) / "wires.gds"
        layout.write(str(path))
        done = run_tool("--gds", str(path))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("holds no MOS devices", done.stderr)

    def test_no_input_fails(self):
        done = run_tool()
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
