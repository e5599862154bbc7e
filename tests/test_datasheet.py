"""Tests of the datasheet writer"""

import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402


def fixture_runs(runs=CASES / "runs"):
    return [datasheet.Run(name, runs / name, limits and ROOT / limits, ROOT / config)
            for name, (config, limits) in datasheet.CONFIGS.items()]


def run_main(runs, doc, output):
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        code = datasheet.main(["--runs", str(runs), "--doc", str(doc), "--output", str(output)])
    return code, errors.getvalue()


def table_row(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| `{name}`")]
    if len(lines) != 1:
        raise AssertionError(f"{len(lines)} table rows for {name}")
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


class WorkFolder(unittest.TestCase):

    def setUp(self):
        (ROOT / "build").mkdir(exist_ok=True)
        self.folder = tempfile.TemporaryDirectory(dir=ROOT / "build")
        self.work = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def copy_runs(self):
        runs = self.work / "runs"
        shutil.copytree(CASES / "runs", runs)
        return runs


class PlaceTest(unittest.TestCase):

    def test_split_where(self):
        print("splitting the places that values.csv gives", file=sys.stderr)
        self.assertEqual(datasheet.split_where("ss_cold"), ("ss_cold", ""))
        self.assertEqual(datasheet.split_where("tt, mean of 10 samples"), ("tt", "mean of 10 samples"))
        self.assertEqual(datasheet.split_where("ff_hot sample 3"), ("ff_hot", "sample 3"))


class ReadTest(WorkFolder):

    def test_values_by_row_and_place(self):
        print("reading a values file", file=sys.stderr)
        values = datasheet.read_values(CASES / "runs/murdac/spec/values.csv")
        self.assertEqual([value for value, _, _ in values[("error_every_corner", "tt")]], [0.00891737, 0.012])
        self.assertEqual(values[("unit_mismatch", "tt, mean of 10 samples")], [(0.195902224682, "%", "schematic")])
        self.assertNotIn(("error_every_corner", "ff_hot"), values)

    def test_garbled_value_fails(self):
        print("reading a values file with a value that is not a number", file=sys.stderr)
        with self.assertRaisesRegex(datasheet.DatasheetError, "line 3"):
            datasheet.read_values(CASES / "garbled/values.csv")

    def test_short_line_fails(self):
        print("reading a values file with a line of four fields", file=sys.stderr)
        with self.assertRaisesRegex(datasheet.DatasheetError, "4 fields"):
            datasheet.read_values(CASES / "garbled/short_values.csv")

    def test_wrong_header_fails(self):
        print("reading a values file with another header", file=sys.stderr)
        path = self.work / "values.csv"
        path.write_text("row,corner,value,unit,netlist\npower,tt,0.61,mW,schematic\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)

    def test_missing_values_fail(self):
        print("reading a values file that is missing", file=sys.stderr)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(self.work / "values.csv")

    def test_table_rows_by_text(self):
        print("reading a table", file=sys.stderr)
        table = datasheet.read_table(CASES / "runs/murdac/spec/table.md")
        self.assertEqual(len(table), 6)
        row = table["Total power from every supply and the reference over the 100-code run, transistors"]
        self.assertEqual(row["Status"], "met on the schematic")
        self.assertEqual(row["Worst"], "0.61143")

    def test_garbled_table_fails(self):
        print("reading a table with a row one cell short", file=sys.stderr)
        with self.assertRaisesRegex(datasheet.DatasheetError, "line 3"):
            datasheet.read_table(CASES / "garbled/table.md")

    def test_printed_figures(self):
        print("reading the figures that the benches printed", file=sys.stderr)
        figures = datasheet.read_figures(CASES / "runs/murdac")
        self.assertEqual(figures[("dac", "tt")]["glitch_ns"], [0.260711])
        self.assertEqual(figures[("mismatch", "tt")]["unit_mean_ua"], [7.9900193432, 8.198])
        self.assertNotIn(("dac", "ff_hot"), figures)

    def test_garbled_printed_figure_fails(self):
        print("reading a log that prints a figure with its unit glued on", file=sys.stderr)
        runs = self.copy_runs()
        shutil.copy(CASES / "garbled/post.log", runs / "murdac/spec/dac/tt/post.log")
        with self.assertRaisesRegex(datasheet.DatasheetError, "glitch_ns"):
            datasheet.read_figures(runs / "murdac")

    def test_netlists(self):
        print("reading which cells were extracted", file=sys.stderr)
        extracted, schematic = datasheet.read_netlists(CASES / "runs/murdac")
        self.assertEqual(extracted, {"murdac_diff_array", "murdac_unit_array"})
        self.assertEqual(schematic, {"murdac_bias", "murdac_unit_switch"})

    def test_benches_without_corners(self):
        print("reading which benches have no corners", file=sys.stderr)
        self.assertEqual(datasheet.read_benches_without_corners(ROOT / "signoff/murdac_unit_array.toml"), {"gradient"})
        self.assertEqual(datasheet.read_benches_without_corners(ROOT / "signoff/murdac.toml"), {"logic", "flow"})

    def test_run_without_limits_file(self):
        print("reading the main array's run, which has no locked limits", file=sys.stderr)
        run = {run.name: run for run in fixture_runs()}["murdac_unit_array"]
        self.assertEqual(run.locked, set())
        self.assertEqual([row["name"] for row in run.rows],
                         ["unit_spread_pct", "main_over_msb", "centroid_offset", "gradient_linear", "gradient_quadratic"])


class WorstTest(unittest.TestCase):

    def test_maximum_row_takes_the_highest(self):
        print("picking the worst under a maximum, both orders", file=sys.stderr)
        self.assertEqual(datasheet.worst([1.2, 1.6], maximum=1.9), 1.6)
        self.assertEqual(datasheet.worst([1.6, 1.2], maximum=1.9), 1.6)

    def test_minimum_row_takes_the_lowest(self):
        print("picking the worst over a minimum, both orders", file=sys.stderr)
        self.assertEqual(datasheet.worst([24.5, 21.5], minimum=20), 21.5)
        self.assertEqual(datasheet.worst([21.5, 24.5], minimum=20), 21.5)

    def test_band_row_takes_the_least_margin(self):
        print("picking the worst in a band, both orders and both sides", file=sys.stderr)
        self.assertEqual(datasheet.worst([0.84, 0.93], 0.99, 1.01), 0.84)
        self.assertEqual(datasheet.worst([0.93, 0.84], 0.99, 1.01), 0.84)
        self.assertEqual(datasheet.worst([1.005, 0.997], 0.99, 1.01), 1.005)
        self.assertEqual(datasheet.worst([0.997, 1.005], 0.99, 1.01), 1.005)

    def test_no_value_fails(self):
        print("picking the worst of nothing", file=sys.stderr)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.worst([], maximum=1)

    def test_largest_magnitude(self):
        print("picking the largest magnitude, both orders and both signs", file=sys.stderr)
        self.assertEqual(datasheet.largest([0.0377, 3.384]), 3.384)
        self.assertEqual(datasheet.largest([3.384, 0.0377]), 3.384)
        self.assertEqual(datasheet.largest([0.3, -0.5]), -0.5)
        self.assertEqual(datasheet.largest([-0.5, 0.3]), -0.5)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.largest([])

    def test_format(self):
        print("formatting figures", file=sys.stderr)
        self.assertEqual(datasheet.fmt(None), "not yet run")
        self.assertEqual(datasheet.fmt(0), "0")
        self.assertEqual(datasheet.fmt(0.99999999999), "1.000")
        self.assertEqual(datasheet.fmt(0.012), "0.01200")
        self.assertEqual(datasheet.fmt(517.456), "517.5")
        self.assertEqual(datasheet.fmt(-61.04), "-61.04")


class RenderTest(WorkFolder):

    def render(self, runs=None, doc=None):
        template = (ROOT / "doc/datasheet.md.in").read_text()
        return datasheet.render(template, fixture_runs() if runs is None else runs, doc or self.work)

    def test_missing_corner_is_not_yet_run(self):
        print("writing a row with one corner missing", file=sys.stderr)
        cells = table_row(self.render(), "error_every_corner")
        self.assertEqual(cells[2:5], ["0.01200", "0.009946", "not yet run"])
        self.assertEqual(cells[5], "schematic blocks, both arrays extracted")

    def test_missing_figure_is_not_yet_run(self):
        print("writing a row whose figure is missing", file=sys.stderr)
        cells = table_row(self.render(), "obn")
        self.assertEqual(cells[2:5], ["not yet run"] * 3)
        self.assertNotIn("0", cells[2:5])
        self.assertEqual(cells[6], "not measured")

    def test_sampled_rows(self):
        print("writing sampled rows", file=sys.stderr)
        text = self.render()
        cells = table_row(text, "unit_mismatch")
        self.assertEqual(cells[2:5], ["0.1959", "", ""])
        self.assertIn("mean of 10 samples", cells[0])
        cells = table_row(text, "obn_reduction")
        self.assertEqual(cells[2:5], ["21.50", "not yet run", "not yet run"])
        self.assertIn("worst of 3 samples", cells[0])

    def test_band_row_of_the_array(self):
        print("writing the array's row", file=sys.stderr)
        cells = table_row(self.render(), "msb_ratio")
        self.assertEqual(cells[2:5], ["0.9950", "1.002", "1.000"])
        self.assertEqual(cells[5], "extracted DIFF-DAC array alone")

    def test_rows_of_the_main_array(self):
        print("writing the main array's rows, every one the project's own", file=sys.stderr)
        text = self.render()
        cells = table_row(text, "unit_spread_pct")
        self.assertEqual(cells[2:5], ["0.0000000005831", "0.000000001468", "not yet run"])
        self.assertIn("a row of the project's own", cells[0])
        self.assertEqual(cells[5], "both arrays extracted, alone on the schematic bias")
        self.assertEqual(cells[6], "met")
        cells = table_row(text, "main_over_msb")
        self.assertEqual(cells[2:5], ["0.9998", "0.9999", "0.9998"])

    def test_rows_without_corners(self):
        print("writing the gradient rows, whose bench has no corners", file=sys.stderr)
        cells = table_row(self.render(), "gradient_quadratic")
        self.assertEqual(cells[2:5], ["0.003520", "no corner", "no corner"])
        self.assertIn("a bench without corners", cells[0])
        self.assertEqual(cells[5], "placement read from both arrays' GDS")
        cells = table_row(self.render(), "logic_balance")
        self.assertEqual(cells[2:5], ["not yet run", "no corner", "no corner"])

    def test_sources_name_a_schematic_array(self):
        print("naming the main array as schematic when its run simulated it so", file=sys.stderr)
        runs = self.copy_runs()
        netlists = runs / "murdac/netlists"
        (netlists / "murdac_unit_array.spice").rename(netlists / "murdac_unit_array.schematic.spice")
        main = fixture_runs(runs)[0]
        self.assertEqual(main.source("dac"), "schematic blocks, main array schematic, DIFF-DAC array extracted")
        self.assertEqual(main.source("headroom"), "schematic bias and switch cells, schematic main array")
        (netlists / "murdac_diff_array.spice").unlink()
        self.assertEqual(fixture_runs(runs)[0].source("mismatch"),
                         "schematic bias and switch cells, both arrays schematic")
        self.assertEqual(main.source("units_of_another_kind"), "see the run folder")

    def test_power_sum(self):
        print("adding the analog and the logic power", file=sys.stderr)
        text = self.render()
        self.assertIn("| Analog (`dac.power_mw`) | 0.6114 |", text)
        self.assertIn("| Logic (`flow.logic_power_uw`) | 0.04200 |", text)
        self.assertIn("| Total | 0.6534 |", text)

    def test_power_without_logic(self):
        print("adding the power without a flow run", file=sys.stderr)
        runs = self.copy_runs()
        shutil.rmtree(runs / "murdac/spec/flow")
        text = self.render(fixture_runs(runs))
        self.assertIn("| Logic (`flow.logic_power_uw`) | not yet run |", text)
        self.assertIn("| Total | not yet run |", text)

    def test_further_figures(self):
        print("writing the figures that no row holds", file=sys.stderr)
        text = self.render()
        self.assertIn("(`glitch_ns`) | ns | 0.2607 | 0.2386 | not yet run | dac |", text)
        self.assertIn("(`unit_mean_ua`) | uA | 7.990 to 8.198 |  |  | mismatch |", text)
        self.assertIn("(`obn_main_dbfs`) | dBFS | not yet run | not yet run | not yet run | model |", text)

    def test_figures_without_corners(self):
        print("writing the DIFF-DAC bits' gradient figures, largest over the bits and folders", file=sys.stderr)
        text = self.render()
        self.assertIn("(`diff_centroid_offset_um`) | um | 3.384 | no corner | no corner | gradient |", text)
        self.assertIn("(`diff_gradient_linear_lsb`) | DIFF-DAC LSB | 0.00003366 | no corner | no corner | gradient |",
                      text)
        self.assertIn("(`diff_gradient_quadratic_lsb`) | DIFF-DAC LSB | 0.03715 | no corner | no corner | gradient |",
                      text)

    def test_figures_without_a_gradient_run(self):
        print("writing the gradient figures without a gradient run", file=sys.stderr)
        runs = self.copy_runs()
        shutil.rmtree(runs / "murdac_unit_array/spec/gradient")
        text = self.render(fixture_runs(runs))
        self.assertIn("(`diff_centroid_offset_um`) | um | not yet run | no corner | no corner | gradient |", text)

    def test_garbled_gradient_figure_fails(self):
        print("reading a gradient log that prints a figure with its unit glued on", file=sys.stderr)
        runs = self.copy_runs()
        log = runs / "murdac_unit_array/spec/gradient/tt/command.log"
        log.write_text(log.read_text().replace("diff_centroid_offset_um = 3.38378", "diff_centroid_offset_um = 3.38um"))
        with self.assertRaisesRegex(datasheet.DatasheetError, "diff_centroid_offset_um"):
            datasheet.read_figures(runs / "murdac_unit_array")

    def test_audio_figures(self):
        print("writing the A-weighted noise, the dynamic range, INL and DNL", file=sys.stderr)
        text = self.render()
        self.assertIn("(`noise_a_na`) | nA | 1.118 | not yet run | 1.237 | noise |", text)
        self.assertIn("(`dr_a_db`) | dB(A) | 110.2 | not yet run | 109.3 | noise |", text)
        self.assertIn("(`inl_lsb`) | main LSB | 0.004500 to 0.01589 |  |  | mismatch |", text)
        self.assertIn("(`dnl_lsb`) | main LSB | 0.003240 to 0.006300 |  |  | mismatch |", text)

    def test_garbled_audio_figure_fails(self):
        print("reading a noise log that prints the dynamic range with its unit glued on", file=sys.stderr)
        runs = self.copy_runs()
        log = runs / "murdac/spec/noise/tt/run.log"
        log.write_text(log.read_text().replace("dr_a_db = 1.101978e+02", "dr_a_db = 110.2dB"))
        with self.assertRaisesRegex(datasheet.DatasheetError, "dr_a_db"):
            datasheet.read_figures(runs / "murdac")

    def test_plots(self):
        print("linking the plots that exist", file=sys.stderr)
        (self.work / "murdac_diff_array.png").write_bytes(b"")
        (self.work / "murdac_unit_array.png").write_bytes(b"")
        text = self.render()
        self.assertIn("![DIFF-DAC array, murdac_diff_array, from the built GDS (make layout-png)](murdac_diff_array.png)", text)
        self.assertIn("![Main current-source array, murdac_unit_array, from the built GDS (make layout-png)]"
                      "(murdac_unit_array.png)", text)
        self.assertIn("not yet run (no obn_spectrum.png in doc/)", text)
        self.assertIn("not yet run (no agree_record.png in doc/)", text)

    def test_layout_table(self):
        print("writing each array's area, wiring, DRC and LVS with its run", file=sys.stderr)
        text = self.render()
        self.assertIn("| Main current sources | `murdac_unit_array` | 136,297 | 34.92 | pass, no violation | "
                      "pass, 128 devices and 68 ports match | tests/cases/datasheet/runs/murdac_unit_array |", text)
        self.assertIn("| DIFF-DAC element pair | `murdac_diff_array` | 15,395 | 2.564 | pass, no violation | "
                      "pass, 40 devices and 33 ports match | tests/cases/datasheet/runs/murdac_diff_array |", text)

    def test_layout_table_failed_and_missing_checks(self):
        print("writing a failed LVS item, and a run without layout checks", file=sys.stderr)
        runs = self.copy_runs()
        path = runs / "murdac_unit_array/report.json"
        report = json.loads(path.read_text())
        report["checks"]["lvs"]["items"][3].update(status="fail", text="n0 and n1 swapped")
        del report["figures"]["murdac_unit_array.wiring_fF"]
        path.write_text(json.dumps(report))
        path = runs / "murdac_diff_array/report.json"
        path.write_text(json.dumps({"verdict": "PASS", "figures": {}}))
        text = self.render(fixture_runs(runs))
        line = next(line for line in text.splitlines() if line.startswith("| Main current sources"))
        self.assertIn("| 136,297 | not reported | pass, no violation | fail, murdac_unit_array/port_order: "
                      "n0 and n1 swapped |", line)
        line = next(line for line in text.splitlines() if line.startswith("| DIFF-DAC element pair"))
        self.assertIn("| not yet run | not reported | not yet run | not yet run |", line)

    def test_analog_area_of_both_arrays(self):
        print("adding both arrays' area for the comparison", file=sys.stderr)
        self.assertIn("| Analog area (mm2) | 0.08 (DIFF-DAC 12 %, about 0.0096) | 0.1517 (the main and DIFF-DAC "
                      "arrays only, because the switch cells, latches, drivers and bias are not drawn) |", self.render())
        runs = self.copy_runs()
        path = runs / "murdac_unit_array/report.json"
        report = json.loads(path.read_text())
        del report["figures"]["murdac_unit_array.area_um2"]
        path.write_text(json.dumps(report))
        self.assertIn("| Analog area (mm2) | 0.08 (DIFF-DAC 12 %, about 0.0096) | not yet run |",
                      self.render(fixture_runs(runs)))

    def test_missing_run_in_render_fails(self):
        print("filling the template with two runs of three", file=sys.stderr)
        with self.assertRaisesRegex(datasheet.DatasheetError, "murdac_unit_array"):
            self.render(fixture_runs()[:2])

    def test_every_placeholder_filled(self):
        print("filling every placeholder of the template", file=sys.stderr)
        text = self.render()
        self.assertIsNone(datasheet.PLACEHOLDER.search(text))
        self.assertIn("generated by `scripts/datasheet.py`", text)

    def test_unknown_placeholder_fails(self):
        print("filling a template with an unknown placeholder", file=sys.stderr)
        with self.assertRaisesRegex(datasheet.DatasheetError, "UNKNOWN"):
            datasheet.render("# Murdac\n@ROWS@\n@UNKNOWN@\n", fixture_runs(), self.work)


class MainTest(WorkFolder):

    def test_writes_the_datasheet(self):
        print("writing a datasheet from the fixture runs", file=sys.stderr)
        output = self.work / "datasheet.md"
        code = datasheet.main(["--runs", str(CASES / "runs"), "--doc", str(self.work), "--output", str(output)])
        self.assertEqual(code, 0)
        self.assertIn("| Total | 0.6534 |", output.read_text())

    def test_garbled_run_fails(self):
        print("writing a datasheet from a run with a garbled values file", file=sys.stderr)
        runs = self.copy_runs()
        shutil.copy(CASES / "garbled/values.csv", runs / "murdac/spec/values.csv")
        output = self.work / "datasheet.md"
        code = datasheet.main(["--runs", str(runs), "--doc", str(self.work), "--output", str(output)])
        self.assertNotEqual(code, 0)
        self.assertFalse(output.exists())

    def test_unknown_row_fails(self):
        print("reading a run with a row that no configuration names", file=sys.stderr)
        runs = self.copy_runs()
        with open(runs / "murdac/spec/values.csv", "a") as handle:
            handle.write("obn_lsb,tt,0.5,LSB,schematic\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "obn_lsb"):
            fixture_runs(runs)

    def test_missing_run_fails(self):
        print("writing a datasheet with no runs", file=sys.stderr)
        output = self.work / "datasheet.md"
        code = datasheet.main(["--runs", str(self.work / "none"), "--doc", str(self.work), "--output", str(output)])
        self.assertNotEqual(code, 0)
        self.assertFalse(output.exists())

    def test_missing_main_array_run_fails(self):
        print("writing a datasheet without the main array's run", file=sys.stderr)
        runs = self.copy_runs()
        shutil.rmtree(runs / "murdac_unit_array")
        output = self.work / "datasheet.md"
        code, errors = run_main(runs, self.work, output)
        self.assertNotEqual(code, 0)
        self.assertFalse(output.exists())
        self.assertIn("there is no run of murdac_unit_array in", errors)
        self.assertIn("signoff/murdac_unit_array.toml", errors)


class RunNameTest(unittest.TestCase):

    def setUp(self):
        self.here = Path.cwd()
        self.outside = tempfile.TemporaryDirectory()
        self.work = Path(self.outside.name)
        shutil.copytree(CASES / "runs", self.work / "runs")

    def tearDown(self):
        os.chdir(self.here)
        self.outside.cleanup()

    def generated(self, runs):
        output = self.work / "datasheet.md"
        code, errors = run_main(runs, self.work, output)
        self.assertEqual(code, 0, errors)
        return output.read_text().splitlines()[2]

    def test_absolute_path_inside_the_project(self):
        print("naming runs given by an absolute path inside the project", file=sys.stderr)
        os.chdir("/")
        line = self.generated(CASES / "runs")
        self.assertIn("(PASS, tests/cases/datasheet/runs/murdac_unit_array)", line)
        self.assertIn("(OPEN, tests/cases/datasheet/runs/murdac)", line)
        self.assertIn("`signoff run signoff/murdac_unit_array.toml`", line)
        self.assertNotIn(str(ROOT), line)

    def test_relative_path_inside_the_project(self):
        print("naming runs given by a path relative to a folder of the project", file=sys.stderr)
        os.chdir(ROOT / "tests")
        line = self.generated(Path("cases/datasheet/runs"))
        self.assertIn("(PASS, tests/cases/datasheet/runs/murdac_diff_array)", line)

    def test_outside_under_the_current_folder(self):
        print("naming runs outside the project, under the current folder", file=sys.stderr)
        os.chdir(self.work)
        line = self.generated(self.work / "runs")
        self.assertIn("(PASS, runs/murdac_unit_array)", line)
        self.assertNotIn(str(self.work), line)
        line = self.generated(Path("runs"))
        self.assertIn("(PASS, runs/murdac_unit_array)", line)

    def test_outside_given_relative(self):
        print("naming runs outside the project given by a relative path", file=sys.stderr)
        os.chdir(self.work / "runs")
        line = self.generated(Path("../runs"))
        self.assertIn("(PASS, ../runs/murdac_unit_array)", line)

    def test_outside_elsewhere(self):
        print("naming runs outside the project and the current folder", file=sys.stderr)
        os.chdir(ROOT)
        line = self.generated(self.work / "runs")
        self.assertIn("(PASS, a folder outside the project ending in runs/murdac_unit_array)", line)
        self.assertNotIn(str(self.work), line)


class CommittedTest(unittest.TestCase):

    def test_committed_datasheet_says_it_is_generated(self):
        print("reading the committed datasheet's first lines", file=sys.stderr)
        head = (ROOT / "doc/datasheet.md").read_text().splitlines()[:4]
        self.assertTrue(any("generated by `scripts/datasheet.py`" in line for line in head), head)


if __name__ == "__main__":
    unittest.main()
