#!/usr/bin/env python3
"""Murdac datasheet writer"""

import argparse
import csv
import datetime
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
NOT_RUN = "not yet run"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
PLACEHOLDER = re.compile(r"@([A-Z_]+)@")

# configurations, each with its locked limits (None where every row is the project's own)
CONFIGS = {
    "murdac": ("signoff/murdac.toml", "signoff/murdac.limits.toml"),
    "murdac_diff_array": ("signoff/murdac_diff_array.toml", "signoff/murdac_diff_array.limits.toml"),
    "murdac_unit_array": ("signoff/murdac_unit_array.toml", None),
}
MAIN_ARRAY = "murdac_unit_array"
DIFF_ARRAY = "murdac_diff_array"
NO_CORNER = "no corner"

# What each bench simulates. {arrays} says which of the two arrays are extracted,
# {main} and {diff} give one array's netlist, "extracted" or "schematic".
SOURCES = {
    "dac": "schematic blocks, {arrays}",
    "noise": "schematic blocks, {arrays}",
    "mismatch": "schematic bias and switch cells, {arrays}",
    "array": "{diff} DIFF-DAC array alone",
    "units": "{arrays}, alone on the schematic bias",
    "gradient": "placement read from both arrays' GDS",
    "model": "model, with block runs on the schematic blocks, {arrays}",
    "thdn_sweep": "model, with block runs on the schematic blocks, {arrays}",
    "agree": "model against the schematic blocks, {arrays}",
    "agree_rotate": "model against the schematic blocks, {arrays}, rotate mode",
    "agree_dwa": "model against the schematic blocks, {arrays}, dwa mode",
    "headroom": "schematic bias and switch cells, {main} main array",
    "startup": "schematic bias and switch cells, {main} main array",
    "bias_noise": "schematic bias and switch cells, {main} main array",
    "quad_mismatch": "schematic bias and switch cells, {main} main array",
    "switching": "schematic blocks, {arrays}",
    "logic": "RTL in Icarus",
    "flow": "routed logic, OpenROAD",
}

