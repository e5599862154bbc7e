#!/usr/bin/env python3
"""Murdac shaper at and beyond full scale"""

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

import murdac_model
import spectrum
from murdac_model import ModelError
from spectrum import SpectrumError

DRIVE_SOURCES = ["model/murdac_drive.sv", "model/murdac_shaper.sv"]
D_RESET = 64
D_TOP = 127
# The model bench's tone: 11 cycles in 2^16 samples after 4096 samples of warm-up
SAMPLES = 2 ** 16
WARMUP = 4096
TONE_CYCLES = 11
AUDIO_HZ = (20.0, 20e3)
# Above the largest integral of normal operation, 1.18 LSB at -60 dBFS
NORMAL_PEAK_LSB = 1.25
# A step holds its first input this long, then its second for the rest of the run
STEP_AT = 4096
STEP_SAMPLES = 16384

# case name: (first input, second input), each a tone level in dBFS or ("dc", value)
CASES = {
    "tone_m6": ((-6.0,), None),
    "tone_m0.1": ((-0.1,), None),
    "tone_0": ((0.0,), None),
    "tone_0.5": ((0.5,), None),
    "tone_6": ((6.0,), None),
    "dc_0.999": (("dc", 0.999), None),
    "dc_m0.999": (("dc", -0.999), None),
    "step_dc_1": ((-6.0,), ("dc", 1.0)),
    "step_dc_m1": ((-6.0,), ("dc", -1.0)),
    "step_dc_2": ((-6.0,), ("dc", 2.0)),
    "fall_6_to_m6": ((6.0,), (-6.0,)),
    "fall_dc_m2_to_0": (("dc", -2.0), (0.0,)),
    "fall_dc_4_to_dc_0.5": (("dc", 4.0), ("dc", 0.5)),
}


def tone(level_db, start, count):
    amplitude = 10.0 ** (level_db / 20.0)
    n = np.arange(start, start + count)
    return amplitude * np.sin(2.0 * math.pi * TONE_CYCLES * (n % SAMPLES) / SAMPLES)


def segment(source, start, count):
    if source[0] == "dc":
        return np.full(count, float(source[1]))
    return tone(source[0], start, count)


def case_input(first, second):
    """The input of one case and the sample at which its measured stretch begins."""
    if second is None:
        if first[0] == "dc":
            return segment(first, 0, STEP_SAMPLES), 0
        return segment(first, 0, WARMUP + SAMPLES), WARMUP
    return np.concatenate((segment(first, 0, STEP_AT), segment(second, STEP_AT, STEP_SAMPLES))), STEP_AT


def build(image):
    murdac_model.build(DRIVE_SOURCES, image)


def play(image, x, folder, name):
    """Codes and integral of the shaper for input x, with the figures the bench printed."""
    folder = Path(folder)
    inputs = folder / f"{name}_input.txt"
    out = folder / f"{name}.txt"
    inputs.write_text("".join(f"{value!r}\n" for value in np.asarray(x, dtype=float).tolist()))
    out.unlink(missing_ok=True)
    printed = murdac_model.run(image, {"input": inputs, "out": out}, folder / f"{name}.log")
    for figure in ("samples", "peak_s", "clipped_samples", "overload_samples"):
        if figure not in printed:
            raise ModelError(f"murdac_drive printed no {figure} for {name}")
    return read_codes(out, len(x), int(printed["overload_samples"])), printed


def read_codes(path, samples, overloaded):
    """Rows "n m d s overload" of murdac_drive, checked against the sample count and the shaper's own count."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the codes {path}: {error}")
    if table.shape != (samples, 5) or not np.array_equal(table[:, 0], np.arange(samples)):
        raise ModelError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} fields, {samples} rows of 5 expected")
    codes = {"m": table[:, 1].astype(int), "d": table[:, 2].astype(int), "s": table[:, 3],
             "overload": table[:, 4].astype(bool)}
    if codes["overload"].sum() != overloaded:
        raise ModelError(f"{path} flags {codes['overload'].sum()} overloaded samples, the shaper counted {overloaded}")
    return codes


def combined_ua(codes):
    """Ideal differential output, main path and correction, in uA."""
    d_last = np.concatenate(([D_RESET], codes["d"][:-1]))
    return 32.0 * (codes["m"] - 16) - 0.5 * (codes["d"] - d_last)


def clipped(codes):
    """Samples whose integral quantizes outside 0 to 127."""
    level = np.floor(64.0 * codes["s"] + 64.0)
    return (level < 0) | (level > D_TOP)


def figures(codes, x, start):
    """Figures of the stretch from sample start: peak integral, clipped and overloaded samples, settling, and
    THD+N of a whole tone record or the mean error of a DC input."""
    s = codes["s"][start:]
    result = {"peak_integral_lsb": float(np.abs(s).max()), "clipped_samples": int(clipped(codes)[start:].sum()),
              "overload_samples": int(codes["overload"][start:].sum())}
    beyond = np.flatnonzero(np.abs(s) > NORMAL_PEAK_LSB)
    result["settle_samples"] = int(beyond[-1]) + 1 if beyond.size else 0
    output = combined_ua(codes)[start:]
    stretch = np.asarray(x)[start:]
    if np.all(stretch == stretch[0]):
        result["dc_error_lsb"] = float((output.mean() - 512.0 * stretch[0]) / 32.0)
    elif output.size == SAMPLES:
        result["thdn_db"] = spectrum.thdn_db(output, TONE_CYCLES, *AUDIO_HZ)
    return result


def run_cases(folder, cases=CASES):
    image = Path(folder) / "murdac_drive.vvp"
    build(image)
    results = {}
    for name, (first, second) in cases.items():
        print(f"shaper_overload: {name}", file=sys.stderr, flush=True)
        x, start = case_input(first, second)
        codes, printed = play(image, x, folder, name)
        results[name] = figures(codes, x, start)
    return results


def report(results):
    lines = ["case peak_integral_lsb clipped_samples overload_samples settle_samples thdn_db dc_error_lsb"]
    for name, result in results.items():
        thdn = f"{result['thdn_db']:.1f}" if "thdn_db" in result else "-"
        error = f"{result['dc_error_lsb']:.4f}" if "dc_error_lsb" in result else "-"
        lines.append(f"{name} {result['peak_integral_lsb']:.3f} {result['clipped_samples']} "
                     f"{result['overload_samples']} {result['settle_samples']} {thdn} {error}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The shaper's integral, clipping and THD+N at and beyond full scale")
    parser.add_argument("--keep", type=Path, help="folder that keeps the inputs and codes (default: a temporary one)")
    args = parser.parse_args(argv)
    try:
        if args.keep:
            args.keep.mkdir(parents=True, exist_ok=True)
            results = run_cases(args.keep)
        else:
            with tempfile.TemporaryDirectory(prefix="shaper_overload_") as folder:
                results = run_cases(Path(folder))
    except (ModelError, SpectrumError, OSError) as error:
        print(f"shaper_overload: error: {error}", file=sys.stderr)
        return 1
    print(report(results))
    used = os.times()
    print(f"shaper_overload: {sum(used[:4]):.1f} s of CPU with its simulations", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
