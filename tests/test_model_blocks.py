"""Tests of the Murdac model's block runs"""

import math
import os
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
EDGES_LOG = ROOT / "tests" / "cases" / "switching" / "edges.log"
sys.path.insert(0, str(ROOT / "tools"))

import model_blocks  # noqa: E402
import murdac_model  # noqa: E402
from murdac_model import ModelError  # noqa: E402


def log(message):
    print(f"test_model_blocks: {message}", flush=True)


def known_currents():
    """Distinct currents for every printed name, so that a swapped index or side shows."""
    currents = {}
    for unit in range(32):
        currents[f"unit_source_{unit}"] = 8.0 + 0.001 * unit
        currents[f"unit_sink_{unit}"] = 7.9 - 0.001 * unit
    for offset, element in enumerate("ab"):
        for bit in range(7):
            currents[f"{element}_source_{bit}"] = 0.125 * 2 ** bit * (1 + 0.01 * offset) + 0.0001 * bit
            currents[f"{element}_sink_{bit}"] = 0.125 * 2 ** bit * (1 - 0.01 * offset) - 0.0001 * bit
    currents["dummy"] = -0.0123
    return currents


def printed_log(currents, skip=(), replace=None):
    """Text as ngspice prints the DC deck's vectors, with its usual chatter around them."""
    lines = ["Circuit: murdac model block currents", "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    for name, value in currents.items():
        if name in skip:
            continue
        text = (replace or {}).get(name, f"{value:.10e}")
        lines.append(f"{name} = {text}")
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def subckt_ports(path, name):
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(rf"(?m)^\.subckt {name} (.*)$", text)
    return match[1].split()


class DcDeckTest(unittest.TestCase):

    def test_deck_senses_every_output(self):
        log("DC deck")
        deck = model_blocks.dc_deck("/x/header.spice", "/x/cells.spice")
        self.assertTrue(deck.startswith("Murdac model block currents\n"), "a deck's first line is its title")
        self.assertIn('.include "/x/header.spice"', deck)
        self.assertIn('.include "/x/cells.spice"', deck)
        self.assertIn("set num_threads=1", deck)
        self.assertIn("iref vdda iref dc 8u\nxbias vdda 0 iref 0 vbp vbn vbpc vbnc murdac_bias\n", deck)
        self.assertEqual(len(re.findall(r"(?m)^xunit\d+ vdda 0 vbpc vbnc sw swn pu\d+ nu\d+ op\d+ on\d+ murdac_unit_switch$", deck)), 32)
        self.assertIn("xunit7 vdda 0 vbpc vbnc sw swn pu7 nu7 op7 on7 murdac_unit_switch", deck)
        units = re.search(r"(?ms)^xunits (.*?) murdac_unit_array$", deck)[1].replace("\n+", " ").split()
        self.assertEqual(units, ["vdda", "0", "vbp", "vbn", *[f"pu{k}" for k in range(32)], *[f"nu{k}" for k in range(32)]])
        self.assertNotIn("riref", deck)
        for name in model_blocks.DC_NAMES:
            self.assertIn(f"print {name}\n", deck)

        # Each element output of the array lands on the net of its own name
        instance = re.search(r"(?ms)^xarray (.*?) murdac_diff_array$", deck)[1].replace("\n+", " ").split()
        ports = subckt_ports(ROOT / "cells" / "murdac_diff_array.spice", "murdac_diff_array")
        self.assertEqual(len(instance), len(ports))
        for port, net in zip(ports, instance):
            expected = {"vssa": "0"}.get(port, port)
            self.assertEqual(net, expected, f"array port {port} is wired to {net}")

        # Sources and sinks are both sensed so that their currents read positive
        self.assertIn("vsp7 op7 mid 0\nvsn7 mid on7 0", deck)
        self.assertIn("xswb3 vdda 0 vbpc vbnc sw swn pb3 nb3 spb3 snb3 murdac_unit_switch\nvspb3 spb3 mid 0\nvsnb3 mid snb3 0", deck)
        self.assertIn("let unit_sink_7 = i(vsn7)*1e6", deck)
        self.assertIn("let b_source_3 = i(vspb3)*1e6", deck)

    def test_instances_match_their_cells(self):
        # Each block's instance line is written in one place, with the ports of its cell
        source = (ROOT / "tools" / "model_blocks.py").read_text()
        self.assertEqual(source.count(' murdac_bias"'), 1)
        self.assertEqual(source.count(' murdac_unit_switch"'), 1)
        self.assertEqual(source.count('"murdac_unit_array"'), 1)
        bias = model_blocks.bias_instance().split()[1:-1]
        switch = model_blocks.switch_instance("xunit", "sw", "swb", "p", "n", "outp", "outn").split()[1:-1]
        array = model_blocks.array_instance(["p"] * 32, ["n"] * 32).replace("\n+", " ").split()[1:-1]
        self.assertEqual(len(bias), len(subckt_ports(ROOT / "cells" / "murdac_bias.spice", "murdac_bias")))
        self.assertEqual(len(switch), len(subckt_ports(ROOT / "cells" / "murdac_unit_switch.spice", "murdac_unit_switch")))
        self.assertEqual(len(array), len(subckt_ports(ROOT / "cells" / "murdac_unit_array.spice", "murdac_unit_array")))

    def test_bias_noise_deck(self):
        log("bias noise deck at full scale and mid code")
        deck = model_blocks.bias_noise_deck("/x/header.spice", "/x/cells.spice")
        bench = (ROOT / "benches" / "bias_noise.sp").read_text().split("\n")
        self.assertTrue(deck.startswith("Murdac model bias noise run\n"))
        self.assertLess(deck.index('.include "/x/header.spice"'), deck.index(".control"))
        self.assertIn('.include "/x/cells.spice"', deck)
        self.assertNotIn(bench[0], deck, "the bench's title line is replaced")
        self.assertTrue(deck.endswith("\n".join(bench[1:])))

        # The bench keeps what the block runs read: settle low, the steering and both spectra
        self.assertIn("xbias vdda 0 iref 0 vbp vbn vbpc vbnc murdac_bias\n", deck)
        self.assertIn("option sparse", deck)
        self.assertIn("print full_steered_ua", deck)
        self.assertIn("print mid_steered_ua", deck)
        for name in model_blocks.BIAS_SPECTRA:
            self.assertIn(f"wrdata {name} onoise_spectrum", deck)
        fixed = re.findall(r"(?m)^xunit\d+ vdda 0 vbpc vbnc sw swn pu\d+ nu\d+ outp outn murdac_unit_switch$", deck)
        moved = re.findall(r"(?m)^xunit\d+ vdda 0 vbpc vbnc upper uppern pu\d+ nu\d+ outp outn murdac_unit_switch$", deck)
        self.assertEqual((len(fixed), len(moved)), (16, 16))
        self.assertIn("rlp outp mid 100 noisy=0", deck)

    def test_missing_bias_noise_deck_fails(self):
        with self.assertRaisesRegex(ModelError, "cannot read the bias noise deck"):
            model_blocks.bias_noise_deck("/x/header.spice", "/x/cells.spice", deck="/nonexistent/bias_noise.sp")

    def test_switching_deck(self):
        deck = model_blocks.switching_deck("/x/header.spice", "/x/cells.spice")
        bench = (ROOT / "benches" / "switching.sp").read_text().split("\n")
        self.assertTrue(deck.startswith("Murdac model switching run\n"))
        self.assertLess(deck.index('.include "/x/header.spice"'), deck.index(bench[2]))
        self.assertIn('.include "/x/cells.spice"', deck)
        self.assertNotIn(bench[0], deck, "the bench's title line is replaced")
        self.assertTrue(deck.endswith("\n".join(bench[1:])))

    def test_missing_switching_deck_fails(self):
        with self.assertRaisesRegex(ModelError, "cannot read the switching deck"):
            model_blocks.switching_deck("/x/header.spice", "/x/cells.spice", deck="/nonexistent/switching.sp")

    def test_noise_deck(self):
        deck = model_blocks.noise_deck("/x/header.spice", "/x/cells.spice", "spectrum.txt")
        self.assertTrue(deck.startswith("Murdac model unit noise\n"))
        self.assertIn("option sparse", deck)
        self.assertIn("set num_threads=1", deck)
        self.assertIn("rlp outp mid 100 noisy=0", deck)
        self.assertIn("wrdata spectrum.txt onoise_spectrum", deck)
        self.assertEqual(deck.count("murdac_unit_switch\n"), 1)
        self.assertEqual(deck.count(" murdac_unit_array\n"), 1)
        self.assertIn("xunit vdda 0 vbpc vbnc sw swn pd nd outp outn murdac_unit_switch", deck)


class CurrentParseTest(unittest.TestCase):

    def test_currents_land_in_their_places(self):
        log("parsing the DC run")
        currents = known_currents()
        weights = model_blocks.parse_currents(printed_log(currents))
        self.assertAlmostEqual(weights["unit_source"][5], currents["unit_source_5"], places=9)
        self.assertAlmostEqual(weights["unit_sink"][31], currents["unit_sink_31"], places=9)
        self.assertAlmostEqual(weights["a_source"][6], currents["a_source_6"], places=9)
        self.assertAlmostEqual(weights["b_sink"][0], currents["b_sink_0"], places=9)
        self.assertAlmostEqual(weights["dummy"], -0.0123, places=9)
        self.assertEqual(len(weights["unit_source"]), 32)
        self.assertEqual(len(weights["b_source"]), 7)

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(ModelError, "printed no b_sink_4"):
            model_blocks.parse_currents(printed_log(known_currents(), skip={"b_sink_4"}))

    def test_garbled_value_fails(self):
        for text, message in (("8.1e-00x", "not a number"), ("nan", "printed unit_sink_3 = nan"),
                              ("-1.0e-03", "does not carry its current")):
            with self.subTest(value=text):
                with self.assertRaisesRegex(ModelError, message):
                    model_blocks.parse_currents(printed_log(known_currents(), replace={"unit_sink_3": text}))

    def test_steered_check(self):
        self.assertAlmostEqual(model_blocks.check_steered("unit_steered_ua = 1.6178e+01\n"), 16.178)
        self.assertAlmostEqual(model_blocks.check_steered("code_steered_ua = 5.12e+02\n", "code_steered_ua", 512.0, 256.0),
                               512.0)
        with self.assertRaisesRegex(ModelError, "not about 0 uA"):
            model_blocks.check_steered("code_steered_ua = 1.6e+01\n", "code_steered_ua", 0.0, 8.0)
        for text, message in (("unit_steered_ua = 2.0e-03\n", "not steered"), ("nothing\n", "printed no"),
                              ("unit_steered_ua = x\n", "printed unit_steered_ua = x")):
            with self.subTest(text=text):
                with self.assertRaisesRegex(ModelError, message):
                    model_blocks.check_steered(text)


class FlickerTest(unittest.TestCase):

    def test_known_flicker(self):
        log("reading the unit's sink and source flicker noise")
        flicker = model_blocks.unit_flicker("unit_sink_flicker_na = 1.335e-01\nunit_source_flicker_na = 2.7e-01\n")
        self.assertEqual(flicker, {"unit_sink_flicker_na": 0.1335, "unit_source_flicker_na": 0.27})

    def test_bad_flicker_fails(self):
        log("a missing, garbled or negative flicker figure fails")
        for text, message in (("unit_sink_flicker_na = 1.3e-01\n", "unit_source_flicker_na"),
                              ("unit_sink_flicker_na = x\nunit_source_flicker_na = 0.2\n", "not a number"),
                              ("unit_sink_flicker_na = -0.1\nunit_source_flicker_na = 0.2\n", "outside")):
            with self.subTest(text=text):
                with self.assertRaisesRegex(ModelError, message):
                    model_blocks.unit_flicker(text)


class EdgeParseTest(unittest.TestCase):

    def test_stand_in_log(self):
        log(f"parsing {EDGES_LOG.name}")
        edges = model_blocks.parse_edges(EDGES_LOG.read_text())
        self.assertEqual(edges, {"quad_loss_main_ns": 0.003412, "quad_loss_msb_ns": 0.004025,
                                 "quad_loss_lsb_ns": 0.01863, "quad_charge_main_fc": -0.231,
                                 "quad_charge_msb_fc": 0.107, "quad_charge_lsb_fc": -0.044})

    def test_every_missing_term_fails(self):
        lines = EDGES_LOG.read_text().splitlines()
        for name in murdac_model.EDGE_NAMES:
            with self.subTest(term=name):
                text = "\n".join(line for line in lines if not line.strip().startswith(name))
                with self.assertRaisesRegex(ModelError, f"printed no {name}, so the model has no edge terms"):
                    model_blocks.parse_edges(text)

    def test_garbled_term_fails(self):
        text = EDGES_LOG.read_text()
        for old, new, message in (("1.07000e-01", "1.07000e-0x", "not a number"), ("1.07000e-01", "nan", "= nan"),
                                  ("3.41200e-03", "3.41200e+00", "unit is wrong")):
            with self.subTest(value=new):
                with self.assertRaisesRegex(ModelError, message):
                    model_blocks.parse_edges(text.replace(old, new))


class BiasNoiseTest(unittest.TestCase):

    def test_known_common_term(self):
        # 32 units of 5 pA each, against a common term of 2 pA per unit with a 1 kHz corner
        frequency = 10 ** np.arange(1.0, 7.01, 0.1)
        unit = np.full(frequency.size, 5e-12)
        common = 2e-12 * np.sqrt(1 + 1e3 / frequency)
        full = np.sqrt(32 * unit ** 2 + (32 * common) ** 2)
        mid = np.sqrt(32) * unit
        inside, density = model_blocks.bias_density((frequency, full), (frequency, mid))
        self.assertTrue(np.all(inside >= 2.0) and np.all(inside <= 20e3))
        np.testing.assert_allclose(density, common[(frequency >= 2.0) & (frequency <= 20e3)], rtol=1e-9)
        floor, corner = model_blocks.fit_noise(inside, density, band=model_blocks.BIAS_FIT_HZ)
        self.assertAlmostEqual(floor / 2e-12, 1.0, places=6)
        self.assertAlmostEqual(corner / 1e3, 1.0, places=6)

    def test_quieter_full_scale_fails(self):
        frequency = 10 ** np.arange(1.0, 7.01, 0.1)
        mid = np.full(frequency.size, 30e-12)
        full = mid.copy()
        full[frequency > 1e3] *= 0.99
        with self.assertRaisesRegex(ModelError, "not above the mid-code noise"):
            model_blocks.bias_density((frequency, full), (frequency, mid))

    def test_unlike_frequencies_fail(self):
        frequency = 10 ** np.arange(1.0, 7.01, 0.1)
        density = np.full(frequency.size, 30e-12)
        with self.assertRaisesRegex(ModelError, "do not share their frequencies"):
            model_blocks.bias_density((frequency, density), (frequency[:-1], density[:-1]))


class BandShapeTest(unittest.TestCase):

    BAND = (20.0, 20e3)

    @staticmethod
    def grid():
        return 20.0 * 10 ** np.arange(0.0, 3.01, 0.1)

    def test_white_density_keeps_its_floor(self):
        floor, corner = model_blocks.band_shape(self.grid(), np.full(31, 2e-12), self.BAND)
        self.assertAlmostEqual(floor / 2e-12, 1.0, places=9)
        self.assertAlmostEqual(corner, 0.0, delta=1e-6)

    def test_filtered_density_keeps_its_band_power(self):
        # a density falling as 1/f from 2 pA at 20 Hz onto a 0.1 pA floor
        log("band shape of a filtered bias")
        frequency = self.grid()
        density = np.sqrt((2e-12 * 20.0 / frequency) ** 2 + 0.1e-12 ** 2)
        floor, corner = model_blocks.band_shape(frequency, density, self.BAND)
        self.assertAlmostEqual(floor / density[-1], 1.0, places=12)
        power = (2e-12 * 20.0) ** 2 * (1 / 20.0 - 1 / 20e3) + 0.1e-12 ** 2 * (20e3 - 20.0)
        self.assertAlmostEqual(model_blocks.fitted_rms(floor, corner, 20.0, 20e3) ** 2 / power, 1.0, places=2)
        expected = (power / density[-1] ** 2 - (20e3 - 20.0)) / math.log(1000)
        self.assertAlmostEqual(corner / expected, 1.0, delta=0.02)

        # doubling the low-frequency part raises the corner, never the floor
        louder = np.sqrt((4e-12 * 20.0 / frequency) ** 2 + 0.1e-12 ** 2)
        floor_louder, corner_louder = model_blocks.band_shape(frequency, louder, self.BAND)
        self.assertAlmostEqual(floor_louder / floor, 1.0, places=2)
        self.assertGreater(corner_louder, 3 * corner)

    def test_rising_density_gets_a_white_floor_of_its_power(self):
        # S = 1e-30 f gives 0.5e-30 (20e3^2 - 20^2) over the band
        frequency = self.grid()
        density = 1e-15 * np.sqrt(frequency)
        floor, corner = model_blocks.band_shape(frequency, density, self.BAND)
        self.assertEqual(corner, 0.0)
        self.assertAlmostEqual(floor ** 2 * (20e3 - 20.0) / (0.5e-30 * (20e3 ** 2 - 20.0 ** 2)), 1.0, places=9)

    def test_power_law_steps_are_exact(self):
        frequency = self.grid()
        for slope, power in ((0, 19980.0), (-1, math.log(1000)), (-2, 1 / 20.0 - 1 / 20e3)):
            with self.subTest(slope=slope):
                density = np.sqrt(frequency ** slope)
                self.assertAlmostEqual(model_blocks.power_law_power(frequency, density) / power, 1.0, places=9)

    def test_bad_densities_fail(self):
        frequency = self.grid()
        with self.assertRaisesRegex(ModelError, "holds 2 points"):
            model_blocks.band_shape(np.array([30.0, 40.0, 5e5]), np.full(3, 1e-12), self.BAND)
        for value in (0.0, -1e-12, float("nan")):
            with self.subTest(value=value):
                density = np.full(31, 1e-12)
                density[7] = value
                with self.assertRaisesRegex(ModelError, "not a positive number"):
                    model_blocks.band_shape(frequency, density, self.BAND)

    def test_short_spectrum_fails(self):
        # the model's band starts at 2 Hz, and this spectrum at 20 Hz
        with self.assertRaisesRegex(ModelError, "spans 20 to 20000 Hz, not 2 to 20000 Hz"):
            model_blocks.band_shape(self.grid(), np.full(31, 1e-12))


class NoiseFitTest(unittest.TestCase):

    @staticmethod
    def grid():
        return 10 ** np.arange(1.0, 7.01, 0.1)

    def test_known_floor_and_corner(self):
        for floor, corner in ((1e-12, 5e3), (3e-12, 200.0), (0.5e-12, 40e3)):
            with self.subTest(floor=floor, corner=corner):
                frequency = self.grid()
                density = floor * np.sqrt(1 + corner / frequency)
                fitted_floor, fitted_corner = model_blocks.fit_noise(frequency, density)
                log(f"floor {floor:.3g} corner {corner:g}: fitted {fitted_floor:.4g}, {fitted_corner:.5g}")
                self.assertAlmostEqual(fitted_floor / floor, 1.0, places=6)
                self.assertAlmostEqual(fitted_corner / corner, 1.0, places=6)

    def test_white_spectrum_has_no_corner(self):
        floor, corner = model_blocks.fit_noise(self.grid(), np.full(61, 2e-12))
        self.assertAlmostEqual(floor, 2e-12, delta=1e-18)
        self.assertAlmostEqual(corner, 0.0, delta=1e-6)

    def test_rising_spectrum_fails(self):
        frequency = self.grid()
        with self.assertRaisesRegex(ModelError, "not a white floor"):
            model_blocks.fit_noise(frequency, 1e-15 * frequency)

    def test_too_few_points_fail(self):
        with self.assertRaisesRegex(ModelError, "holds 2 points"):
            model_blocks.fit_noise(np.array([5e5, 1e6, 5e6]), np.full(3, 1e-12))

    def test_band_rms_of_a_white_floor(self):
        frequency = 10 ** np.arange(1.0, 7.01, 0.01)
        rms = model_blocks.band_rms(frequency, np.full(frequency.size, 1e-12), 20.0, 20e3)
        self.assertAlmostEqual(rms / (1e-12 * math.sqrt(20e3 - 20)), 1.0, delta=0.01)

    def test_fitted_rms(self):
        expected = 1e-12 * math.sqrt(19980 + 5e3 * math.log(1000))
        self.assertAlmostEqual(model_blocks.fitted_rms(1e-12, 5e3, 20.0, 20e3) / expected, 1.0, places=12)


class SpectrumFileTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="murdac_blocks_"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def test_spectrum_reads_in_current(self):
        rows = "".join(f" {10 ** (1 + k / 10):.6e}  {2e-10:.6e}\n" for k in range(20))
        frequency, density = model_blocks.read_spectrum(self.write("good.txt", rows))
        self.assertEqual(frequency.size, 20)
        self.assertAlmostEqual(density[3], 2e-12, delta=1e-20)

    def test_bad_spectra_fail(self):
        good = [f"{10 ** (1 + k / 10):.6e} 1e-10" for k in range(20)]
        cases = {
            "missing": (None, "cannot read noise spectrum"),
            "short": (good[:5], "has 5 points"),
            "letters": (good[:3] + ["1e3 abc"] + good[4:], "not a number"),
            "columns": (good[:3] + ["1e3 1e-10 5"] + good[4:], "not a number|two finite columns"),
            "order": (good[:3] + [good[5]] + good[4:], "rising frequency"),
        }
        for name, (lines, message) in cases.items():
            with self.subTest(case=name):
                path = self.folder / name if lines is None else self.write(name, "\n".join(lines) + "\n")
                with self.assertRaisesRegex(ModelError, message):
                    model_blocks.read_spectrum(path)


class FigureTest(unittest.TestCase):

    def test_ideal_weights_give_unity_ratios(self):
        weights = murdac_model.ideal_weights()
        figures = model_blocks.figures(weights, 1e-12, 5e3, 0.2e-9, 0.1e-9)
        self.assertAlmostEqual(figures["unit_mean_ua"], 8.0)
        self.assertAlmostEqual(figures["bias_noise_fs_na"], 3.2)
        self.assertAlmostEqual(figures["unit_sigma_pct"], 0.0)
        for element in "ab":
            self.assertAlmostEqual(figures[f"diff_msb_ratio_{element}"], 1.0)
            self.assertAlmostEqual(figures[f"diff_gain_{element}"], 1.0)
        self.assertAlmostEqual(figures["dac_noise_na"] / figures["unit_noise_fit_na"], 6.0)
        self.assertAlmostEqual(figures["noise_floor_pa"], 1.0)

    def test_a_large_msb_raises_its_ratio_and_gain(self):
        weights = murdac_model.ideal_weights()
        weights["b_source"][6] = 9.0
        figures = model_blocks.figures(weights, 1e-12, 5e3, 0.2e-9, 0.1e-9)
        self.assertAlmostEqual(figures["diff_msb_ratio_b"], 17.0 / 16.0)
        self.assertAlmostEqual(figures["diff_gain_b"], (31.75 + 1.0) / 31.75)
        self.assertAlmostEqual(figures["diff_msb_ratio_a"], 1.0)

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaisesRegex(ModelError, "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER not set"):
                model_blocks.block_runs(Path("weights.txt"), Path("edges.txt"))


if __name__ == "__main__":
    unittest.main()
