#!/usr/bin/env python3
"""Murdac model bench"""

import argparse
import os
import sys
from pathlib import Path

import model_blocks
import murdac_model
import spectrum
from murdac_model import ModelError
from spectrum import SpectrumError

SAMPLES = 2 ** 16
WARMUP = 4096
# 11 cycles in 2^16 samples, 1049 Hz: an odd count, so the tone takes a new phase at every sample
TONE_CYCLES = 11
OBN_HZ = (20e3, 3.125e6)
AUDIO_HZ = (20.0, 20e3)
DEFAULT_SEED = 1

# record name: tone level (dBFS), weights, noise, edge terms
RECORDS = {
    "tone60": (-60.0, "weights.txt", 1, "edges.txt"),
    "tone6": (-6.0, "weights.txt", 1, "edges.txt"),
    "ideal60": (-60.0, "ideal_weights.txt", 0, None),
}


def run_records(folder, range_aware, seed, samples):
    image = folder / "murdac_model.vvp"
    defines = {} if range_aware is None else {"SHAPER_RANGE_AWARE": range_aware}
    murdac_model.build(murdac_model.MODEL_SOURCES, image, defines)
    statistics = {}
    for name, (level, weights, noise, edges) in RECORDS.items():
        print(f"model_bench: {name}, {level:g} dBFS, {weights}, noise {'on' if noise else 'off'}, "
              f"edge terms {edges or 'none'}", file=sys.stderr)
        out = folder / f"{name}.txt"
        out.unlink(missing_ok=True)
        statistics[name] = murdac_model.run(image, {
            "weights": folder / weights, "edges": folder / edges if edges else "none",
            "out": out, "samples": samples, "warmup": WARMUP,
            "cycles": TONE_CYCLES, "amplitude_db": level, "noise": noise, "seed": seed}, folder / f"{name}.log")
        for figure in ("peak_integral_lsb", "clipped_samples", "range_aware"):
            if figure not in statistics[name]:
                raise ModelError(f"the model printed no {figure} for {name}; see {folder / name}.log")
    return statistics


def spectrum_figures(folder, statistics, samples):
    records = {name: spectrum.load_record(folder / f"{name}.txt", minimum=samples) for name in RECORDS}
    for name, record in records.items():
        if record["n"].size != samples:
            raise ModelError(f"{name}.txt has {record['n'].size} samples, {samples} expected")

    # Take the combined output as its period average, which carries the edge terms
    tone = records["tone60"]
    obn = spectrum.band_dbfs(tone["i_average_ua"], *OBN_HZ)
    obn_main = spectrum.band_dbfs(tone["i_main_ua"], *OBN_HZ)
    return {
        "obn_dbfs": obn,
        "obn_main_dbfs": obn_main,
        "reduction_db": obn_main - obn,
        "thdn_db": spectrum.thdn_db(records["tone6"]["i_average_ua"], TONE_CYCLES, *AUDIO_HZ),
        "thdn_settled_db": spectrum.thdn_db(records["tone6"]["i_total_ua"], TONE_CYCLES, *AUDIO_HZ),
        "obn_ideal_dbfs": spectrum.band_dbfs(records["ideal60"]["i_average_ua"], *OBN_HZ),
        "tone_m60_dbfs": spectrum.tone_dbfs(tone["i_average_ua"], TONE_CYCLES),
        "tone_m6_dbfs": spectrum.tone_dbfs(records["tone6"]["i_average_ua"], TONE_CYCLES),
        "peak_integral_lsb_m60": statistics["tone60"]["peak_integral_lsb"],
        "clipped_samples_m60": int(statistics["tone60"]["clipped_samples"]),
        "peak_integral_lsb_m6": statistics["tone6"]["peak_integral_lsb"],
        "clipped_samples_m6": int(statistics["tone6"]["clipped_samples"]),
        "range_aware": int(statistics["tone60"]["range_aware"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs, the Murdac model in Icarus and its spectra")
    parser.add_argument("--range-aware", type=int, choices=(0, 1),
                        help="override the shaper's RANGE_AWARE default")
    parser.add_argument("--bias-noise", type=int, choices=(0, 1), default=1,
                        help="0 leaves the common bias noise out of the records (default 1)")
    args = parser.parse_args(argv)

    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise ModelError("SIGNOFF_DIR is not set; run this as the model bench of signoff/murdac.toml")
        folder = Path(os.environ["SIGNOFF_DIR"])
        seed = int(os.environ.get("SIGNOFF_SEED") or DEFAULT_SEED)

        # Measure the blocks at this corner and seed
        results = model_blocks.block_runs(folder / "weights.txt", folder / "edges.txt")
        murdac_model.write_weights(folder / "ideal_weights.txt", murdac_model.ideal_weights(),
                                   ["Ideal weights, written by tools/model_bench.py."])

        # Take the bias term out only when asked, for a comparison
        if not args.bias_noise:
            print("model_bench: bias noise left out of the records", file=sys.stderr)
            weights = murdac_model.read_weights(folder / "weights.txt")
            weights.update(bias_floor_pa=0.0, bias_corner_hz=0.0)
            murdac_model.write_weights(folder / "weights.txt", weights, ["Bias noise left out by --bias-noise 0."])

        # Play the three records and take their spectra
        statistics = run_records(folder, args.range_aware, seed, SAMPLES)
        results |= spectrum_figures(folder, statistics, SAMPLES)
    except (ModelError, SpectrumError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    results["model_seed"] = seed
    results["bias_noise"] = args.bias_noise
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    used = os.times()
    print(f"model_bench: {sum(used[:4]):.1f} s of CPU with its simulations", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
