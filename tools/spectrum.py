#!/usr/bin/env python3
"""Murdac output spectrum"""

import argparse
import math
import sys

import numpy as np

CLOCK_HZ = 6.25e6
FULL_SCALE_PEAK_UA = 512.0
FULL_SCALE_POWER = FULL_SCALE_PEAK_UA ** 2 / 2.0
COLUMNS = ("n", "i_main_ua", "i_total_ua", "i_average_ua")
MINIMUM_SAMPLES = 1024
AM_HZ = (520e3, 1710e3)

# Hann window: a coherent tone lies in its bin and the two beside it, and bins two or
# more away hold no tone, so three bins each side are taken as the tone's.
TONE_HALF_WIDTH = 3

# The Hann main lobe spans two bins each side of a tone's frequency. Two bins each side of
# the peak bin hold all of it wherever the tone lies between bins.
LOBE_HALF_WIDTH = 2


class SpectrumError(Exception):
    pass


def load_record(path, minimum=MINIMUM_SAMPLES):
    """Columns of a record with lines "n i_main_ua i_total_ua i_average_ua", n counting from 0."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SpectrumError(f"cannot read record {path}: {error.strerror}")
    if len(lines) < minimum:
        raise SpectrumError(f"record {path} has {len(lines)} lines, at least {minimum} needed")

    values = np.empty((len(lines), len(COLUMNS)))
    for index, fields in enumerate(lines):
        if len(fields) != len(COLUMNS):
            raise SpectrumError(f"record {path} line {index + 1} has {len(fields)} fields, {len(COLUMNS)} expected")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise SpectrumError(f"record {path} line {index + 1} holds a value that is not a number")
        if not np.all(np.isfinite(values[index])):
            raise SpectrumError(f"record {path} line {index + 1} holds NaN or infinity")
        if values[index, 0] != index:
            raise SpectrumError(f"record {path} line {index + 1} is sample {fields[0]}, {index} expected")
    return {name: values[:, column] for column, name in enumerate(COLUMNS)}


def check_band(low_hz, high_hz, clock_hz=CLOCK_HZ):
    if not 0 <= low_hz < high_hz:
        raise SpectrumError(f"band {low_hz:g} to {high_hz:g} Hz is empty or reversed")
    if high_hz > clock_hz / 2:
        raise SpectrumError(f"band edge {high_hz:g} Hz lies above half the clock, {clock_hz / 2:g} Hz")


def power_spectrum(signal_ua, clock_hz=CLOCK_HZ):
    """Frequencies and power per bin in uA^2, scaled so that a band's sum is its noise power.

    The mean is taken out first, because the Hann window would carry a DC offset into the
    first bin, which lies inside the audio band for records shorter than 2^18 samples.
    """
    try:
        signal = np.asarray(signal_ua, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("a spectrum needs a record of numbers")
    if signal.ndim != 1 or signal.size < 2:
        raise SpectrumError("a spectrum needs a record of at least two samples")
    if not np.all(np.isfinite(signal)):
        raise SpectrumError("the record holds NaN or infinity")
    samples = signal.size
    window = np.hanning(samples + 1)[:samples]
    transform = np.fft.rfft((signal - signal.mean()) * window)
    power = 2.0 * np.abs(transform) ** 2 / (samples * np.sum(window ** 2))
    power[0] /= 2.0
    if samples % 2 == 0:
        power[-1] /= 2.0
    return np.fft.rfftfreq(samples, 1.0 / clock_hz), power


def band_bins(frequency, low_hz, high_hz):
    return (frequency >= low_hz) & (frequency <= high_hz)


def tone_bins(frequency, tone_bin):
    index = np.arange(frequency.size)
    return np.abs(index - tone_bin) <= TONE_HALF_WIDTH


def to_dbfs(power_ua2):
    if power_ua2 <= 0:
        raise SpectrumError("band holds no power, so it has no level in dBFS")
    return 10.0 * math.log10(power_ua2 / FULL_SCALE_POWER)


def band_power(signal_ua, low_hz, high_hz, clock_hz=CLOCK_HZ, exclude_bin=None):
    check_band(low_hz, high_hz, clock_hz)
    frequency, power = power_spectrum(signal_ua, clock_hz)
    inside = band_bins(frequency, low_hz, high_hz)
    if exclude_bin is not None:
        inside &= ~tone_bins(frequency, exclude_bin)
    if not inside.any():
        raise SpectrumError(f"band {low_hz:g} to {high_hz:g} Hz holds no bin of this record")
    return float(power[inside].sum())


def band_dbfs(signal_ua, low_hz, high_hz, clock_hz=CLOCK_HZ):
    return to_dbfs(band_power(signal_ua, low_hz, high_hz, clock_hz))


def am_band_dbfs(signal_ua, clock_hz=CLOCK_HZ):
    """Power from 520 to 1710 kHz in dBFS, tones included."""
    return band_dbfs(signal_ua, *AM_HZ, clock_hz)


def largest_tone(signal_ua, low_hz, high_hz, clock_hz=CLOCK_HZ):
    """Frequency (Hz) and power (uA^2) of the largest tone whose peak bin lies in the band.

    Every local peak of the spectrum is a candidate, and its power is the sum over its main
    lobe, so a tone between two bins counts in full. Only a peak inside the band counts, so
    the skirt of a tone outside it is not taken. With no tone in the band, this gives the
    largest clump of noise.
    """
    check_band(low_hz, high_hz, clock_hz)
    frequency, power = power_spectrum(signal_ua, clock_hz)
    left = np.concatenate(([-np.inf], power[:-1]))
    right = np.concatenate((power[1:], [-np.inf]))
    peaks = band_bins(frequency, low_hz, high_hz) & (power >= left) & (power >= right) & (power > 0)
    if not peaks.any():
        raise SpectrumError(f"band {low_hz:g} to {high_hz:g} Hz holds no peak of this record")

    # Take the peak with the most power in its main lobe
    lobe = np.convolve(power, np.ones(2 * LOBE_HALF_WIDTH + 1), mode="same")
    candidates = np.flatnonzero(peaks)
    peak = candidates[np.argmax(lobe[candidates])]
    span = slice(max(peak - LOBE_HALF_WIDTH, 0), peak + LOBE_HALF_WIDTH + 1)
    lobe_power = float(power[span].sum())
    return float(np.dot(frequency[span], power[span]) / lobe_power), lobe_power


def largest_tone_dbfs(signal_ua, low_hz, high_hz, clock_hz=CLOCK_HZ):
    """Frequency (Hz) and level (dBFS) of the largest tone in the band."""
    frequency, power = largest_tone(signal_ua, low_hz, high_hz, clock_hz)
    return frequency, to_dbfs(power)


def tone_power(signal_ua, tone_bin, clock_hz=CLOCK_HZ):
    frequency, power = power_spectrum(signal_ua, clock_hz)
    if not TONE_HALF_WIDTH < tone_bin < frequency.size - TONE_HALF_WIDTH:
        raise SpectrumError(f"tone bin {tone_bin} is too close to DC or to half the clock")
    return float(power[tone_bins(frequency, tone_bin)].sum())


def tone_dbfs(signal_ua, tone_bin, clock_hz=CLOCK_HZ):
    return to_dbfs(tone_power(signal_ua, tone_bin, clock_hz))


def thdn_db(signal_ua, tone_bin, low_hz, high_hz, clock_hz=CLOCK_HZ):
    """Power in the band without the tone's bins, over the tone's power, in dB."""
    tone = tone_power(signal_ua, tone_bin, clock_hz)
    rest = band_power(signal_ua, low_hz, high_hz, clock_hz, exclude_bin=tone_bin)
    if tone <= 0 or rest <= 0:
        raise SpectrumError("THD+N needs power in the tone and in the rest of the band")
    return 10.0 * math.log10(rest / tone)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Band power of a Murdac model record")
    parser.add_argument("record", help='record with lines "n i_main_ua i_total_ua i_average_ua"')
    parser.add_argument("--column", choices=COLUMNS[1:], default="i_average_ua")
    parser.add_argument("--band", nargs=2, type=float, metavar=("LOW_HZ", "HIGH_HZ"), default=(20e3, 3.125e6))
    parser.add_argument("--tone-bin", type=int, help="the tone's bin, for tone power and THD+N")
    parser.add_argument("--largest-tone", action="store_true", help="also the largest tone in the band")
    args = parser.parse_args(argv)

    try:
        signal = load_record(args.record)[args.column]
        print(f"band_dbfs = {band_dbfs(signal, *args.band):.3f}")
        if args.largest_tone:
            frequency, level = largest_tone_dbfs(signal, *args.band)
            print(f"largest_tone_dbfs = {level:.3f}")
            print(f"largest_tone_khz = {frequency / 1e3:.3f}")
        if args.tone_bin is not None:
            print(f"tone_dbfs = {tone_dbfs(signal, args.tone_bin):.3f}")
            print(f"thdn_db = {thdn_db(signal, args.tone_bin, *args.band):.3f}")
    except SpectrumError as error:
        print(f"spectrum: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