# Figures that no row holds: (configuration, bench, name, description, unit, corners).
# NO_CORNER marks a bench without corners, whose figure is the largest over its run folders.
FIGURES = [
    ("murdac", "dac", "fullscale_ua", "Full-scale current before the fit", "uA", CORNERS),
    ("murdac", "dac", "gain", "Fitted gain", "", CORNERS),
    ("murdac", "dac", "glitch_ns", "Charge missing per edge over the output level", "ns", CORNERS),
    ("murdac", "dac", "glitch_resid_fc", "Rms of what the glitch fit leaves", "fC", CORNERS),
    ("murdac", "dac", "switch_delay_ns", "Switching instant after the falling clock edge", "ns", CORNERS),
    ("murdac", "dac", "dip_pct", "Output dip after an edge above 300 uA, median over the record", "%", CORNERS),
    ("murdac", "dac", "dip_worst_pct", "Output dip after an edge above 300 uA, worst of the record", "%", CORNERS),
    ("murdac", "switching", "quad_charge_fc", "Level-independent charge per switching quad, largest of main, MSB and LSB",
     "fC", CORNERS),
    ("murdac", "switching", "mbb_margin_mv", "Make-before-break margin at full-scale output, lowest of the three quads",
     "mV", CORNERS),
    ("murdac", "switching", "node_excursion_mv", "Excursion of node a at a full-scale edge, largest of the three quads",
     "mV", CORNERS),
    ("murdac", "noise", "noise_a_na", "A-weighted output noise at mid code, 20 Hz to 20 kHz, a .noise estimate", "nA",
     CORNERS),
    ("murdac", "noise", "dr_a_db", "A-weighted dynamic range against a full-scale sine, a .noise estimate", "dB(A)",
     CORNERS),
    ("murdac", "mismatch", "inl_lsb", "Main DAC INL after an endpoint fit, range over the mismatch samples", "main LSB",
     ("tt",)),
    ("murdac", "mismatch", "dnl_lsb", "Main DAC DNL, range over the mismatch samples", "main LSB", ("tt",)),
    ("murdac", "mismatch", "unit_mean_ua", "Mean unit current, range over the mismatch samples", "uA", ("tt",)),
    ("murdac", "mismatch", "msb_ratio_a", "DIFF-DAC MSB a over the mean unit current, range over the samples", "",
     ("tt",)),
    ("murdac", "mismatch", "msb_ratio_b", "DIFF-DAC MSB b over the mean unit current, range over the samples", "",
     ("tt",)),
    ("murdac_diff_array", "array", "pa_msb_ua", "DIFF-DAC MSB source current, element a", "uA", CORNERS),
    ("murdac_diff_array", "array", "na_msb_ua", "DIFF-DAC MSB sink current, element a", "uA", CORNERS),
    ("murdac_unit_array", "gradient", "diff_centroid_offset_um",
     "Distance of a DIFF-DAC bit's centroid from the centre of its array, largest over the bits", "um", NO_CORNER),
    ("murdac_unit_array", "gradient", "diff_gradient_linear_lsb",
     "A DIFF-DAC bit's error under a linear gradient of 1 %/mm in its worst direction, largest over the bits",
     "DIFF-DAC LSB", NO_CORNER),
    ("murdac_unit_array", "gradient", "diff_gradient_quadratic_lsb",
     "A DIFF-DAC bit's error under a radial gradient of 1 % at the array's corner, less the array's mean, "
     "largest over the bits", "DIFF-DAC LSB", NO_CORNER),
    ("murdac", "model", "obn_main_dbfs", "OBN of the main path alone", "dBFS", CORNERS),
    ("murdac", "model", "obn_ideal_dbfs", "Combined OBN with ideal weights", "dBFS", CORNERS),
    ("murdac", "agree", "agree_edge_fc", "Rms difference of the edge charges, model against transistors", "fC", ("tt",)),
    ("murdac", "agree_rotate", "agree_edge_fc", "Rms difference of the edge charges, rotate mode", "fC", ("tt",)),
    ("murdac", "agree_dwa", "agree_edge_fc", "Rms difference of the edge charges, dwa mode", "fC", ("tt",)),
    ("murdac", "model", "thdn_fixed_db", "THD+N at -6 dBFS, fixed mode, range over the seeds", "dB", CORNERS),
    ("murdac", "model", "thdn_dwa_db", "THD+N at -6 dBFS, dwa mode, range over the seeds", "dB", CORNERS),
    ("murdac", "model", "obn_fixed_dbfs", "OBN at -60 dBFS, fixed mode, range over the seeds", "dBFS", CORNERS),
    ("murdac", "model", "obn_rotate_dbfs", "OBN at -60 dBFS, rotate mode, range over the seeds", "dBFS", CORNERS),
    ("murdac", "model", "obn_dwa_dbfs", "OBN at -60 dBFS, dwa mode, range over the seeds", "dBFS", CORNERS),
    ("murdac", "model", "am_band_fixed_dbfs", "Noise from 520 to 1710 kHz at -60 dBFS, fixed mode", "dBFS", CORNERS),
    ("murdac", "model", "am_band_rotate_dbfs", "Noise from 520 to 1710 kHz at -60 dBFS, rotate mode", "dBFS", CORNERS),
    ("murdac", "model", "am_band_dwa_dbfs", "Noise from 520 to 1710 kHz at -60 dBFS, dwa mode", "dBFS", CORNERS),
    ("murdac", "model", "am_spur_fixed_dbfs", "Largest tone from 520 to 1710 kHz at -60 dBFS, fixed mode", "dBFS",
     CORNERS),
    ("murdac", "model", "am_spur_rotate_dbfs", "Largest tone from 520 to 1710 kHz at -60 dBFS, rotate mode", "dBFS",
     CORNERS),
    ("murdac", "model", "am_spur_dwa_dbfs", "Largest tone from 520 to 1710 kHz at -60 dBFS, dwa mode", "dBFS",
     CORNERS),
    ("murdac", "startup", "startup_settle_us", "Settling of the unit current after the supply ramp", "us", CORNERS),
    ("murdac", "startup", "release_step_pct", "Step of the unit current when the bias filters are released", "%",
     CORNERS),
]

