#!/usr/bin/env python3
"""Murdac output noise density plot"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/murdac.sim.noise/spec/noise/tt"
BAND_HZ = (20.0, 20e3)
COLUMNS = ("frequency", "current_density")
AGREEMENT = 0.02


class DensityError(Exception):
    pass


def load_density(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DensityError(f"cannot read {path}: {error.strerror}")
    if not lines or tuple(lines[0]) != COLUMNS:
        raise DensityError(f"{path} does not begin with the columns {' '.join(COLUMNS)}")
    if len(lines) < 3:
        raise DensityError(f"{path} has fewer than two frequencies")

    frequency = []
    density = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise DensityError(f"{path} line {number} has {len(fields)} fields, 2 expected")
        try:
            point, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise DensityError(f"{path} line {number} holds a value that is not a number")
        if not (math.isfinite(point) and math.isfinite(value)) or point <= 0 or value <= 0:
            raise DensityError(f"{path} line {number} holds a frequency or density that is not positive")
        if frequency and point <= frequency[-1]:
            raise DensityError(f"{path} line {number} does not rise in frequency")
        frequency.append(point)
        density.append(value)
    return frequency, density


# Integrate the density squared between two points as a power law, as ngspice's
# .noise does, so a log-spaced sweep integrates exactly.
def segment_power(f1, f2, s1, s2):
    ratio = f2 / f1
    slope = math.log(s2 / s1) / math.log(ratio)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(ratio)
    return s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)


def band_rms(frequency, density, low, high):
    if not frequency[0] <= low < high <= frequency[-1]:
        raise DensityError(f"the band {low:g} to {high:g} Hz is not inside the sweep, "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    power = 0.0
    for f1, f2, d1, d2 in zip(frequency, frequency[1:], density, density[1:]):
        start, end = max(f1, low), min(f2, high)
        if start >= end:
            continue
        s1, s2 = d1 * d1, d2 * d2
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        power += segment_power(start, end, s1 * (start / f1) ** slope, s1 * (end / f1) ** slope)
    return math.sqrt(power)


def printed_noise_na(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DensityError(f"cannot read {path}: {error.strerror}")
    values = re.findall(r"^noise_na = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise DensityError(f"{path} prints noise_na {len(values)} times, once expected")
    try:
        return float(values[0])
    except ValueError:
        raise DensityError(f"{path} prints noise_na as {values[0]!r}, not a number")


def plot(frequency, density, rms_na, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=110)
    axes.loglog(frequency, density, color="tab:blue", linewidth=1.6)
    axes.axvspan(*BAND_HZ, color="tab:green", alpha=0.08, label="audio band, 20 Hz to 20 kHz")
    for edge in BAND_HZ:
        axes.axvline(edge, color="tab:green", linewidth=1.0, linestyle="--")
    axes.text(0.06, 0.06, f"{rms_na:.2f} nA rms from 20 Hz to 20 kHz", transform=axes.transAxes, fontsize=9)
    axes.set_xlim(frequency[0] / 1.5, frequency[-1] * 1.5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential output current noise (A/sqrt(Hz))")
    axes.set_title(f"Output noise density at mid code, {corner}, schematic blocks with the extracted array\n"
                   ".noise estimate for a clocked circuit (clock stopped)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN), help="run folder of the noise bench")
    parser.add_argument("--png", default=str(ROOT / "doc/noise_density.png"))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    run = Path(args.run)

    # read the density and the figure that the bench printed
    print(f"noise_png: reading {run / 'noise_density.txt'}")
    try:
        frequency, density = load_density(run / "noise_density.txt")
        rms_na = band_rms(frequency, density, *BAND_HZ) * 1e9
        printed_na = printed_noise_na(run / "run.log")
    except DensityError as error:
        sys.exit(f"noise_png: {error}")

    # compare the density's band rms with noise_na, which catches a density in the wrong unit
    print(f"noise_png: {rms_na:.4f} nA rms from 20 Hz to 20 kHz in the density, noise_na = {printed_na:.4f}")
    if abs(rms_na - printed_na) > AGREEMENT * printed_na:
        sys.exit(f"noise_png: the density gives {rms_na:.4f} nA but the bench printed {printed_na:.4f} nA")

    # draw the plot
    plot(frequency, density, rms_na, args.png, args.corner)
    print(f"noise_png: wrote {args.png}")


if __name__ == "__main__":
    main()
