"""Core netlist tests."""

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import core_netlist  # noqa: E402


class CoreNetlistTest(unittest.TestCase):

    def test_committed_file_is_current(self):
        print("comparing cells/murdac_core.spice and cells/murdac_unit_array.spice with their writer", file=sys.stderr)
        done = subprocess.run([sys.executable, "scripts/core_netlist.py", "--check"], cwd=ROOT,
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)

    def test_instances(self):
        text = core_netlist.netlist()
        self.assertEqual(text.count(" murdac_unit_array\n"), 1)
        self.assertEqual(text.count(" murdac_unit_switch\n"), 46)
        self.assertEqual(text.count(" murdac_latch\n"), 46)
        self.assertEqual(text.count(" murdac_driver\n"), 46)

    def test_settle_follows_iref(self):
        # settle sits right after iref on the core and on the bias alike
        self.assertEqual(core_netlist.ports()[:5], ["vdda", "vssa", "iref", "settle", "clk"])
        bias = [line for line in core_netlist.netlist().splitlines() if line.endswith(" murdac_bias")]
        self.assertEqual(bias, ["xbias vdda vssa iref settle vbp vbn vbpc vbnc murdac_bias"])

    def test_diff_switches_cross(self):
        # the DIFF-DAC subtracts, so its switches see outn where a unit sees outp
        for line in core_netlist.netlist().splitlines():
            if line.startswith("xswd") and line.endswith(" murdac_unit_switch"):
                self.assertTrue(line.split()[-3:-1] == ["outn", "outp"], line)
            elif line.endswith(" murdac_unit_switch"):
                self.assertTrue(line.split()[-3:-1] == ["outp", "outn"], line)

    def test_units_reach_their_switches(self):
        # unit k's drains in the array are the drains of switch cell k
        text = core_netlist.netlist()
        start = text.index("xunits ")
        units = text[start:text.index(" murdac_unit_array", start)].replace("\n+", " ").split()[1:]
        self.assertEqual(units[:4], ["vdda", "vssa", "vbp", "vbn"])
        for k in (0, 5, 31):
            switch = next(line for line in text.splitlines() if line.startswith(f"xsw{k} "))
            self.assertEqual(switch.split()[7:9], [units[4 + k], units[36 + k]])

    def test_array_units(self):
        text = core_netlist.array_netlist()
        self.assertEqual(text.count(" sky130_fd_pr__pfet_01v8 w=0.86 l=1.1 m=64 mult=64\n"), 32)
        self.assertEqual(text.count(" sky130_fd_pr__nfet_01v8 w=1.0 l=1.6 m=64 mult=64\n"), 32)
        self.assertEqual(text.count(" sky130_fd_pr__res_high_po w=1.41 l=90\n"), 32)
        self.assertEqual(text.count(" sky130_fd_pr__res_high_po w=0.69 l=93\n"), 32)
        self.assertIn("xmp7 p7 vbp sp7 vdda ", text)
        self.assertIn("xmn7 n7 vbn sn7 vssa ", text)

    def test_nets_are_unique_per_bit(self):
        nets = {}
        for line in core_netlist.netlist().splitlines():
            if line.endswith(" murdac_driver"):
                for net in line.split()[3:7]:
                    self.assertNotIn(net, nets, f"{net} is driven twice")
                    nets[net] = line

    def test_check_fails_on_a_stale_file(self):
        stale = ROOT / "build" / "stale_core.spice"
        stale.parent.mkdir(exist_ok=True)
        stale.write_text(core_netlist.netlist().replace("xsw5 ", "xsw55 "))
        done = subprocess.run([sys.executable, "scripts/core_netlist.py", "--check", "--output", str(stale)],
                              cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("stale_core.spice differs", done.stderr)

    def test_check_fails_on_a_stale_array(self):
        stale = ROOT / "build" / "stale_array.spice"
        stale.parent.mkdir(exist_ok=True)
        stale.write_text(core_netlist.array_netlist().replace("l=90", "l=81", 1))
        done = subprocess.run([sys.executable, "scripts/core_netlist.py", "--check", "--array-output", str(stale)],
                              cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("stale_array.spice differs", done.stderr)

if __name__ == "__main__":
    unittest.main()