# plots committed in doc/
PLOTS = {
    "OBN_PLOT": ("obn_spectrum.png", "OBN spectra of the main path alone and of the combined output, model, tt, seed 1 (make obn)"),
    "INBAND_PLOT": ("inband_spectrum.png", "In-band spectra at -6 and -60 dBFS, model, tt, seed 1 (make obn)"),
    "AGREE_PLOT": ("agree_record.png", "100-code record, transistors against the model, tt (make agree, then make agree-png)"),
    "NOISE_PLOT": ("noise_density.png", "Output noise density at mid code, a .noise estimate for a clocked circuit, tt (make noise-png)"),
    "LAYOUT_PLOT": ("murdac_diff_array.png", "DIFF-DAC array, murdac_diff_array, from the built GDS (make layout-png)"),
    "UNIT_LAYOUT_PLOT": ("murdac_unit_array.png",
                         "Main current-source array, murdac_unit_array, from the built GDS (make layout-png)"),
    "MODE_PLOT": ("mode_spectra.png", "Combined-output spectra at -60 dBFS in each mode, AM band shaded, model, tt, seed 1 (make obn)"),
    "SWEEP_PLOT": ("thdn_sweep.png", "THD+N against level in each mode, tt, two seeds, model (make thdn-sweep)"),
}

# published 180 nm dual-path DAC, its comparison table (Figure 6) and its OBN reduction (Figure 4)
PUBLISHED = {
    "supply_v": "1.8",
    "power_mw": "0.7",
    "area_mm2": "0.08",
    "obn_dbfs": "-61",
    "reduction_db": "29",
    "thdn_db": "-103",
    "levels": "2048",
}


class DatasheetError(Exception):
    pass


def read_values(path):
    """Read spec/values.csv into {(row, where): [(value, unit, netlist)]}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path} does not begin with the header {','.join(VALUE_COLUMNS)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path} line {number} has {len(fields)} fields, {len(VALUE_COLUMNS)} expected")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        if not row or not where:
            raise DatasheetError(f"{path} line {number} names no row or no corner")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number} holds {text!r}, not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number} holds {text!r}, not a finite number")
        values.setdefault((row, where), []).append((value, unit, netlist))
    return values


def read_table(path):
    """Read spec/table.md into {row text: {column: text}}."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path} does not begin with the columns {', '.join(TABLE_COLUMNS)}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1]):
        raise DatasheetError(f"{path} line 2 is not a table rule")

    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path} line {number} is not a row of {len(TABLE_COLUMNS)} cells")
        table[cells[0]] = dict(zip(TABLE_COLUMNS, cells))
    return table


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"cannot parse {path}: {error}")


def read_rows(path):
    rows = read_toml(path).get("spec", [])
    for row in rows:
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise DatasheetError(f"{path} holds a row without a name or a BENCH.NAME figure")
    return rows


def read_benches_without_corners(path):
    return {bench["name"] for bench in read_toml(path).get("bench", []) if "no_corners" in bench}


def read_figures(run):
    """Read every printed "name = number" from the run folders, {(bench, corner): {name: [values]}}."""
    figures = {}
    spec = Path(run) / "spec"
    for log in sorted(spec.glob("*/*/*.log")):
        if log.name not in ("run.log", "post.log", "command.log"):
            continue
        bench, corner = log.parent.parent.name, re.sub(r"_sample_\d+$", "", log.parent.name)
        found = figures.setdefault((bench, corner), {})
        for name, text in parse_figure_lines(log.read_text(errors="replace"), log):
            found.setdefault(name, []).append(text)
    return figures


