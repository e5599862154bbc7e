#!/usr/bin/env python3
"""Murdac model against the transistors"""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import dac_post  # noqa: E402
import model_blocks  # noqa: E402
import model_play  # noqa: E402
from murdac_model import ModelError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dac.sp"
CORE = ROOT / "cells" / "murdac_core.spice"
STIMULUS = ROOT / "build" / "dac_stimulus.vvp"
MAIN_LSB_UA = 32.0


class AgreeError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise AgreeError(f"${name} is not set; run this as the agree bench of signoff/murdac.toml")
    return pathlib.Path(value)


# Rebuild the dac deck around the bench's header and netlist
def transient_deck(header, netlist, folder):
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    lines = text.split("\n")[1:]
    include = re.compile(r"^\.include\s+\S*murdac_core\.spice\s*$", re.I)
    if not any(include.match(line) for line in lines):
        raise AgreeError(f"{DECK} no longer includes murdac_core.spice")

    # ngspice lowers the case of sim_args, so Icarus gets a link in the run folder
    link = folder / "stimulus.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(STIMULUS)
    body = []
    for line in lines:
        if include.match(line):
            body += [f'.include "{netlist}"', f'.include "{CORE}"']
        elif line.strip().lower() == ".end":
            continue
        else:
            body.append(line.replace(str(STIMULUS), "./stimulus.vvp"))
    return "\n".join(["* Murdac whole DAC for the agreement bench", header.read_text(), *body, ".end", ""])


def run_transient(header, netlist, folder):
    if not STIMULUS.exists():
        raise AgreeError(f"{STIMULUS} is missing; run make all first")
    deck = folder / "transient.sp"
    deck.write_text(transient_deck(header, netlist, folder))
    log = folder / "transient.log"
    print(f"agree: running the 100-code transient, log in {log}", file=sys.stderr, flush=True)
    try:
        model_blocks.run_ngspice(deck, log)
    except ModelError as error:
        raise AgreeError(f"the transient failed: {error}")
    wave = folder / "dac_wave.txt"
    if not wave.exists():
        raise AgreeError(f"the transient wrote no {wave}")
    return wave


def transistor_samples(wave_path, main_codes):
    wave = dac_post.load_wave(wave_path)
    _, _, read_times, _, _ = dac_post.sample_times(wave, main_codes.size)
    output = wave["i_outp"] - wave["i_outn"]
    return np.interp(read_times, wave["time"], output) * 1e6


def load_model(path, samples):
    try:
        rows = [line.split() for line in pathlib.Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise AgreeError(f"cannot read the model's output {path}: {error.strerror}")
    if len(rows) != samples:
        raise AgreeError(f"the model's output {path} has {len(rows)} lines, {samples} expected")
    total = np.zeros(samples)
    for index, fields in enumerate(rows):
        try:
            sample, _, total[index] = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise AgreeError(f"the model's output {path} line {index + 1} is not 'n i_main_ua i_total_ua'")
        if sample != index or len(fields) != 3 or not np.isfinite(total[index]):
            raise AgreeError(f"the model's output {path} line {index + 1} is garbled")
    return total


# Take the worst sample difference, with no fit, in main LSB
def agreement(transistors_ua, model_ua):
    transistors_ua = np.asarray(transistors_ua, dtype=float)
    model_ua = np.asarray(model_ua, dtype=float)
    if transistors_ua.shape != model_ua.shape or transistors_ua.size == 0:
        raise AgreeError(f"{transistors_ua.size} transistor samples against {model_ua.size} model samples")
    if not (np.all(np.isfinite(transistors_ua)) and np.all(np.isfinite(model_ua))):
        raise AgreeError("a sample is NaN or infinite")
    difference = transistors_ua - model_ua
    worst = int(np.argmax(np.abs(difference)))
    return {
        "agree_lsb": abs(difference[worst]) / MAIN_LSB_UA,
        "agree_worst_sample": worst,
        "agree_mean_ua": float(np.mean(difference)),
        "agree_rms_lsb": float(np.sqrt(np.mean(difference ** 2))) / MAIN_LSB_UA,
    }


def run_blocks(folder):
    weights = folder / "weights.txt"
    print("agree: running the block runs for the model's weights", file=sys.stderr, flush=True)
    try:
        model_blocks.block_runs(weights)
    except ModelError as error:
        raise AgreeError(f"the block runs failed, so the model has no weights: {error}")
    return weights


def run_model(weights, record, folder):
    output = folder / "model_record.txt"
    print("agree: playing the record through the model", file=sys.stderr, flush=True)
    try:
        model_play.play(weights, record, output, folder)
    except ModelError as error:
        raise AgreeError(f"the model failed on the record: {error}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst sample difference of the Murdac model against the transistors")
    parser.add_argument("--record", default=str(ROOT / "build" / "record.txt"), help="record of the 100 codes")
    args = parser.parse_args(argv)

    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        main_codes, diff_codes = dac_post.load_record(args.record)

        weights = run_blocks(folder)
        model = load_model(run_model(weights, args.record, folder), main_codes.size)
        transistors = transistor_samples(run_transient(header, netlist, folder), main_codes)
        results = agreement(transistors, model)
    except (AgreeError, dac_post.PostError) as error:
        print(f"agree: error: {error}", file=sys.stderr)
        return 1

    ideal = dac_post.ideal_current(main_codes, diff_codes) * 1e6
    with open(folder / "agree_record.txt", "w") as handle:
        handle.write("# n m d ideal_ua transistors_ua model_ua\n")
        for sample in range(main_codes.size):
            handle.write(f"{sample} {main_codes[sample]} {diff_codes[sample]} {ideal[sample]:.4f} "
                         f"{transistors[sample]:.4f} {model[sample]:.4f}\n")

    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
