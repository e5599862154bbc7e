"""Tests of the switching bench's run in loose and tight stretches"""

import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/switching.sp"
FIRST = "option trtol=7 chgtol=1e-12"
LAST = "* levels for the measures"
TIGHT = "option trtol=1 chgtol=1e-14"
STOP_NS = 1290.0

# Falling clock edges that the quads and the one cell are measured at, and the
# rising edges before the one cell's, which must run tight too
MEASURED_NS = [410.0 + 160.0 * index for index in range(6)]
ONE_CELL_RISING_NS = [330.0, 490.0]
WINDOW_NS = (-5.0, 70.0)

RC_DECK = """Clocked RC through the switching bench's run
vclk clk 0 pulse(0 1.8 10n 0.3n 0.3n 79.7n 160n)
r1 clk out 1k
c1 out 0 1p
.tran 10p 1290n 0 2n
.options trtol=1 reltol=1e-4
{dot}
.control
set num_threads=1
{run}
meas tran fall_at when v(out)=0.9 td=1045n fall=1
meas tran late find v(out) at=1280n
quit
.endc
.end
"""


def log(message):
    print(f"test_switching_run: {message}", file=sys.stderr, flush=True)


def run_block():
    lines = BENCH.read_text().splitlines()
    return lines[lines.index(FIRST):lines.index(LAST)]


def nanoseconds(text):
    match = re.fullmatch(r"([0-9.]+)n", text)
    if not match:
        raise ValueError(f"{text} is not a time in ns")
    return float(match[1])


def tight_stretches(block):
    """(start, stop) in ns of every stretch that the block runs at the tight tolerances."""
    lines = [line.strip() for line in block if line.strip()]
    first = next(line for line in lines if line.startswith("stop when time > "))
    loop = next(line for line in lines if line.startswith("foreach stop_time "))
    if lines[0] != FIRST or lines[-1] != "resume":
        raise ValueError("the block does not start loose and end with a resume")

    # Follow the block: loose to the first stop, alternating from tight in the loop, then its last option
    start, stretches = nanoseconds(first.split()[-1]), []
    for index, stop in enumerate(nanoseconds(word) for word in loop.split()[2:]):
        if index % 2 == 0:
            stretches.append((start, stop))
        start = stop
    if lines[-2] == TIGHT:
        stretches.append((start, STOP_NS))
    return stretches


def simulate(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figure(text, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not match:
        raise AssertionError(f"no {name} in the log")
    return float(match[1])


class ScheduleTest(unittest.TestCase):

    def test_measured_edges_run_tight(self):
        stretches = tight_stretches(run_block())
        log(f"tight stretches {stretches} ns")
        for edge in MEASURED_NS:
            with self.subTest(edge=edge):
                low, high = edge + WINDOW_NS[0], edge + WINDOW_NS[1]
                self.assertTrue(any(start <= low and high <= stop for start, stop in stretches),
                                f"the window {low} to {high} ns does not run tight")
        for edge in ONE_CELL_RISING_NS:
            with self.subTest(edge=edge):
                self.assertTrue(any(start < edge < stop for start, stop in stretches),
                                f"the one cell's rising edge at {edge} ns does not run tight")

    def test_warm_up_runs_loose(self):
        stretches = tight_stretches(run_block())
        log(f"first tight stretch from {stretches[0][0]} ns")
        self.assertGreaterEqual(stretches[0][0], 250.0 + WINDOW_NS[1])

    def test_schedule_reader_sees_a_loose_window(self):
        block = run_block()
        loop = next(index for index, line in enumerate(block) if line.strip().startswith("foreach stop_time "))
        block[loop] = "foreach stop_time 400n 725n 800n 885n 960n 1045n 1120n 1205n"
        stretches = tight_stretches(block)
        log(f"with a stop at 400 ns, tight stretches {stretches} ns")
        self.assertFalse(any(start <= 405.0 and 480.0 <= stop for start, stop in stretches))


class RunTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on PATH")

    def test_run_reaches_the_end_as_one_run_does(self):
        log("clocked RC through the bench's stops and through one plain run")
        stopped = simulate(RC_DECK.format(dot="", run="\n".join(run_block())))
        plain = simulate(RC_DECK.format(dot="", run="run"))
        self.assertNotRegex(stopped, r"(?im)^\s*error")
        self.assertEqual(len(re.findall(r"condition met: stop", stopped)), 9)
        fall_stopped, fall_plain = figure(stopped, "fall_at"), figure(plain, "fall_at")
        log(f"falling crossing after 1045 ns at {fall_stopped:.7e} s, one run {fall_plain:.7e} s")
        self.assertAlmostEqual(fall_stopped, fall_plain, delta=1e-12)
        self.assertLess(abs(figure(stopped, "late")), 1e-3)

    def test_dot_measure_is_taken_at_the_first_stop(self):
        log("a dot measure after the first stop fails, so the bench keeps its measures in the control block")
        text = simulate(RC_DECK.format(dot=".meas tran settled find v(out) at=480n", run="\n".join(run_block())))
        self.assertRegex(text, r"(?i)measure\s+settled\b.*out of interval")


if __name__ == "__main__":
    unittest.main()