def parse_figure_lines(text, origin):
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise DatasheetError(f"{origin} prints {name} as {value!r}, not a number")
        yield name, number


def worst(values, minimum=None, maximum=None):
    """Return the value with the least margin to the row's limits."""
    if not values:
        raise DatasheetError("no value to judge")
    if minimum is not None and maximum is not None:
        return min(values, key=lambda value: min(value - minimum, maximum - value))
    if maximum is not None:
        return max(values)
    if minimum is not None:
        return min(values)
    raise DatasheetError("a row with neither a minimum nor a maximum")


def largest(values):
    """Return the value of largest magnitude, the first of them on a tie."""
    if not values:
        raise DatasheetError("no value to take the largest of")
    return max(values, key=abs)


def fmt(value):
    """Give a figure to four significant digits, and a missing one as not yet run."""
    if value is None:
        return NOT_RUN
    if value == 0:
        return "0"
    value = float(f"{value:.4g}")
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"at least {row['min']}{unit}"


# A sampled row without its own corners runs at the typical corner only.
def corners_of(row):
    if "corners" in row:
        return tuple(row["corners"])
    return ("tt",) if row.get("samples") else CORNERS


def read_netlists(run):
    """Return the cells simulated from their extraction and those from their schematic."""
    folder = Path(run) / "netlists"
    extracted, schematic = set(), set()
    for path in folder.glob("*.spice"):
        if path.name.endswith(".schematic.spice"):
            schematic.add(path.name[:-len(".schematic.spice")])
        else:
            extracted.add(path.name[:-len(".spice")])
    return extracted, schematic


def run_label(folder):
    """Name a run folder relative to the project, else to the current folder, else by its last two parts."""
    folder = Path(folder)
    absolute = folder.resolve()
    if absolute.is_relative_to(ROOT):
        return absolute.relative_to(ROOT).as_posix()
    if not folder.is_absolute():
        return Path(os.path.normpath(folder)).as_posix()
    here = Path.cwd().resolve()
    if absolute.is_relative_to(here):
        return absolute.relative_to(here).as_posix()
    return f"a folder outside the project ending in {'/'.join(absolute.parts[-2:])}"


def split_where(where):
    """Split a values.csv place such as "tt, mean of 10 samples" or "tt sample 2" into its corner and its note."""
    corner, _, note = where.strip().replace(",", " ", 1).partition(" ")
    return corner.strip(), note.strip()


