#!/usr/bin/env python3
"""Murdac model against the transistors"""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench_deck  # noqa: E402
import dac_post  # noqa: E402
import model_blocks  # noqa: E402
import model_play  # noqa: E402
from murdac_model import ModelError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dac.sp"
CORE = bench_deck.CORE
BUILD = ROOT / "build"
STIMULUS = BUILD / "dac_stimulus.vvp"
MAIN_LSB_UA = 32.0
CLOCK_NS = 160.0

# Mode: its value on the mode pins, the code player that make builds for it and the record it plays
MODES = {
    "fixed": (0, "dac_stimulus.vvp", "record.txt"),
    "rotate": (1, "dac_stimulus_rotate.vvp", "record50.txt"),
    "dwa": (2, "dac_stimulus_dwa.vvp", "record50.txt"),
}

# The dac deck's run length and bias reading, for its 100 codes
RECORD_STOP = re.compile(r"^tran 1n 16\.5u 0 10n$")
BIAS_READING = re.compile(r"^meas tran vbp_v avg v\(xcore\.vbp\) from=400n to=16\.4u$")
FIRST_EDGE_NS = 400.0


class AgreeError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise AgreeError(f"${name} is not set; run this as the agree bench of signoff/murdac.toml")
    return pathlib.Path(value)


# Rebuild the dac deck around the bench's header and netlist
# A record of other than 100 codes ends the run and the bias reading after its own last sample.
def transient_deck(header, netlist, folder, stimulus=None, samples=100):
    stimulus = STIMULUS if stimulus is None else stimulus
    try:
        lines = bench_deck.body_lines(DECK)
    except bench_deck.DeckError as error:
        raise AgreeError(str(error))
    for pattern in (RECORD_STOP, BIAS_READING):
        if not any(pattern.match(line.strip()) for line in lines):
            raise AgreeError(f"{DECK} has no line that matches {pattern.pattern}")
    last_ns = FIRST_EDGE_NS + samples * CLOCK_NS

    # ngspice lowers the case of sim_args, so Icarus gets a link in the run folder
    link = folder / "stimulus.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(stimulus)
    body = []
    for line in lines:
        if RECORD_STOP.match(line.strip()):
            body.append(f"tran 1n {last_ns + 100:g}n 0 10n")
        elif BIAS_READING.match(line.strip()):
            body.append(f"meas tran vbp_v avg v(xcore.vbp) from=400n to={last_ns:g}n")
        else:
            body.append(line.replace(str(STIMULUS), "./stimulus.vvp"))
    return bench_deck.assemble("Murdac whole DAC for the agreement bench", header, netlist, body)


def run_transient(header, netlist, folder, stimulus=None, samples=100):
    stimulus = STIMULUS if stimulus is None else stimulus
    if not stimulus.exists():
        raise AgreeError(f"{stimulus} is missing; run make all first")
    deck = folder / "transient.sp"
    deck.write_text(transient_deck(header, netlist, folder, stimulus, samples))
    log = folder / "transient.log"
    print(f"agree: running the {samples}-code transient, log in {log}", file=sys.stderr, flush=True)
    try:
        model_blocks.run_ngspice(deck, log)
    except ModelError as error:
        raise AgreeError(f"the transient failed: {error}")
    wave = folder / "dac_wave.txt"
    if not wave.exists():
        raise AgreeError(f"the transient wrote no {wave}")
    return wave


def transistor_samples(wave, samples):
    _, _, read_times, _, _ = dac_post.sample_times(wave, samples)
    output = wave["i_outp"] - wave["i_outn"]
    return np.interp(read_times, wave["time"], output) * 1e6


def transistor_edges(wave, samples):
    """Charge (fC) that each edge adds to its period, against a step at the switching instant.

    The dac bench's glitch fit gives the switching instant as one delay after the clock's
    falling edge. Without it a code step would count its own delay as charge, 38 fC for
    a main LSB at 1.2 ns.
    """
    _, edges, read_times, _, _ = dac_post.sample_times(wave, samples)
    time = wave["time"]
    output = wave["i_outp"] - wave["i_outn"]
    read = np.interp(read_times, time, output)
    missing, _, step = dac_post.edge_charges(time, output, edges, read_times, read)
    _, delay, _ = dac_post.glitch(time, output, edges, read_times, read)
    return -(missing - delay * step) * 1e15, delay * 1e9


