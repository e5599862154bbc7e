#!/usr/bin/env python3
"""Murdac model bench"""

import argparse
import os
import sys
from pathlib import Path

import model_blocks
import murdac_model
import spectrum
from murdac_model import MODES, ModelError
from spectrum import SpectrumError

SAMPLES = 2 ** 16
WARMUP = 4096
# 11 cycles in 2^16 samples, 1049 Hz: an odd count, so the tone takes a new phase at every sample
TONE_CYCLES = 11
OBN_HZ = (20e3, 3.125e6)
AUDIO_HZ = (20.0, 20e3)
DEFAULT_SEED = 1

# record name: tone level (dBFS), weights, noise, edge terms, mode
# Equal units give the same output in every mode, so the ideal record runs once.
RECORDS = {
    "ideal60": (-60.0, "ideal_weights.txt", 0, None, 0),
    **{f"tone{-level:g}_{name}": (level, "weights.txt", 1, "edges.txt", mode)
       for mode, name in MODES.items() for level in (-60.0, -6.0)},
}

# The rotate mode is the one a user picks for THD+N, so the stretch row judges it
THDN_MODE = "rotate"
SHAPER_FIGURES = ("peak_integral_lsb", "clipped_samples", "range_aware")


def leave_out_bias_noise(path):
    weights = murdac_model.read_weights(path)
    weights.update(bias_floor_pa=0.0, bias_corner_hz=0.0)
    murdac_model.write_weights(path, weights, ["Bias noise left out by --bias-noise 0."])


def run_records(folder, range_aware, seed, samples):
    image = folder / "murdac_model.vvp"
    defines = {} if range_aware is None else {"SHAPER_RANGE_AWARE": range_aware}
    murdac_model.build(murdac_model.MODEL_SOURCES, image, defines)
    statistics = {}
    for name, (level, weights, noise, edges, mode) in RECORDS.items():
        print(f"model_bench: {name}, {level:g} dBFS, {MODES[mode]} mode, {weights}, noise {'on' if noise else 'off'}, "
              f"edge terms {edges or 'none'}", file=sys.stderr)
        out = folder / f"{name}.txt"
        out.unlink(missing_ok=True)
        statistics[name] = murdac_model.run(image, {
            "weights": folder / weights, "edges": folder / edges if edges else "none",
            "out": out, "samples": samples, "warmup": WARMUP, "cycles": TONE_CYCLES,
            "amplitude_db": level, "noise": noise, "seed": seed, "mode": mode}, folder / f"{name}.log")
        for figure in (*SHAPER_FIGURES, "mode"):
            if figure not in statistics[name]:
                raise ModelError(f"the model printed no {figure} for {name}; see {folder / name}.log")
        if statistics[name]["mode"] != mode:
            raise ModelError(f"the model ran {name} in mode {statistics[name]['mode']:g}, not {mode}")
    return statistics


def shaper_statistics(statistics, level):
    """The shaper's figures at one level, which must not depend on the element-selection mode."""
    names = [f"tone{level}_{mode}" for mode in MODES.values()]
    first = statistics[names[0]]
    for name in names[1:]:
        for figure in SHAPER_FIGURES:
            if statistics[name][figure] != first[figure]:
                raise ModelError(f"{figure} is {statistics[name][figure]:g} in {name} but {first[figure]:g} in "
                                 f"{names[0]}; the shaper must not see the mode")
    return first


def mode_figures(records, mode):
    """Figures of one element-selection mode, from its -60 and -6 dBFS records."""
    tone60 = records[f"tone60_{mode}"]
    tone6 = records[f"tone6_{mode}"]
    obn = spectrum.band_dbfs(tone60["i_average_ua"], *OBN_HZ)
    obn_main = spectrum.band_dbfs(tone60["i_main_ua"], *OBN_HZ)
    spur_hz, spur = spectrum.largest_tone_dbfs(tone60["i_average_ua"], *spectrum.AM_HZ)
    return {
        f"obn_{mode}_dbfs": obn,
        f"obn_main_{mode}_dbfs": obn_main,
        f"reduction_{mode}_db": obn_main - obn,
        f"thdn_{mode}_db": spectrum.thdn_db(tone6["i_average_ua"], TONE_CYCLES, *AUDIO_HZ),
        f"thdn_settled_{mode}_db": spectrum.thdn_db(tone6["i_total_ua"], TONE_CYCLES, *AUDIO_HZ),
        f"am_band_{mode}_dbfs": spectrum.am_band_dbfs(tone60["i_average_ua"]),
        f"am_spur_{mode}_dbfs": spur,
        f"am_spur_{mode}_khz": spur_hz / 1e3,
        f"tone_m60_{mode}_dbfs": spectrum.tone_dbfs(tone60["i_average_ua"], TONE_CYCLES),
        f"tone_m6_{mode}_dbfs": spectrum.tone_dbfs(tone6["i_average_ua"], TONE_CYCLES),
    }


def spectrum_figures(folder, statistics, samples):
    records = {name: spectrum.load_record(folder / f"{name}.txt", minimum=samples) for name in RECORDS}
    for name, record in records.items():
        if record["n"].size != samples:
            raise ModelError(f"{name}.txt has {record['n'].size} samples, {samples} expected")

    # Take the combined output as its period average, which carries the edge terms
    per_mode = {}
    for mode in MODES.values():
        per_mode |= mode_figures(records, mode)
    obn = {value: per_mode[f"obn_{name}_dbfs"] for value, name in MODES.items()}
    reduction = {value: per_mode[f"reduction_{name}_db"] for value, name in MODES.items()}
    obn_worst = max(obn, key=obn.get)
    reduction_worst = min(reduction, key=reduction.get)
    shaper60 = shaper_statistics(statistics, 60)
    shaper6 = shaper_statistics(statistics, 6)

    # Give the rows the worst mode's OBN and reduction and the rotate mode's THD+N
    return {
        "obn_dbfs": obn[obn_worst],
        "obn_worst_mode": obn_worst,
        "reduction_db": reduction[reduction_worst],
        "reduction_worst_mode": reduction_worst,
        "thdn_db": per_mode[f"thdn_{THDN_MODE}_db"],
        "thdn_settled_db": per_mode[f"thdn_settled_{THDN_MODE}_db"],
        "obn_main_dbfs": per_mode["obn_main_fixed_dbfs"],
        "obn_ideal_dbfs": spectrum.band_dbfs(records["ideal60"]["i_average_ua"], *OBN_HZ),
        "tone_m60_dbfs": per_mode["tone_m60_fixed_dbfs"],
        "tone_m6_dbfs": per_mode["tone_m6_fixed_dbfs"],
        "peak_integral_lsb_m60": shaper60["peak_integral_lsb"],
        "clipped_samples_m60": int(shaper60["clipped_samples"]),
        "peak_integral_lsb_m6": shaper6["peak_integral_lsb"],
        "clipped_samples_m6": int(shaper6["clipped_samples"]),
        "range_aware": int(shaper60["range_aware"]),
        **per_mode,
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
            leave_out_bias_noise(folder / "weights.txt")

        # Play the ideal record and both tones in every mode, then take their spectra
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