class Run:
    """One configuration's sign-off run: its rows, figures and tables."""

    def __init__(self, name, folder, limits, config=None):
        self.name = name
        self.folder = Path(folder)
        self.label = run_label(self.folder)
        if not self.folder.is_dir():
            raise DatasheetError(f"there is no run of {name} in {self.label}; sign it off with "
                                 f"`signoff run --out {self.folder} signoff/{name}.toml` or `make datasheet`")
        locked = read_rows(limits) if limits else []
        self.locked = {row["name"] for row in locked}
        self.rows = locked + (read_rows(config) if config else [])
        self.without_corners = read_benches_without_corners(config) if config else set()
        self.values = read_values(self.folder / "spec/values.csv")
        unknown = {row for row, _ in self.values} - {row["name"] for row in self.rows}
        if unknown:
            raise DatasheetError(f"{self.folder / 'spec/values.csv'} holds rows that no configuration names: "
                                 f"{', '.join(sorted(unknown))}")
        self.table = read_table(self.folder / "spec/table.md")
        self.figures = read_figures(self.folder)
        self.extracted, self.schematic = read_netlists(self.folder)
        self.report = {}
        report = self.folder / "report.json"
        if report.exists():
            try:
                self.report = json.loads(report.read_text())
            except json.JSONDecodeError as error:
                raise DatasheetError(f"cannot parse {report}: {error}")
        stamp = (self.folder / "spec/values.csv").stat().st_mtime
        self.date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()

    def row_value(self, row, corner=None):
        """Return a row's worst value at a corner, or over every place for corner None."""
        found = [value for (name, where), entries in self.values.items()
                 if name == row["name"] and corner in (None, split_where(where)[0]) for value, _, _ in entries]
        if not found:
            return None
        return worst(found, row.get("min"), row.get("max"))

    def row_notes(self, row):
        notes = {split_where(where)[1] for name, where in self.values if name == row["name"]} - {""}
        samples = {note for note in notes if re.fullmatch(r"sample \d+", note)}
        notes = sorted(notes - samples)
        if samples:
            notes.append(f"worst of {len(samples)} samples")
        return notes

    def netlist_of(self, cell):
        return "extracted" if cell in self.extracted and cell not in self.schematic else "schematic"

    def source(self, bench):
        if bench not in SOURCES:
            return "see the run folder"
        main, diff = self.netlist_of(MAIN_ARRAY), self.netlist_of(DIFF_ARRAY)
        if main == diff:
            arrays = f"both arrays {main}"
        else:
            arrays = f"main array {main}, DIFF-DAC array {diff}"
        return SOURCES[bench].format(arrays=arrays, main=main, diff=diff)

    def status(self, row):
        entry = self.table.get(row.get("about", ""))
        if entry is None:
            return NOT_RUN
        return entry["Status"] or NOT_RUN

    def figure(self, bench, name, corner):
        found = self.figures.get((bench, corner), {}).get(name)
        if not found:
            return None
        if min(found) == max(found):
            return found[0]
        return (min(found), max(found))

    def over_folders(self, bench, name):
        return [value for (folder_bench, _), names in self.figures.items() if folder_bench == bench
                for value in names.get(name, [])]

    def highest(self, bench, name):
        """Return the highest value of a figure over every run folder of a bench, for a bench without corners."""
        found = self.over_folders(bench, name)
        return max(found) if found else None

    def largest(self, bench, name):
        """Return the value of largest magnitude over every run folder of a bench, for a bench without corners."""
        found = self.over_folders(bench, name)
        return largest(found) if found else None

    def check(self, check, cell):
        """Give a layout check's status for a cell from report.json, with the text of its first failing item."""
        entry = self.report.get("checks", {}).get(check)
        if not entry:
            return NOT_RUN
        items = [item for item in entry.get("items", [])
                 if item.get("name") == cell or item.get("name", "").startswith(cell + "/")]
        if not items:
            return NOT_RUN
        failed = [item for item in items if item.get("status") != "pass"]
        if failed:
            item = failed[0]
            return f"{item.get('status', 'unknown')}, {item.get('name')}: {item.get('text', '')}"
        return f"pass, {items[0].get('text', '')}"

    def verdict(self):
        return self.report.get("verdict", "unknown")


def figure_text(value):
    if isinstance(value, tuple):
        return f"{fmt(value[0])} to {fmt(value[1])}"
    return fmt(value)


def rows_table(runs, stretch):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Netlist | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for run in runs:
        for row in run.rows:
            if bool(row.get("stretch")) != stretch:
                continue
            bench = row["figure"].split(".")[0]
            notes = run.row_notes(row)
            if bench in run.without_corners:
                cells = [fmt(run.row_value(row)), *[NO_CORNER] * (len(CORNERS) - 1)]
                notes = ["a bench without corners", *notes]
            else:
                cells = [fmt(run.row_value(row, corner)) if corner in corners_of(row) else "" for corner in CORNERS]
            label = f"`{row['name']}`: {row.get('about', row['figure'])}"
            if row["name"] not in run.locked:
                notes = ["a row of the project's own", *notes]
            if notes:
                label += f" ({', '.join(notes)})"
            source = run.source(bench)
            lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {source} | {run.status(row)} |")
    return "\n".join(lines)


