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
        print("comparing cells/murdac_core.spice with its writer", file=sys.stderr)
        done = subprocess.run([sys.executable, "scripts/core_netlist.py", "--check"], cwd=ROOT,
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)

    def test_instances(self):
        text = core_netlist.netlist()
        self.assertEqual(text.count(" murdac_unit\n"), 32)
        self.assertEqual(text.count(" murdac_diff_switch\n"), 14)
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
            if line.endswith(" murdac_diff_switch"):
                self.assertTrue(line.split()[-3:-1] == ["outn", "outp"], line)
            if line.endswith(" murdac_unit"):
                self.assertTrue(line.split()[-3:-1] == ["outp", "outn"], line)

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
        stale.write_text(core_netlist.netlist().replace("xunit5 ", "xunit55 "))
        done = subprocess.run([sys.executable, "scripts/core_netlist.py", "--check", "--output", str(stale)],
                              cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
