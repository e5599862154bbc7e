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


class ModelOutputTest(unittest.TestCase):

    def write(self, folder, text):
        path = pathlib.Path(folder) / "model.txt"
        path.write_text(text)
        return path

    def test_reads_total_current(self):
        print("\nreading the model's record", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "0 -512.0 -511.5\n1 0.0 0.25\n")
            np.testing.assert_allclose(agree.load_model(path, 2), [-511.5, 0.25])

    def test_missing_file_fails(self):
        print("reading a missing model record fails", flush=True)
        with self.assertRaises(agree.AgreeError):
            agree.load_model("/nonexistent/model.txt", 2)

    def test_short_file_fails(self):
        print("reading a model record one line short fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(agree.AgreeError):
                agree.load_model(self.write(folder, "0 1.0 1.0\n"), 2)

    def test_garbled_line_fails(self):
        print("reading a garbled model record fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            for text in ("0 1.0 1.0\n1 1.0 x\n", "0 1.0 1.0\n2 1.0 1.0\n", "0 1.0 1.0\n1 1.0\n", "0 1.0 1.0\n1 1.0 nan\n"):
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