def figures_table(runs):
    by_name = {run.name: run for run in runs}
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " | Bench |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for config, bench, name, description, unit, corners in FIGURES:
        run = by_name[config]
        if corners == NO_CORNER:
            cells = [fmt(run.largest(bench, name)), *[NO_CORNER] * (len(CORNERS) - 1)]
        else:
            cells = [figure_text(run.figure(bench, name, corner)) if corner in corners else "" for corner in CORNERS]
        lines.append(f"| {description} (`{name}`) | {unit} | " + " | ".join(cells) + f" | {bench} |")
    return "\n".join(lines)


def power_table(main):
    analog = main.figure("dac", "power_mw", "tt")
    if isinstance(analog, tuple):
        raise DatasheetError("the dac bench printed power_mw more than once at tt")
    logic_uw = main.highest("flow", "logic_power_uw")
    logic = None if logic_uw is None else logic_uw / 1e3
    total = None if analog is None or logic is None else analog + logic
    lines = ["| Part | Power at tt (mW) | From |", "|---|---|---|",
             f"| Analog (`dac.power_mw`) | {fmt(analog)} | dac bench, {main.source('dac')} |",
             f"| Logic (`flow.logic_power_uw`) | {fmt(logic)} | flow, routed murdac_select |",
             f"| Total | {fmt(total)} | sum of the two |"]
    return "\n".join(lines)


def plot_text(doc, key):
    file, caption = PLOTS[key]
    if not (Path(doc) / file).exists():
        return f"{caption}: {NOT_RUN} (no {file} in doc/)."
    return f"![{caption}]({file})"


def worst_over_corners(run, name):
    row = next((row for row in run.rows if row["name"] == name), None)
    if row is None:
        raise DatasheetError(f"{run.name} has no row {name}")
    values = [run.row_value(row, corner) for corner in corners_of(row)]
    values = [value for value in values if value is not None]
    if not values:
        return None
    return worst(values, row.get("min"), row.get("max"))


def array_area(run, cell):
    return run.report.get("figures", {}).get(f"{cell}.area_um2")


def comparison_table(main, diff, unit):
    power = main.figure("dac", "power_mw", "tt")
    if isinstance(power, tuple):
        raise DatasheetError("the dac bench printed power_mw more than once at tt")
    areas = [array_area(unit, MAIN_ARRAY), array_area(diff, DIFF_ARRAY)]
    if None in areas:
        area_text = NOT_RUN
    else:
        area_text = (f"{sum(areas) / 1e6:.4f} (the main and DIFF-DAC arrays only, because the switch cells, "
                     f"latches, drivers and bias are not drawn)")
    published_area = f"{PUBLISHED['area_mm2']} (DIFF-DAC 12 %, about {0.12 * float(PUBLISHED['area_mm2']):.4f})"

    def model(name):
        return f"{fmt(worst_over_corners(main, name))} (model, worst corner and seed)"

    lines = ["| Figure | Published 180 nm design | Murdac, SKY130 |", "|---|---|---|",
             f"| Analog supply (V) | {PUBLISHED['supply_v']} | 1.8 (1.62 to 1.98) |",
             f"| Analog power (mW) | {PUBLISHED['power_mw']} | {fmt(power)} (tt, reference included) |",
             f"| Analog area (mm2) | {published_area} | {area_text} |",
             f"| OBN (dBFS) | {PUBLISHED['obn_dbfs']} | {model('obn')} |",
             f"| OBN reduction (dB) | {PUBLISHED['reduction_db']} | {model('obn_reduction')} |",
             f"| THD+N at -6 dBFS (dB) | {PUBLISHED['thdn_db']} | {model('thdn_stretch')} |",
             f"| Output resolution (levels) | {PUBLISHED['levels']} | 2048 |"]
    return "\n".join(lines)


