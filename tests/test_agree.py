"""Murdac agreement figure"""

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import agree  # noqa: E402
import dac_post  # noqa: E402

PERIOD = 160e-9
DELAY = 1.2e-9
TAU = 0.26e-9


def made_wave(levels_ua, tau=TAU, step=0.01e-9):
    """A dac waveform whose edges take tau times the mean level, in a 1 ns dip after each switching instant.

    Sample n holds levels_ua[n + 1], and levels_ua[0] is the level before the first edge.
    """
    levels = np.asarray(levels_ua, dtype=float) * 1e-6
    samples = levels.size - 1
    time = np.arange(0.0, (samples + 2) * PERIOD + 100e-9, step)
    clk = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    rst_n = np.where(time > 40e-9, 1.8, 0.0)

    # Clock rises at 0, 160 ns ... and samples switch at the falling edges after 160 ns
    falls = PERIOD + PERIOD / 2 + PERIOD * np.arange(samples)
    output = np.full(time.size, levels[0])
    for index, fall in enumerate(falls):
        output[time >= fall + DELAY] = levels[index + 1]
        level = 0.5 * (levels[index] + levels[index + 1])
        dip = (time >= fall + DELAY + 0.2e-9) & (time < fall + DELAY + 1.2e-9)
        output[dip] -= tau * level / 1e-9
    wave = {"time": time, "clk": clk, "rst_n": rst_n, "i_outp": 0.5 * output + 1e-3, "i_outn": -0.5 * output + 1e-3,
            "v_vdda": np.full(time.size, 1.8), "i_vdda": np.full(time.size, 1e-3)}
    return wave, -tau * 0.5 * (levels[:-1] + levels[1:]) * 1e15


class AgreementTest(unittest.TestCase):

    def test_known_worst_sample(self):
        print("\nagreement of a record with one sample 4 uA off", flush=True)
        transistors = np.array([-512.0, 0.0, 16.0, 511.5])
        model = np.array([-512.0, 0.0, 12.0, 511.5])
        results = agree.agreement(transistors, model)
        self.assertAlmostEqual(results["agree_lsb"], 0.125, places=9)
        self.assertEqual(results["agree_worst_sample"], 2)

    def test_sign_does_not_hide_the_worst(self):
        print("agreement with the larger difference negative, in both orders", flush=True)
        transistors = np.array([10.0, 20.0, 30.0])
        model = np.array([11.0, 20.0, 38.0])
        self.assertAlmostEqual(agree.agreement(transistors, model)["agree_lsb"], 0.25, places=9)
        self.assertAlmostEqual(agree.agreement(model, transistors)["agree_lsb"], 0.25, places=9)
        self.assertAlmostEqual(agree.agreement(transistors[::-1], model[::-1])["agree_lsb"], 0.25, places=9)

    def test_no_fit_is_taken(self):
        print("agreement of a record 2 % high reads the gain error, not zero", flush=True)
        model = np.linspace(-512.0, 512.0, 33)
        results = agree.agreement(1.02 * model, model)
        self.assertAlmostEqual(results["agree_lsb"], 0.02 * 512.0 / 32.0, places=9)

    def test_unequal_lengths_fail(self):
        print("agreement of 3 samples against 2 fails", flush=True)
        with self.assertRaises(agree.AgreeError):
            agree.agreement([1.0, 2.0, 3.0], [1.0, 2.0])

    def test_nan_fails(self):
        print("agreement with a NaN sample fails", flush=True)
        with self.assertRaises(agree.AgreeError):
            agree.agreement([1.0, float("nan")], [1.0, 2.0])


class EdgeChargeTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nedge charges of a made-up waveform of 12 samples", flush=True)
        cls.levels = [0.0, 32.0, 96.0, 480.0, 480.0, 256.0, -128.0, -480.0, -480.0, -64.0, 0.0, 16.0, 511.5]
        cls.wave, cls.expected = made_wave(cls.levels)

    def test_known_charges(self):
        charges, delay_ns = agree.transistor_edges(self.wave, 12)
        print(f"switching instant {delay_ns:.3f} ns, charges {np.round(charges, 1)} fC", flush=True)
        self.assertAlmostEqual(delay_ns, DELAY * 1e9, delta=0.02)
        self.assertAlmostEqual(charges[3], -0.26 * 480.0, delta=1.0, msg="480 uA held across the edge")
        np.testing.assert_allclose(charges, self.expected, atol=1.0)

    def test_model_against_the_waveform(self):
        charges, _ = agree.transistor_edges(self.wave, 12)
        exact = agree.edge_agreement(charges, self.expected)
        doubled = agree.edge_agreement(charges, 2 * self.expected)
        swapped = agree.edge_agreement(charges, -self.expected)
        rms = np.sqrt(np.mean(self.expected ** 2))
        print(f"agree_edge_fc: {exact['agree_edge_fc']:.2f} exact, {doubled['agree_edge_fc']:.1f} doubled, "
              f"{swapped['agree_edge_fc']:.1f} swapped, against {rms:.1f} fC rms", flush=True)
        self.assertLess(exact["agree_edge_fc"], 1.0)
        self.assertAlmostEqual(doubled["agree_edge_fc"], rms, delta=1.0)
        self.assertAlmostEqual(swapped["agree_edge_fc"], 2 * rms, delta=1.0)
        self.assertAlmostEqual(exact["edge_rms_fc"], rms, delta=1.0)

    def test_no_dip_reads_no_charge(self):
        wave, _ = made_wave(self.levels, tau=0.0)
        charges, _ = agree.transistor_edges(wave, 12)
        self.assertLess(np.abs(charges).max(), 0.5)

    def test_missing_clock_edge_fails(self):
        wave = dict(self.wave)
        clk = wave["clk"].copy()
        clk[(wave["time"] > 5 * PERIOD) & (wave["time"] < 6 * PERIOD)] = 1.8
        wave["clk"] = clk
        with self.assertRaises(dac_post.PostError):
            agree.transistor_edges(wave, 12)


class EdgeAgreementTest(unittest.TestCase):

    def test_known_rms(self):
        print("edge agreement of four edges", flush=True)
        results = agree.edge_agreement([-100.0, -50.0, 0.0, 10.0], [-97.0, -54.0, 3.0, 14.0])
        self.assertAlmostEqual(results["agree_edge_fc"], np.sqrt((9 + 16 + 9 + 16) / 4), places=9)
        self.assertAlmostEqual(results["agree_edge_mean_fc"], -1.5, places=9)

    def test_order_does_not_matter(self):
        first = agree.edge_agreement([1.0, -20.0, 7.0], [2.0, -10.0, 7.0])
        second = agree.edge_agreement([2.0, -10.0, 7.0], [1.0, -20.0, 7.0])
        self.assertAlmostEqual(first["agree_edge_fc"], second["agree_edge_fc"], places=12)
        self.assertAlmostEqual(first["agree_edge_mean_fc"], -second["agree_edge_mean_fc"], places=12)

    def test_bad_edges_fail(self):
        print("edge agreement of unequal or NaN records fails", flush=True)
        for transistors, model in (([1.0, 2.0], [1.0]), ([], []), ([1.0, float("nan")], [1.0, 2.0]),
                                   ([1.0, 2.0], [1.0, float("inf")])):
            with self.subTest(transistors=transistors, model=model):
                with self.assertRaises(agree.AgreeError):
                    agree.edge_agreement(transistors, model)


