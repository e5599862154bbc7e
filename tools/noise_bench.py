#!/usr/bin/env python3
"""Murdac output noise at mid code"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_deck  # noqa: E402
import model_blocks  # noqa: E402
from murdac_model import ModelError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOAD_DECK = ROOT / "benches" / "noise_load.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
STATE_LINE = re.compile(r"^\.ic\s+(v\([^)]+\))\s*=\s*(\S+)\s*$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FIGURES = ("main_units_on", "diffa_code", "diffb_code", "latch_errors", "mid_current_ua",
           "noise_na", "noise_a_na", "dr_a_db")


class NoiseError(Exception):
    pass


def nodesets(ic_text):
    """The .ic lines that ngspice's wrnodev wrote, as .nodeset lines."""
    lines = []
    for number, line in enumerate(ic_text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = STATE_LINE.match(line.strip())
        if not match:
            raise NoiseError(f"node state line {number} is not '.ic v(NODE) = VALUE': {line!r}")
        try:
            float(match[2])
        except ValueError:
            raise NoiseError(f"node state line {number} holds no number: {line!r}")
        lines.append(f".nodeset {match[1]}={match[2]}")
    if not lines:
        raise NoiseError("the loading run wrote no node states")
    return "\n".join(lines) + "\n"


def figures(log_text):
    """The noise deck's figures, each printed exactly once."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in FIGURES:
            if match[1] in found:
                raise NoiseError(f"the noise deck printed {match[1]} twice")
            found[match[1]] = match[2]
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise NoiseError(f"the noise deck printed no {', '.join(missing)}")
    return found


def run(folder, header, netlist):
    # Clock the code into the latches and keep every node voltage
    load = folder / "noise_load.sp"
    load.write_text(bench_deck.assemble("Murdac mid code loaded", header, netlist, bench_deck.body_lines(LOAD_DECK)))
    print("noise_bench: loading mid code with one clock edge", file=sys.stderr, flush=True)
    model_blocks.run_ngspice(load, folder / "noise_load.log")
    state = folder / "mid_state.ic"
    try:
        (folder / "mid_state.nodeset").write_text(nodesets(state.read_text()))
    except OSError as error:
        raise NoiseError(f"the loading run wrote no {state}: {error.strerror}")

    # Take the noise from that state
    deck = folder / "noise.sp"
    deck.write_text(bench_deck.assemble("Murdac output noise at mid code", header, netlist,
                                        bench_deck.body_lines(NOISE_DECK)))
    print("noise_bench: running .noise at mid code", file=sys.stderr, flush=True)
    return figures(model_blocks.run_ngspice(deck, folder / "noise.log"))


def main():
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise NoiseError(f"${missing[0]} is not set; run this as the noise bench of signoff/murdac.toml")
        folder, header, netlist = (Path(os.environ[name]) for name in names)
        results = run(folder, header, netlist)
    except (NoiseError, ModelError, bench_deck.DeckError) as error:
        print(f"noise_bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
