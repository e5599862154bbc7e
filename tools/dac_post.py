#!/usr/bin/env python3
"""Murdac dac bench figures"""

import argparse
import math
import sys

import numpy as np

COLUMNS = ("time", "clk", "rst_n", "i_outp", "i_outn", "v_vdda", "i_vdda")
SAMPLES = 100
MAIN_LSB = 32e-6
MAIN_MID = 16
MAIN_MAX = 32
DIFF_STEP = 0.5e-6
DIFF_RESET = 64
DIFF_MAX = 127
FULL_SCALE_UA = 512.0
READ_LEAD = 1e-9
GLITCH_LEAD = 3e-9
DIP_LEVEL = 300e-6
PERIOD_TOLERANCE = 0.01


class PostError(Exception):
    pass


def load_wave(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PostError(f"cannot read wave {path}: {error.strerror}")
    if len(lines) < 2:
        raise PostError(f"wave {path} has no data rows")

    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise PostError(f"wave {path} lacks column(s) {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise PostError(f"wave {path} line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"wave {path} line {number} holds a value that is not a number")
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"wave {path} line {number} holds NaN or infinity")
        rows.append(values)

    data = np.array(rows)
    wave = {name: data[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(wave["time"]) < 0):
        raise PostError(f"wave {path} has time running backwards")
    return wave


# Read a record of the given length, or of any length from two lines up with samples=None
def load_record(path, samples=SAMPLES):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PostError(f"cannot read record {path}: {error.strerror}")
    if samples is None and len(lines) < 2:
        raise PostError(f"record {path} has {len(lines)} lines, at least 2 expected")
    if samples is not None and len(lines) != samples:
        raise PostError(f"record {path} has {len(lines)} lines, {samples} expected")

    main_codes = np.zeros(len(lines), dtype=int)
    diff_codes = np.zeros(len(lines), dtype=int)
    for index, fields in enumerate(lines):
        try:
            sample, main_codes[index], diff_codes[index] = (int(field) for field in fields)
        except ValueError:
            raise PostError(f"record {path} line {index + 1} is not three integers")
        if sample != index:
            raise PostError(f"record {path} line {index + 1} is sample {sample}, {index} expected")
        if not 0 <= main_codes[index] <= MAIN_MAX or not 0 <= diff_codes[index] <= DIFF_MAX:
            raise PostError(f"record {path} line {index + 1} has a code out of range")
    return main_codes, diff_codes


def previous_diff(diff_codes):
    return np.concatenate(([DIFF_RESET], diff_codes[:-1]))


def ideal_current(main_codes, diff_codes):
    return MAIN_LSB * (main_codes - MAIN_MID) - DIFF_STEP * (diff_codes - previous_diff(diff_codes))


def crossings(time, values, rising):
    level = 0.5 * (values.min() + values.max())
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_times(wave, samples=SAMPLES):
    time = wave["time"]
    resets = crossings(time, wave["rst_n"], rising=True)
    if resets.size == 0:
        raise PostError("rst_n never rises")
    rises = crossings(time, wave["clk"], rising=True)
    falls = crossings(time, wave["clk"], rising=False)

    rises = rises[rises > resets[0]]
    if rises.size < samples + 1:
        raise PostError(f"wave has {rises.size} rising clock edges after reset, {samples + 1} needed")
    check_clock(rises[:samples + 1], falls)

    read = rises[1:samples + 1] - READ_LEAD
    following = np.searchsorted(falls, read, side="right")
    if following[-1] >= falls.size:
        raise PostError("wave ends before the falling edge that follows the last reading")
    settled = falls[following] - READ_LEAD
    if settled[-1] > time[-1]:
        raise PostError("wave ends before the last settled reading")
    edges = switching_edges(rises[:samples + 1], falls)
    return rises[0], edges, read, settled, rises[samples]


# Fail on a missing clock edge, which would shift every later sample by a period
def check_clock(rises, falls):
    periods = np.diff(rises)
    nominal = np.median(periods)
    irregular = np.nonzero(np.abs(periods / nominal - 1) > PERIOD_TOLERANCE)[0]
    if irregular.size:
        raise PostError(f"clock period {periods[irregular[0]] * 1e9:.2f} ns after rising edge {irregular[0]} "
                        f"differs from {nominal * 1e9:.2f} ns, so the wave lacks a clock edge")
    counts = np.searchsorted(falls, rises[1:]) - np.searchsorted(falls, rises[:-1])
    if np.any(counts != 1):
        index = int(np.nonzero(counts != 1)[0][0])
        raise PostError(f"clock period after rising edge {index} holds {counts[index]} falling edges, 1 expected")


def switching_edges(rises, falls):
    return falls[np.searchsorted(falls, rises[:-1])]


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.interp(window_time, time, values)
    return np.sum(0.5 * (window_values[1:] + window_values[:-1]) * np.diff(window_time))


# Take the charge missing at each switching edge against an ideal step at the clock's falling edge,
# with the mean level and the step across the edge
def edge_charges(time, output, edges, read_times, read):
    before = np.interp(edges - GLITCH_LEAD, time, output)
    after = read
    ideal_charge = before * GLITCH_LEAD + after * (read_times - edges)
    charge = np.array([integral(time, output, edge - GLITCH_LEAD, stop) for edge, stop in zip(edges, read_times)])
    return ideal_charge - charge, 0.5 * (before + after), after - before


# Fit the missing charge as glitch * level + delay * step. The delay term moves the ideal step to
# the real switching instant.
def glitch(time, output, edges, read_times, read):
    missing, level, step = edge_charges(time, output, edges, read_times, read)
    if np.ptp(level) == 0:
        raise PostError("record holds a single output level, so no glitch can be fitted")
    design = np.column_stack((level, step))
    (time_per_level, delay), *_ = np.linalg.lstsq(design, missing, rcond=None)
    residual = missing - design @ np.array([time_per_level, delay])
    return time_per_level, delay, np.sqrt(np.mean(residual ** 2))


def window_min(time, values, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return min(ends.min(), values[inside].min()) if np.any(inside) else ends.min()


# Read the deepest fall toward zero after each switching edge whose settled levels on both sides lie beyond
# DIP_LEVEL with one sign, as a fraction of the level after the edge. The fall is counted from the lower of
# the two settled levels, so a plain step is no dip.
def dips(time, output, edges, read_times, read):
    before = np.interp(edges - GLITCH_LEAD, time, output)
    sign = np.sign(read)
    high = (np.abs(before) > DIP_LEVEL) & (np.abs(read) > DIP_LEVEL) & (np.sign(before) == sign)
    if not np.any(high):
        raise PostError(f"no switching edge has both settled levels beyond {DIP_LEVEL * 1e6:.0f} uA, so no dip can be read")
    drops = []
    for edge, stop, level_before, level_after, polarity in zip(edges[high], read_times[high], before[high],
                                                               read[high], sign[high]):
        lowest = window_min(time, polarity * output, edge, stop)
        reference = min(polarity * level_before, polarity * level_after)
        drops.append((reference - lowest) / abs(level_after))
    return float(np.median(drops)), float(np.max(drops))


def fit_gain(ideal, measured):
    if np.ptp(ideal) == 0:
        raise PostError("record holds a single ideal level, so no gain can be fitted")
    design = np.column_stack((ideal, np.ones_like(ideal)))
    (gain, offset), *_ = np.linalg.lstsq(design, measured, rcond=None)
    if not gain > 0:
        raise PostError(f"fitted gain {gain:.4g} is not positive, so i_outp and i_outn are swapped or the DAC is dead")
    return gain, offset


def error_lsb(ideal, measured, gain, offset):
    return np.max(np.abs((measured - offset) / gain - ideal)) / MAIN_LSB


def settle_lsb(read, settled, gain):
    return np.max(np.abs(read - settled)) / (gain * MAIN_LSB)


def mean_power(time, power, start, stop):
    return integral(time, power, start, stop) / (stop - start)


def figures(wave, main_codes, diff_codes):
    start, edges, read_times, settled_times, stop = sample_times(wave, main_codes.size)
    time = wave["time"]
    output = wave["i_outp"] - wave["i_outn"]
    read = np.interp(read_times, time, output)
    settled = np.interp(settled_times, time, output)

    ideal = ideal_current(main_codes, diff_codes)
    gain, offset = fit_gain(ideal, read)
    power = mean_power(time, wave["v_vdda"] * wave["i_vdda"], start, stop)
    glitch_time, switch_delay, glitch_residual = glitch(time, output, edges, read_times, read)
    dip_median, dip_worst = dips(time, output, edges, read_times, read)

    return {
        "error_lsb": error_lsb(ideal, read, gain, offset),
        "settle_lsb": settle_lsb(read, settled, gain),
        "power_mw": power * 1e3,
        "gain": gain,
        "offset_ua": offset * 1e6,
        "fullscale_ua": gain * FULL_SCALE_UA,
        "glitch_ns": glitch_time * 1e9,
        "glitch_resid_fc": glitch_residual * 1e15,
        "switch_delay_ns": switch_delay * 1e9,
        "dip_pct": dip_median * 100,
        "dip_worst_pct": dip_worst * 100,
        "record_m_min": int(main_codes.min()),
        "record_m_max": int(main_codes.max()),
        "record_max_step_d": int(np.max(np.abs(diff_codes - previous_diff(diff_codes)))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the Murdac dac bench")
    parser.add_argument("--wave", required=True, help="wrdata file of the bench")
    parser.add_argument("--record", required=True, help="record of the 100 codes")
    args = parser.parse_args(argv)

    try:
        print(f"dac_post: reading {args.record} and {args.wave}", file=sys.stderr)
        main_codes, diff_codes = load_record(args.record)
        results = figures(load_wave(args.wave), main_codes, diff_codes)
    except PostError as error:
        print(f"dac_post: error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
