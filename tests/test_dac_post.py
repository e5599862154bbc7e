"""Tests of the dac bench figures"""

import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import dac_post  # noqa: E402

PERIOD = 160e-9
FIRST_RISE = 40e-9
RESET_RISE = 250e-9
FIRST_SAMPLE_EDGE = 2
EDGE = 0.3e-9
SWITCH_DELAY = 2e-9
SETTLE = 0.3e-9
LSB = 32e-6
GAIN = 0.9
OFFSET = 7e-6
COMMON = 600e-6
SUPPLY = 1.8
SUPPLY_CURRENT = 0.5e-3
OUTSIDE_CURRENT = 5e-3
SAMPLES = 100
DIP_DELAY = 4e-9
DIP_WIDTH = 0.2e-9
DIP_RAMP = 0.01e-9


def make_record(seed=11):
    rng = np.random.default_rng(seed)
    main_codes = rng.integers(0, 33, SAMPLES)
    diff_codes = rng.integers(0, 128, SAMPLES)
    return main_codes, diff_codes


def reference_ideal(main_codes, diff_codes):
    values = []
    previous = 64
    for main_code, diff_code in zip(main_codes, diff_codes):
        values.append(32e-6 * (main_code - 16) - 0.5e-6 * (diff_code - previous))
        previous = diff_code
    return np.array(values)


# Return errors in LSB that equal the targets at their samples and lie outside what the gain and offset
# fit can absorb, so the fit returns the true gain and offset and the worst error is exactly a target.
def fit_neutral(ideal, targets):
    basis = np.column_stack((ideal, np.ones_like(ideal)))
    projection = basis @ np.linalg.pinv(basis)
    residual = np.eye(ideal.size) - projection
    indices = list(targets)
    weights = np.linalg.solve(residual[np.ix_(indices, indices)], [targets[index] for index in indices])
    return residual[:, indices] @ weights


def output_levels(main_codes, diff_codes, errors_lsb=None):
    targets = reference_ideal(main_codes, diff_codes)
    if errors_lsb is not None:
        targets = targets + errors_lsb * LSB
    return OFFSET + GAIN * targets


def make_wave(main_codes, diff_codes, *, end_edges=SAMPLES + 2, errors_lsb=None, slow=None,
              shift_periods=0, switch_on_rise=False, swap=False, supply_slope=None, missing_charge=None,
              drop_fall=None):
    edges = FIRST_SAMPLE_EDGE + end_edges
    rises = FIRST_RISE + PERIOD * np.arange(edges)
    falls = rises + PERIOD / 2
    end = rises[-1] + 20e-9

    # Step the output after the falling edge that follows each sample's rising edge
    levels = output_levels(main_codes, diff_codes, errors_lsb)
    steps = np.diff(np.concatenate(([OFFSET], levels)))
    sample_edges = FIRST_SAMPLE_EDGE + shift_periods + np.arange(main_codes.size)
    keep = sample_edges < edges
    switch = (rises if switch_on_rise else falls)[sample_edges[keep]] + SWITCH_DELAY
    steps = steps[keep]
    taus = np.full(switch.size, SETTLE)
    if slow is not None:
        taus[slow[0]] = slow[1]

    # Place points on every corner and reading instant so that interpolation is exact
    points = [np.arange(0, end, 1e-9), rises - EDGE / 2, rises + EDGE / 2, falls - EDGE / 2, falls + EDGE / 2,
              rises - 1e-9, falls - 1e-9, [RESET_RISE - EDGE / 2, RESET_RISE + EDGE / 2, end]]
    points += [start + SETTLE * np.linspace(0, 12, 25) for start in switch]
    dip_corners = np.array([0, DIP_RAMP, DIP_RAMP + DIP_WIDTH, 2 * DIP_RAMP + DIP_WIDTH])
    points += [start + DIP_DELAY + dip_corners for start in switch]
    time = np.unique(np.concatenate(points))
    time = time[time <= end]

    # Draw clock and reset with linear edges
    clock_time = np.concatenate(([0.0], np.column_stack((rises - EDGE / 2, rises + EDGE / 2, falls - EDGE / 2,
                                                         falls + EDGE / 2)).ravel(), [end]))
    clock_level = np.concatenate(([0.0], np.tile([0.0, SUPPLY, SUPPLY, 0.0], edges), [0.0]))
    clock = np.interp(time, clock_time, clock_level)
    reset = np.interp(time, [0, RESET_RISE - EDGE / 2, RESET_RISE + EDGE / 2, end], [0, 0, SUPPLY, SUPPLY])
    if drop_fall is not None:
        held = (time > falls[drop_fall] - EDGE) & (time < rises[drop_fall + 1] + EDGE)
        clock[held] = SUPPLY

    # Settle each step exponentially
    output = np.full(time.size, OFFSET)
    for start, step, tau in zip(switch, steps, taus):
        after = time >= start
        output[after] += step * (1 - np.exp(-(time[after] - start) / tau))

    # Take each edge's missing charge out in a short trapezoid well after the step
    if missing_charge is not None:
        for start, charge in zip(switch, missing_charge[keep]):
            height = charge / (DIP_WIDTH + DIP_RAMP)
            output -= np.interp(time, start + DIP_DELAY + dip_corners, [0, height, height, 0], left=0, right=0)

    # Change the supply current just outside the power window
    window_end = rises[min(FIRST_SAMPLE_EDGE + SAMPLES, edges - 1)]
    window = (time > rises[FIRST_SAMPLE_EDGE] - 10e-9) & (time < window_end + 10e-9)
    supply_current = np.where(window, SUPPLY_CURRENT, OUTSIDE_CURRENT)
    if supply_slope is not None:
        supply_current = supply_slope * time

    # Split the output and shuffle the columns
    outp, outn = COMMON + output / 2, COMMON - output / 2
    if swap:
        outp, outn = outn, outp
    return {"v_outp": np.full(time.size, 0.9), "i_outn": outn, "time": time, "clk": clock,
            "i_vdda": supply_current, "rst_n": reset, "v_vdda": np.full(time.size, SUPPLY), "i_outp": outp}