class ModelOutputTest(unittest.TestCase):

    def write(self, folder, text):
        path = pathlib.Path(folder) / "model.txt"
        path.write_text(text)
        return path

    def test_reads_total_current(self):
        print("\nreading the model's record", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "0 -512.0 -511.5 -511.0\n1 0.0 0.25 -0.25\n")
            total, edges = agree.load_model(path, 2)
            np.testing.assert_allclose(total, [-511.5, 0.25])
            np.testing.assert_allclose(edges, [80.0, -80.0])

    def test_missing_file_fails(self):
        print("reading a missing model record fails", flush=True)
        with self.assertRaises(agree.AgreeError):
            agree.load_model("/nonexistent/model.txt", 2)

    def test_short_file_fails(self):
        print("reading a model record one line short fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(agree.AgreeError):
                agree.load_model(self.write(folder, "0 1.0 1.0 1.0\n"), 2)

    def test_garbled_line_fails(self):
        print("reading a garbled model record fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            good = "0 1.0 1.0 1.0\n"
            for text in (good + "1 1.0 x 1.0\n", good + "2 1.0 1.0 1.0\n", good + "1 1.0 1.0\n",
                         good + "1 1.0 nan 1.0\n", good + "1 1.0 1.0 nan\n", good + "1 1.0 1.0 1.0 1.0\n"):
                with self.assertRaises(agree.AgreeError, msg=text):
                    agree.load_model(self.write(folder, text), 2)


class DeckTest(unittest.TestCase):

    def test_deck_takes_the_bench_netlist(self):
        print("\nbuilding the transient deck around a header and a netlist", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            header = folder / "header.spice"
            header.write_text(".temp 27\n.param vdd=1.8\n")
            deck = agree.transient_deck(header, folder / "cells.spice", folder)
            self.assertIn(f'.include "{folder / "cells.spice"}"', deck)
            self.assertIn(f'.include "{agree.CORE}"', deck)
            self.assertIn('sim_args=["./stimulus.vvp"]', deck)
            self.assertNotIn("$ROOT", deck)
            self.assertNotIn("../cells/murdac_core.spice", deck)
            self.assertLess(deck.index(".param vdd=1.8"), deck.index("murdac_core.spice"))
            self.assertTrue((folder / "stimulus.vvp").is_symlink())

    def test_short_record_ends_the_run_early(self):
        print("the transient deck of a 50-code record stops after its last sample", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            header = folder / "header.spice"
            header.write_text(".temp 27\n")
            stimulus = folder / "rotate.vvp"
            stimulus.write_text("")
            deck = agree.transient_deck(header, folder / "cells.spice", folder, stimulus, 50)
            self.assertIn("tran 1n 8500n 0 10n", deck)
            self.assertIn("meas tran vbp_v avg v(xcore.vbp) from=400n to=8400n", deck)
            self.assertNotIn("16.5u", deck)
            self.assertEqual((folder / "stimulus.vvp").resolve(), stimulus.resolve())
            full = agree.transient_deck(header, folder / "cells.spice", folder)
            self.assertIn("tran 1n 16500n 0 10n", full)

    def test_deck_without_its_run_line_fails(self):
        print("a dac deck whose run line has changed fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            header = folder / "header.spice"
            header.write_text(".temp 27\n")
            changed = folder / "dac.sp"
            changed.write_text(agree.DECK.read_text().replace("tran 1n 16.5u 0 10n", "tran 1n 20u 0 10n"))
            with mock.patch.object(agree, "DECK", changed):
                with self.assertRaisesRegex(agree.AgreeError, "tran"):
                    agree.transient_deck(header, folder / "cells.spice", folder)

    def test_modes_name_their_players_and_records(self):
        print("each mode plays its own code player and record", flush=True)
        self.assertEqual(agree.MODES["fixed"], (0, "dac_stimulus.vvp", "record.txt"))
        self.assertEqual(agree.MODES["rotate"][0], 1)
        self.assertEqual(agree.MODES["dwa"][0], 2)
        self.assertEqual(agree.MODES["rotate"][2], "record50.txt")

    def test_command_without_signoff_fails(self):
        print("running the bench outside signoff fails", flush=True)
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "agree.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_DIR", done.stderr)

    def test_failed_transient_fails(self):
        print("a transient whose log holds an error fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            header = folder / "header.spice"
            header.write_text(".temp 27\n")

            def fake_ngspice(command, **options):
                return subprocess.CompletedProcess(command, 0, "Error: unknown subckt: murdac_core\n", "")

            with mock.patch.object(agree, "STIMULUS", folder / "stimulus_source.vvp"):
                (folder / "stimulus_source.vvp").write_text("")
                with mock.patch.object(agree.model_blocks.subprocess, "run", fake_ngspice):
                    with self.assertRaises(agree.AgreeError):
                        agree.run_transient(header, folder / "cells.spice", folder)

    def test_aborted_transient_fails(self):
        print("a transient that stops with too small a time step fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            header = folder / "header.spice"
            header.write_text(".temp 27\n")

            def fake_ngspice(command, **options):
                return subprocess.CompletedProcess(command, 0, "doAnalyses: TRAN:  Timestep too small\n", "")

            with mock.patch.object(agree, "STIMULUS", folder / "stimulus_source.vvp"):
                (folder / "stimulus_source.vvp").write_text("")
                with mock.patch.object(agree.model_blocks.subprocess, "run", fake_ngspice):
                    with self.assertRaises(agree.AgreeError):
                        agree.run_transient(header, folder / "cells.spice", folder)


if __name__ == "__main__":
    unittest.main()
