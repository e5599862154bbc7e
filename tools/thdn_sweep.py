#!/usr/bin/env python3
"""Murdac THD+N against level"""

import argparse
import math
import os
import sys
from pathlib import Path

import model_blocks
import model_bench
import murdac_model
import spectrum
from murdac_model import MODES, ModelError
from spectrum import SpectrumError

LEVELS_DBFS = (-60.0, -50.0, -40.0, -30.0, -20.0, -10.0, -6.0, -3.0, -1.0, 0.0)
TABLE = "thdn_sweep.txt"
TABLE_HEADER = "level_dbfs " + " ".join(f"thdn_{name}_db" for name in MODES.values())


def level_name(level):
    """-60 gives m60 and 0 gives 0, as the bench's figures spell a level."""
    return f"m{-level:g}" if level < 0 else f"{level:g}"


def figure_name(mode, level):
    return f"thdn_{mode}_{level_name(level)}_db"


def write_table(path, table, comments=()):
    """table maps a mode's name to {level: THD+N in dB}, one entry for every level and mode."""
    levels = sorted(next(iter(table.values())))
    lines = ["# Murdac THD+N against level", *(f"# {comment}" for comment in comments), TABLE_HEADER]
    for level in levels:
        lines.append(f"{level:g} " + " ".join(f"{table[name][level]:.3f}" for name in MODES.values()))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """The table of write_table as {mode name: {level: THD+N}}, refused when any line is off."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the sweep {path}: {error.strerror}")
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != TABLE_HEADER:
        raise ModelError(f"the sweep {path} does not begin with '{TABLE_HEADER}'")

    table = {name: {} for name in MODES.values()}
    previous = -math.inf
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(MODES) + 1:
            raise ModelError(f"the sweep {path} row {number} has {len(fields)} fields, {len(MODES) + 1} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"the sweep {path} row {number} holds a value that is not a number")
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"the sweep {path} row {number} holds NaN or infinity")
        level = values[0]
        if level <= previous:
            raise ModelError(f"the sweep {path} row {number} is at {level:g} dBFS, not above the row before")
        if level > 0:
            raise ModelError(f"the sweep {path} row {number} is at {level:g} dBFS, above full scale")
        previous = level
        for name, value in zip(MODES.values(), values[1:]):
            table[name][level] = value
    if len(lines) < 3:
        raise ModelError(f"the sweep {path} holds fewer than two levels")
    return table


def sweep(folder, seed, levels=LEVELS_DBFS, samples=model_bench.SAMPLES):
    """THD+N of the period average at every level in every mode, with the folder's weights and edge terms."""
    image = folder / "murdac_model.vvp"
    murdac_model.build(murdac_model.MODEL_SOURCES, image)
    table = {name: {} for name in MODES.values()}
    for level in levels:
        for mode, name in MODES.items():
            print(f"thdn_sweep: {level:g} dBFS, {name} mode", file=sys.stderr)
            record = folder / f"sweep_{name}_{level_name(level)}.txt"
            record.unlink(missing_ok=True)
            murdac_model.run(image, {
                "weights": folder / "weights.txt", "edges": folder / "edges.txt", "out": record,
                "samples": samples, "warmup": model_bench.WARMUP, "cycles": model_bench.TONE_CYCLES,
                "amplitude_db": level, "noise": 1, "seed": seed, "mode": mode}, record.with_suffix(".log"))
            signal = spectrum.load_record(record, minimum=samples)["i_average_ua"]
            if signal.size != samples:
                raise ModelError(f"{record.name} has {signal.size} samples, {samples} expected")
            table[name][level] = spectrum.thdn_db(signal, model_bench.TONE_CYCLES, *model_bench.AUDIO_HZ)

            # Drop the record, which is 3 MB, once its figure is taken
            record.unlink()
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs, then THD+N of the Murdac model from -60 to 0 dBFS")
    parser.add_argument("--bias-noise", type=int, choices=(0, 1), default=1,
                        help="0 leaves the common bias noise out of the records (default 1)")
    args = parser.parse_args(argv)

    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise ModelError("SIGNOFF_DIR is not set; run this as the thdn_sweep bench of signoff/murdac.toml")
        folder = Path(os.environ["SIGNOFF_DIR"])
        seed = int(os.environ.get("SIGNOFF_SEED") or model_bench.DEFAULT_SEED)
        corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")

        # Measure the blocks once, then play every level and mode
        results = model_blocks.block_runs(folder / "weights.txt", folder / "edges.txt")
        if not args.bias_noise:
            print("thdn_sweep: bias noise left out of the records", file=sys.stderr)
            model_bench.leave_out_bias_noise(folder / "weights.txt")
        table = sweep(folder, seed)
        bias = "with" if args.bias_noise else "without"
        write_table(folder / TABLE, table, [
            f"{corner}, seed {seed}, model with the block weights, the edge terms and the unit noise, {bias} the bias noise",
            "THD+N from 20 Hz to 20 kHz of a 1049 Hz tone, period average, 2^16 samples"])
        print(f"thdn_sweep: wrote {folder / TABLE}", file=sys.stderr)
    except (ModelError, SpectrumError) as error:
        print(f"thdn_sweep: error: {error}", file=sys.stderr)
        return 1

    for name, levels in table.items():
        for level, value in levels.items():
            results[figure_name(name, level)] = value
    results["model_seed"] = seed
    results["bias_noise"] = args.bias_noise
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    used = os.times()
    print(f"thdn_sweep: {sum(used[:4]):.1f} s of CPU with its simulations", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