def write_wave(path, wave, names=None):
    names = list(wave) if names is None else names
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def write_record(path, main_codes, diff_codes):
    with open(path, "w") as handle:
        for index, (main_code, diff_code) in enumerate(zip(main_codes, diff_codes)):
            handle.write(f"{index} {main_code} {diff_code}\n")


def run_post(wave_path, record_path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "dac_post.py"), "--wave", str(wave_path),
                           "--record", str(record_path)], capture_output=True, text=True, timeout=120)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


class RecordLengthTest(unittest.TestCase):

    def test_any_length_reads_every_line(self):
        print("\na record of 50 codes read at any length", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "record50.txt"
            main_codes = np.arange(50) % 33
            diff_codes = (np.arange(50) * 3) % 128
            write_record(path, main_codes, diff_codes)
            read_main, read_diff = dac_post.load_record(path, samples=None)
            self.assertEqual(read_main.tolist(), main_codes.tolist())
            self.assertEqual(read_diff.tolist(), diff_codes.tolist())
            with self.assertRaisesRegex(dac_post.PostError, "50 lines, 100 expected"):
                dac_post.load_record(path)

    def test_single_line_fails(self):
        print("a record of one code fails at any length", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "record1.txt"
            write_record(path, np.array([16]), np.array([64]))
            with self.assertRaisesRegex(dac_post.PostError, "at least 2"):
                dac_post.load_record(path, samples=None)


class IdealTest(unittest.TestCase):

    def test_ideal_current_signs(self):
        print("\nideal current of a hand example", flush=True)
        ideal = dac_post.ideal_current(np.array([16, 17, 0, 32]), np.array([0, 10, 10, 127]))
        np.testing.assert_allclose(ideal, [32e-6, 32e-6 - 5e-6, -512e-6, 512e-6 - 58.5e-6], rtol=0, atol=1e-15)


class FiguresTest(unittest.TestCase):

    def setUp(self):
        self.main_codes, self.diff_codes = make_record()
        self.ideal = reference_ideal(self.main_codes, self.diff_codes)

    def figures(self, **options):
        return dac_post.figures(make_wave(self.main_codes, self.diff_codes, **options),
                                self.main_codes, self.diff_codes)

    def test_clean_wave(self):
        print("\nclean wave gives the known gain and offset", flush=True)
        figures = self.figures()
        self.assertAlmostEqual(figures["gain"], GAIN, delta=1e-9)
        self.assertAlmostEqual(figures["offset_ua"], OFFSET * 1e6, delta=1e-6)
        self.assertAlmostEqual(figures["fullscale_ua"], GAIN * 512, delta=1e-6)
        self.assertLess(figures["error_lsb"], 1e-6)
        self.assertLess(figures["settle_lsb"], 1e-6)

    def test_record_figures(self):
        print("\nrecord figures", flush=True)
        figures = self.figures()
        steps = [abs(int(self.diff_codes[0]) - 64)]
        steps += [abs(int(a) - int(b)) for a, b in zip(self.diff_codes[1:], self.diff_codes[:-1])]
        self.assertEqual(figures["record_m_min"], min(self.main_codes))
        self.assertEqual(figures["record_m_max"], max(self.main_codes))
        self.assertEqual(figures["record_max_step_d"], max(steps))

    def test_single_error(self):
        print("\none sample off by +0.10 LSB", flush=True)
        errors = fit_neutral(self.ideal, {37: 0.10})
        figures = self.figures(errors_lsb=errors)
        self.assertAlmostEqual(figures["error_lsb"], 0.10, delta=1e-3)
        self.assertAlmostEqual(figures["gain"], GAIN, delta=1e-9)

    def test_worst_error_in_both_orders(self):
        print("\nunequal errors in both orders", flush=True)
        for targets in ({20: 0.2, 70: -0.3}, {20: -0.3, 70: 0.2}, {20: 0.3, 70: -0.2}):
            with self.subTest(targets=targets):
                figures = self.figures(errors_lsb=fit_neutral(self.ideal, targets))
                print(f"  errors {targets}: error_lsb = {figures['error_lsb']:.4f}", flush=True)
                self.assertAlmostEqual(figures["error_lsb"], 0.3, delta=1e-3)

    def test_output_one_period_off(self):
        print("\noutput one clock period late or early", flush=True)
        for shift in (1, -1):
            with self.subTest(shift=shift):
                figures = self.figures(shift_periods=shift)
                print(f"  shift {shift:+d} period: error_lsb = {figures['error_lsb']:.3f}", flush=True)
                self.assertGreater(figures["error_lsb"], 2.0)

    def test_output_switching_on_rising_edge(self):
        print("\noutput switching after the rising edge", flush=True)
        figures = self.figures(switch_on_rise=True)
        print(f"  settle_lsb = {figures['settle_lsb']:.3f}", flush=True)
        self.assertGreater(figures["settle_lsb"], 2.0)

    def test_swapped_outputs(self):
        print("\nswapped outputs", flush=True)
        with self.assertRaisesRegex(dac_post.PostError, "swapped"):
            self.figures(swap=True)

    def test_slow_tail(self):
        print("\nslow settling tail at one sample", flush=True)
        index, tau = 50, 30e-9
        self.main_codes[index - 1], self.main_codes[index] = 12, 20
        self.diff_codes[index - 1] = self.diff_codes[index] = self.diff_codes[index - 2]
        figures = self.figures(slow=(index, tau))

        # Read 77 ns and settle 157 ns after the switching instant, scaled by the fitted gain
        expected = 8 * (math.exp(-77e-9 / tau) - math.exp(-157e-9 / tau)) * GAIN / figures["gain"]
        print(f"  settle_lsb = {figures['settle_lsb']:.4f}, {expected:.4f} expected", flush=True)
        self.assertAlmostEqual(figures["settle_lsb"], expected, delta=1e-3)

    def test_power_window(self):
        print("\npower of a constant supply current", flush=True)
        figures = self.figures()
        self.assertAlmostEqual(figures["power_mw"], SUPPLY * SUPPLY_CURRENT * 1e3, delta=1e-12)

    def test_power_ramp(self):
        print("\npower of a ramping supply current", flush=True)
        slope = 1e-3 / 20e-6
        start = FIRST_RISE + FIRST_SAMPLE_EDGE * PERIOD
        stop = start + SAMPLES * PERIOD
        expected = SUPPLY * slope * (start + stop) / 2 * 1e3
        figures = self.figures(supply_slope=slope)
        print(f"  power_mw = {figures['power_mw']:.6f}, {expected:.6f} expected", flush=True)
        self.assertAlmostEqual(figures["power_mw"], expected, delta=1e-9)

    def test_short_wave(self):
        print("\nwave too short for the record", flush=True)
        with self.assertRaisesRegex(dac_post.PostError, "rising clock edges"):
            self.figures(end_edges=SAMPLES - 10)


class GlitchTest(unittest.TestCase):

    def setUp(self):
        self.main_codes, self.diff_codes = make_record()
        self.levels = output_levels(self.main_codes, self.diff_codes)
        self.before = np.concatenate(([OFFSET], self.levels[:-1]))

    def figures(self, **options):
        return dac_post.figures(make_wave(self.main_codes, self.diff_codes, **options),
                                self.main_codes, self.diff_codes)

    # Return per-edge charges of a given rms that the level and step terms of the fit cannot absorb
    def unfittable(self, rms):
        basis = np.column_stack((0.5 * (self.before + self.levels), self.levels - self.before))
        draw = np.random.default_rng(5).standard_normal(self.levels.size)
        residual = draw - basis @ np.linalg.lstsq(basis, draw, rcond=None)[0]
        return residual * rms / np.sqrt(np.mean(residual ** 2))

    def test_clean_wave(self):
        print("\nclean wave has no glitch and the known switching instant", flush=True)
        figures = self.figures()
        print(f"  glitch_ns = {figures['glitch_ns']:.2e}, switch_delay_ns = {figures['switch_delay_ns']:.4f}", flush=True)
        self.assertLess(abs(figures["glitch_ns"]), 1e-4)
        self.assertLess(figures["glitch_resid_fc"], 0.01)

        # An exponential step is late by its time constant
        self.assertAlmostEqual(figures["switch_delay_ns"], (SWITCH_DELAY + SETTLE) * 1e9, delta=0.01)

    def test_dip_and_bump(self):
        print("\ndip and bump of 0.1 ns times the output level", flush=True)
        for sign in (1, -1):
            with self.subTest(sign=sign):
                figures = self.figures(missing_charge=sign * 0.1e-9 * self.levels)
                print(f"  sign {sign:+d}: glitch_ns = {figures['glitch_ns']:.5f}, "
                      f"glitch_resid_fc = {figures['glitch_resid_fc']:.4f}", flush=True)
                self.assertAlmostEqual(figures["glitch_ns"], sign * 0.1, delta=1e-3)
                self.assertLess(figures["glitch_resid_fc"], 0.05)

    def test_dip_on_the_level_before(self):
        print("\ndip of 0.04 ns times the level before the edge", flush=True)
        figures = self.figures(missing_charge=0.04e-9 * self.before)
        self.assertAlmostEqual(figures["glitch_ns"], 0.04, delta=1e-3)

        # Charge taken at the level before moves the fitted switching instant early by half the glitch time
        self.assertAlmostEqual(figures["switch_delay_ns"], (SWITCH_DELAY + SETTLE) * 1e9 - 0.02, delta=0.01)

    def test_residual(self):
        print("\ncharge that no fit absorbs, 5 fC rms, on a dip of 0.05 ns", flush=True)
        figures = self.figures(missing_charge=0.05e-9 * self.levels + self.unfittable(5e-15))
        print(f"  glitch_ns = {figures['glitch_ns']:.5f}, glitch_resid_fc = {figures['glitch_resid_fc']:.4f}",
              flush=True)
        self.assertAlmostEqual(figures["glitch_ns"], 0.05, delta=1e-3)
        self.assertAlmostEqual(figures["glitch_resid_fc"], 5.0, delta=0.05)

    def test_missing_falling_edge(self):
        print("\nwave that lacks one falling clock edge", flush=True)
        with self.assertRaisesRegex(dac_post.PostError, "lacks a clock edge"):
            self.figures(drop_fall=FIRST_SAMPLE_EDGE + 40)


# Return a record of high-level pairs split by mid codes, with a fixed correction code, so every edge
# between the two codes of a pair keeps its level and no other edge starts beyond 300 uA
def make_pair_record(high_codes):
    main_codes = []
    for code in high_codes:
        main_codes += [code, code, 16, 16]
    main_codes = np.array(main_codes[:SAMPLES])
    return main_codes, np.full(main_codes.size, 64)


class DipTest(unittest.TestCase):

    def setUp(self):
        self.main_codes, self.diff_codes = make_pair_record([32, 0, 31, 1, 30, 2, 27, 5] * 4)
        self.levels = output_levels(self.main_codes, self.diff_codes)
        self.paired = np.nonzero((np.arange(SAMPLES) % 4 == 1) & (np.abs(self.levels) > 300e-6))[0]

    def figures(self, fractions):
        charge = fractions * self.levels * (DIP_WIDTH + DIP_RAMP)
        return dac_post.figures(make_wave(self.main_codes, self.diff_codes, missing_charge=charge),
                                self.main_codes, self.diff_codes)

    def test_clean_steps(self):
        print("\nplain steps have no dip", flush=True)
        figures = dac_post.figures(make_wave(*make_record()), *make_record())
        print(f"  dip_pct = {figures['dip_pct']:.2e}, dip_worst_pct = {figures['dip_worst_pct']:.2e}", flush=True)
        self.assertLess(figures["dip_worst_pct"], 1e-3)

    def test_known_dips(self):
        print("\ndips of 10 to 34 % at the paired edges", flush=True)
        fractions = np.zeros(SAMPLES)
        fractions[self.paired] = np.linspace(0.10, 0.34, self.paired.size)
        figures = self.figures(fractions)
        expected = np.median(fractions[self.paired]) * 100
        print(f"  dip_pct = {figures['dip_pct']:.4f} ({expected:.4f} expected), "
              f"dip_worst_pct = {figures['dip_worst_pct']:.4f} (34 expected)", flush=True)
        self.assertAlmostEqual(figures["dip_pct"], expected, delta=1e-3)
        self.assertAlmostEqual(figures["dip_worst_pct"], 34.0, delta=1e-3)

    def test_worst_in_both_orders(self):
        print("\none deep dip first or last", flush=True)
        for position in (0, -1):
            with self.subTest(position=position):
                fractions = np.zeros(SAMPLES)
                fractions[self.paired] = 0.05
                fractions[self.paired[position]] = 0.30
                figures = self.figures(fractions)
                print(f"  deep dip at edge {self.paired[position]}: dip_pct = {figures['dip_pct']:.4f}, "
                      f"dip_worst_pct = {figures['dip_worst_pct']:.4f}", flush=True)
                self.assertAlmostEqual(figures["dip_pct"], 5.0, delta=1e-3)
                self.assertAlmostEqual(figures["dip_worst_pct"], 30.0, delta=1e-3)

    def test_bump_is_no_dip(self):
        print("\nbumps away from zero", flush=True)
        fractions = np.zeros(SAMPLES)
        fractions[self.paired] = -0.2
        figures = self.figures(fractions)
        self.assertLess(figures["dip_worst_pct"], 1e-3)

    def test_low_levels_ignored(self):
        print("\ndeep dips below 300 uA are left out", flush=True)
        self.main_codes, self.diff_codes = make_pair_record([32, 26, 0, 6, 24] * 7)
        self.levels = output_levels(self.main_codes, self.diff_codes)
        fractions = np.where(np.abs(self.levels) > 300e-6, 0.12, 0.8)
        figures = self.figures(fractions)
        print(f"  dip_pct = {figures['dip_pct']:.4f}, dip_worst_pct = {figures['dip_worst_pct']:.4f}", flush=True)
        self.assertAlmostEqual(figures["dip_pct"], 12.0, delta=1e-3)
        self.assertAlmostEqual(figures["dip_worst_pct"], 12.0, delta=1e-3)

    def test_no_high_level(self):
        print("\nrecord that never leaves 300 uA", flush=True)
        main_codes, diff_codes = make_pair_record([20, 12, 25, 7] * 7)
        with self.assertRaisesRegex(dac_post.PostError, "no dip can be read"):
            dac_post.figures(make_wave(main_codes, diff_codes), main_codes, diff_codes)


class CommandTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        self.main_codes, self.diff_codes = make_record()
        self.record = self.path / "record.txt"
        write_record(self.record, self.main_codes, self.diff_codes)
        self.wave = self.path / "wave.txt"
        self.columns = make_wave(self.main_codes, self.diff_codes)

    def tearDown(self):
        self.folder.cleanup()

    def assertFails(self, result, message):
        print(f"  stderr: {result.stderr.strip().splitlines()[-1] if result.stderr.strip() else ''}", flush=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_good_run(self):
        print("\ncommand line on a clean wave", flush=True)
        write_wave(self.wave, self.columns)
        result = run_post(self.wave, self.record)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = parse_figures(result.stdout)
        self.assertEqual(set(figures), {"error_lsb", "settle_lsb", "power_mw", "gain", "offset_ua", "fullscale_ua",
                                        "glitch_ns", "glitch_resid_fc", "switch_delay_ns", "dip_pct", "dip_worst_pct",
                                        "record_m_min", "record_m_max", "record_max_step_d"})
        self.assertAlmostEqual(figures["gain"], GAIN, delta=1e-5)
        self.assertAlmostEqual(figures["power_mw"], SUPPLY * SUPPLY_CURRENT * 1e3, delta=1e-5)
        self.assertLess(figures["error_lsb"], 1e-4)

    def test_swapped_outputs(self):
        print("\ncommand line on swapped outputs", flush=True)
        write_wave(self.wave, make_wave(self.main_codes, self.diff_codes, swap=True))
        self.assertFails(run_post(self.wave, self.record), "swapped")

    def test_missing_wave(self):
        print("\nmissing wave", flush=True)
        self.assertFails(run_post(self.path / "absent.txt", self.record), "cannot read wave")

    def test_missing_record(self):
        print("\nmissing record", flush=True)
        write_wave(self.wave, self.columns)
        self.assertFails(run_post(self.wave, self.path / "absent.txt"), "cannot read record")

    def test_short_record(self):
        print("\nshort record", flush=True)
        write_wave(self.wave, self.columns)
        write_record(self.record, self.main_codes[:99], self.diff_codes[:99])
        self.assertFails(run_post(self.wave, self.record), "99 lines")

    def test_garbled_record(self):
        print("\ngarbled record", flush=True)
        write_wave(self.wave, self.columns)
        lines = self.record.read_text().splitlines()
        lines[10] = "10 x 5"
        self.record.write_text("\n".join(lines) + "\n")
        self.assertFails(run_post(self.wave, self.record), "line 11")

    def test_empty_wave(self):
        print("\nempty wave", flush=True)
        self.wave.write_text("")
        self.assertFails(run_post(self.wave, self.record), "no data rows")

    def test_missing_column(self):
        print("\nmissing column", flush=True)
        write_wave(self.wave, self.columns, [name for name in self.columns if name != "i_vdda"])
        self.assertFails(run_post(self.wave, self.record), "i_vdda")

    def test_garbled_number(self):
        print("\ngarbled number", flush=True)
        write_wave(self.wave, self.columns)
        lines = self.wave.read_text().splitlines()
        lines[500] = lines[500].replace("e", "q", 1)
        self.wave.write_text("\n".join(lines) + "\n")
        self.assertFails(run_post(self.wave, self.record), "line 501")

    def test_nan(self):
        print("\nNaN in the wave", flush=True)
        self.columns["i_outp"][300] = float("nan")
        write_wave(self.wave, self.columns)
        self.assertFails(run_post(self.wave, self.record), "NaN")

    def test_missing_falling_edge(self):
        print("\ncommand line on a wave that lacks a falling clock edge", flush=True)
        write_wave(self.wave, make_wave(self.main_codes, self.diff_codes, drop_fall=FIRST_SAMPLE_EDGE + 60))
        self.assertFails(run_post(self.wave, self.record), "lacks a clock edge")

    def test_no_high_level(self):
        print("\ncommand line on a record that never leaves 300 uA", flush=True)
        main_codes, diff_codes = make_pair_record([20, 12, 25, 7] * 7)
        write_record(self.record, main_codes, diff_codes)
        write_wave(self.wave, make_wave(main_codes, diff_codes))
        self.assertFails(run_post(self.wave, self.record), "no dip can be read")

    def test_short_wave(self):
        print("\ncommand line on a wave too short for the record", flush=True)
        write_wave(self.wave, make_wave(self.main_codes, self.diff_codes, end_edges=60))
        self.assertFails(run_post(self.wave, self.record), "rising clock edges")


if __name__ == "__main__":
    unittest.main()