def mismatch_sentence(main):
    row = next((row for row in main.rows if row["name"] == "unit_mismatch"), None)
    value = None if row is None else main.row_value(row, "tt")
    if value is None:
        return f"The unit mismatch is {NOT_RUN}."
    return (f"The fixed-seed mismatch run gives a unit sigma of {fmt(value)} % (mean of its samples at tt), "
            f"a 3-sigma mismatch of {fmt(3 * value)} % against the published 1 %.")


def layout_table(diff, unit):
    lines = ["| Array | Cell | Area (um2) | Extracted wiring (pF) | DRC | LVS | Run |", "|---|---|---|---|---|---|---|"]
    for title, cell, run in (("Main current sources", MAIN_ARRAY, unit), ("DIFF-DAC element pair", DIFF_ARRAY, diff)):
        figures = run.report.get("figures", {})
        area = figures.get(f"{cell}.area_um2")
        wiring = figures.get(f"{cell}.wiring_fF")
        area_text = NOT_RUN if area is None else f"{area:,.0f}"
        wiring_text = "not reported" if wiring is None else fmt(wiring / 1e3)
        lines.append(f"| {title} | `{cell}` | {area_text} | {wiring_text} | {run.check('drc', cell)} | "
                     f"{run.check('lvs', cell)} | {run.label} |")
    return "\n".join(lines)


def generated_line(runs, script):
    parts = [f"`signoff run {CONFIGS[run.name][0]}` of {run.date} ({run.verdict()}, {run.label})" for run in runs]
    listed = parts[0] if len(parts) == 1 else f"{', '.join(parts[:-1])} and {parts[-1]}"
    return (f"This file is generated by `{script}` from {listed}. "
            f"Edit `doc/datasheet.md.in` and run `make datasheet` instead of editing it.")


def render(template, runs, doc, script="scripts/datasheet.py"):
    by_name = {run.name: run for run in runs}
    missing = set(CONFIGS) - set(by_name)
    if missing:
        raise DatasheetError(f"no run of {', '.join(sorted(missing))} is given")
    main, diff, unit = by_name["murdac"], by_name[DIFF_ARRAY], by_name[MAIN_ARRAY]
    fills = {
        "GENERATED": generated_line(runs, script),
        "ROWS": rows_table(runs, stretch=False),
        "STRETCH": rows_table(runs, stretch=True),
        "FIGURES": figures_table(runs),
        "POWER": power_table(main),
        "MISMATCH_SENTENCE": mismatch_sentence(main),
        "LAYOUT_TABLE": layout_table(diff, unit),
        "COMPARISON": comparison_table(main, diff, unit),
    }
    for key in PLOTS:
        fills[key] = plot_text(doc, key)
    unknown = set(PLACEHOLDER.findall(template)) - set(fills)
    if unknown:
        raise DatasheetError(f"the template holds unknown placeholders: {', '.join(sorted(unknown))}")
    return PLACEHOLDER.sub(lambda match: fills[match.group(1)], template)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build/signoff"), help="folder of the sign-off runs")
    parser.add_argument("--root", default=str(ROOT), help="project folder that holds the configurations")
    parser.add_argument("--template", default=str(ROOT / "doc/datasheet.md.in"))
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the plots")
    parser.add_argument("--output", default=str(ROOT / "doc/datasheet.md"))
    args = parser.parse_args(argv)

    try:
        # read every run
        runs = []
        for name, (config, limits) in CONFIGS.items():
            folder = Path(args.runs) / name
            print(f"datasheet: reading {run_label(folder)}")
            runs.append(Run(name, folder, limits and Path(args.root) / limits, Path(args.root) / config))

        # fill the template
        print(f"datasheet: filling {args.template}")
        try:
            template = Path(args.template).read_text()
        except OSError as error:
            raise DatasheetError(f"cannot read {args.template}: {error.strerror}")
        text = render(template, runs, args.doc)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    missing = sum(line.count(NOT_RUN) for line in text.splitlines() if line.startswith("|"))
    print(f"datasheet: wrote {args.output}, {missing} entries {NOT_RUN}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