def load_model(path, samples):
    """Settled samples (uA) and edge charges (fC) of the model's output."""
    try:
        rows = [line.split() for line in pathlib.Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise AgreeError(f"cannot read the model's output {path}: {error.strerror}")
    if len(rows) != samples:
        raise AgreeError(f"the model's output {path} has {len(rows)} lines, {samples} expected")
    total = np.zeros(samples)
    average = np.zeros(samples)
    for index, fields in enumerate(rows):
        try:
            sample, _, total[index], average[index] = int(fields[0]), float(fields[1]), float(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            raise AgreeError(f"the model's output {path} line {index + 1} is not 'n i_main_ua i_total_ua i_average_ua'")
        if sample != index or len(fields) != 4 or not np.isfinite(total[index]) or not np.isfinite(average[index]):
            raise AgreeError(f"the model's output {path} line {index + 1} is garbled")
    return total, (average - total) * CLOCK_NS


# Check that both series are finite and of one length
def paired(transistors, model, items, one_item):
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistors.shape != model.shape or transistors.size == 0:
        raise AgreeError(f"{transistors.size} transistor {items} against {model.size} model {items}")
    if not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model))):
        raise AgreeError(f"{one_item} is NaN or infinite")
    return transistors, model


# Take the worst sample difference, with no fit, in main LSB
def agreement(transistors_ua, model_ua):
    transistors_ua, model_ua = paired(transistors_ua, model_ua, "samples", "a sample")
    difference = transistors_ua - model_ua
    worst = int(np.argmax(np.abs(difference)))
    return {
        "agree_lsb": abs(difference[worst]) / MAIN_LSB_UA,
        "agree_worst_sample": worst,
        "agree_mean_ua": float(np.mean(difference)),
        "agree_rms_lsb": float(np.sqrt(np.mean(difference ** 2))) / MAIN_LSB_UA,
    }


# Compare the edge charges as an rms over the edges
def edge_agreement(transistors_fc, model_fc):
    transistors_fc, model_fc = paired(transistors_fc, model_fc, "edges", "an edge charge")
    difference = transistors_fc - model_fc
    return {
        "agree_edge_fc": float(np.sqrt(np.mean(difference ** 2))),
        "agree_edge_mean_fc": float(np.mean(difference)),
        "edge_rms_fc": float(np.sqrt(np.mean(transistors_fc ** 2))),
        "model_edge_rms_fc": float(np.sqrt(np.mean(model_fc ** 2))),
    }


def run_blocks(folder):
    weights = folder / "weights.txt"
    edges = folder / "edges.txt"
    print("agree: running the block runs for the model's weights and edge terms", file=sys.stderr, flush=True)
    try:
        model_blocks.block_runs(weights, edges)
    except ModelError as error:
        raise AgreeError(f"the block runs failed, so the model has no weights: {error}")
    return weights, edges


def run_model(weights, edges, record, folder, mode=0):
    output = folder / "model_record.txt"
    print(f"agree: playing the record through the model in mode {mode}", file=sys.stderr, flush=True)
    try:
        model_play.play(weights, edges, record, output, folder, mode=mode)
    except ModelError as error:
        raise AgreeError(f"the model failed on the record: {error}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst sample difference of the Murdac model against the transistors")
    parser.add_argument("--mode", choices=MODES, default="fixed",
                        help="element-selection mode; rotate and dwa play the 50-code record")
    args = parser.parse_args(argv)
    mode, stimulus, record = MODES[args.mode]
    stimulus, record = BUILD / stimulus, BUILD / record

    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        main_codes, diff_codes = dac_post.load_record(record, samples=None)

        weights, edges = run_blocks(folder)
        model, model_edges = load_model(run_model(weights, edges, record, folder, mode), main_codes.size)
        wave = dac_post.load_wave(run_transient(header, netlist, folder, stimulus, main_codes.size))
        transistors = transistor_samples(wave, main_codes.size)
        transistor_edge_fc, delay_ns = transistor_edges(wave, main_codes.size)
        print(f"agree: edges taken at {delay_ns:.3f} ns after the clock's falling edge", file=sys.stderr, flush=True)
        results = agreement(transistors, model) | edge_agreement(transistor_edge_fc, model_edges)

        # Judge the transistors alone as the dac bench does
        transistor_figures = dac_post.figures(wave, main_codes, diff_codes)
        results |= {name: transistor_figures[name] for name in ("error_lsb", "settle_lsb", "glitch_ns", "dip_pct")}
    except (AgreeError, dac_post.PostError) as error:
        print(f"agree: error: {error}", file=sys.stderr)
        return 1

    ideal = dac_post.ideal_current(main_codes, diff_codes) * 1e6
    with open(folder / "agree_record.txt", "w") as handle:
        handle.write("# n m d ideal_ua transistors_ua model_ua transistors_edge_fc model_edge_fc\n")
        for sample in range(main_codes.size):
            handle.write(f"{sample} {main_codes[sample]} {diff_codes[sample]} {ideal[sample]:.4f} "
                         f"{transistors[sample]:.4f} {model[sample]:.4f} "
                         f"{transistor_edge_fc[sample]:.3f} {model_edges[sample]:.3f}\n")

    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
