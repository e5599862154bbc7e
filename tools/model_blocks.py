#!/usr/bin/env python3
"""Murdac block runs for the model"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import murdac_model
from murdac_model import BITS, ELEMENTS, UNITS, ModelError

ROOT = Path(__file__).resolve().parent.parent
SWITCHING_DECK = ROOT / "benches" / "switching.sp"
BIAS_NOISE_DECK = ROOT / "benches" / "bias_noise.sp"
BIAS_SPECTRA = ("bias_noise_full.txt", "bias_noise_mid.txt")
LOAD_OHM = 100.0
NOISE_FIT_HZ = (10.0, 1e6)
AUDIO_HZ = (20.0, 20e3)
DAC_NOISE_SHARES = 36
# A tone's THD+N takes the common term's sidebands from about 2 Hz off the tone (three
# Hann bins of 0.75 Hz), so the model's term carries the measured power from 2 Hz up.
BIAS_FIT_HZ = (2.0, 20e3)
VALUE = re.compile(r"^(\w+) = (\S+)$")
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|Timestep too small|no such command", re.I)
BIT_NAMES = [f"{element}_{side}_{bit}" for element in ELEMENTS for side in ("source", "sink") for bit in range(BITS)]
DC_NAMES = [f"unit_{side}_{unit}" for side in ("source", "sink") for unit in range(UNITS)] + BIT_NAMES + ["dummy"]

# Bias lines that run from murdac_bias to every unit
BIAS_NETS = ("vbp", "vbn", "vbpc", "vbnc")


def bias_instance():
    """The bias with settle tied low, so that its line filters are in."""
    return f"xbias vdda 0 iref 0 {' '.join(BIAS_NETS)} murdac_bias"


def array_instance(sources, sinks):
    """The main array, its 32 units' drains on the nets given."""
    words = ["vdda", "0", "vbp", "vbn", *sources, *sinks, "murdac_unit_array"]
    lines, line = [], "xunits"
    for word in words:
        if len(line) + len(word) + 1 > 78:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def switch_instance(name, sw, swb, source, sink, outp, outn):
    return f"{name} vdda 0 vbpc vbnc {sw} {swb} {source} {sink} {outp} {outn} murdac_unit_switch"


def supplies(ac=""):
    return f"""\
* supplies and reference
vvdda vdda 0 {{vdd}}
vmid mid 0 {{vdd/2}}
iref vdda iref dc 8u{ac}
{bias_instance()}
"""


def includes(header, netlist):
    return f'.include "{header}"\n.include "{netlist}"\n'


def dc_deck(header, netlist):
    lines = ["Murdac model block currents", "", includes(header, netlist), supplies()]

    # Steer every unit one way, with its source and sink sensed at mid supply
    lines.append("* 32 units, outputs held at mid supply and sensed")
    lines += ["vsw sw 0 {vdd}", "vswn swn 0 0",
              array_instance([f"pu{unit}" for unit in range(UNITS)], [f"nu{unit}" for unit in range(UNITS)])]
    for unit in range(UNITS):
        lines += [switch_instance(f"xunit{unit}", "sw", "swn", f"pu{unit}", f"nu{unit}", f"op{unit}", f"on{unit}"),
                  f"vsp{unit} op{unit} mid 0", f"vsn{unit} mid on{unit} 0"]

    # Sense every bit of both elements through its cascoded switch, as the core wires it
    lines += ["", "* DIFF-DAC pair, every bit steered one way, its outputs held at mid supply and sensed",
              "xarray vdda 0 vbp vbn outp"]
    for element in ELEMENTS:
        for side in "pn":
            lines.append("+ " + " ".join(f"{side}{element}{bit}" for bit in reversed(range(BITS))))
    lines += ["+ murdac_diff_array", "vsoutp outp mid 0"]
    for element in ELEMENTS:
        for bit in range(BITS):
            lines += [switch_instance(f"xsw{element}{bit}", "sw", "swn", f"p{element}{bit}", f"n{element}{bit}",
                                      f"sp{element}{bit}", f"sn{element}{bit}"),
                      f"vsp{element}{bit} sp{element}{bit} mid 0", f"vsn{element}{bit} mid sn{element}{bit} 0"]

    # Print every current in uA
    lines += ["", ".control", "set num_threads=1", "op"]
    for unit in range(UNITS):
        lines += [f"let unit_source_{unit} = i(vsp{unit})*1e6", f"let unit_sink_{unit} = i(vsn{unit})*1e6"]
    for element in ELEMENTS:
        for bit in range(BITS):
            lines += [f"let {element}_source_{bit} = i(vsp{element}{bit})*1e6",
                      f"let {element}_sink_{bit} = i(vsn{element}{bit})*1e6"]
    lines.append("let dummy = i(vsoutp)*1e6")
    lines += [f"print {name}" for name in DC_NAMES]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def noise_control(spectrum_path, steered):
    return f"""\
.control
set num_threads=1
* KLU breaks .noise
option sparse
op
let {steered} = (v(outp) - v(outn))/{LOAD_OHM:g}*1e6
print {steered}
noise v(outp,outn) iref dec 10 {NOISE_FIT_HZ[0]:g} 10meg 1
setplot noise1
wrdata {spectrum_path} onoise_spectrum
.endc

.end
"""


# Integrate the flicker noise of the unit's sink and source devices in the audio band
FLICKER_CONTROL = """\
noise v(outp,outn) iref dec 10 20 20k 1
setplot noise4
let unit_sink_flicker_na = onoise_total.m.xunits.xmn0.msky130_fd_pr__nfet_01v8.1overf/100*1e9
let unit_source_flicker_na = onoise_total.m.xunits.xmp0.msky130_fd_pr__pfet_01v8.1overf/100*1e9
print unit_sink_flicker_na unit_source_flicker_na
.endc"""
FLICKER_NAMES = ("unit_sink_flicker_na", "unit_source_flicker_na")


def noise_deck(header, netlist, spectrum_path):
    capacitors = "\n".join(f"c{net} {net} {'vdda' if net.startswith('vbp') else '0'} 1" for net in BIAS_NETS)
    return f"""Murdac model unit noise

{includes(header, netlist)}
{supplies(ac=" ac 1")}
* The bias block sets the operating point, and 1 F on each bias line keeps its noise out.
* In the DAC that noise reaches every unit alike and the bias runs take it instead.
{capacitors}

* unit 0 steered one way into noiseless loads, which stand for the virtual ground
* The other units' drains are held at mid supply, so their noise stays off the outputs.
vsw sw 0 {{vdd}}
vswn swn 0 0
{array_instance(["pd"] + ["prest"] * (UNITS - 1), ["nd"] + ["nrest"] * (UNITS - 1))}
{switch_instance("xunit", "sw", "swn", "pd", "nd", "outp", "outn")}
vprest prest 0 {{vdd/2}}
vnrest nrest 0 {{vdd/2}}
rlp outp mid {LOAD_OHM:g} noisy=0
rln outn mid {LOAD_OHM:g} noisy=0

{noise_control(spectrum_path, "unit_steered_ua").replace(".endc", FLICKER_CONTROL)}"""


def bench_deck(header, netlist, deck, name):
    """A bench's own deck behind this bench's header and netlist, under a title of its own."""
    try:
        lines = Path(deck).read_text().split("\n")
    except OSError as error:
        raise ModelError(f"cannot read the {name} deck {deck}: {error.strerror}")
    return "\n".join([f"Murdac model {name} run", "", includes(header, netlist), *lines[1:]])


def switching_deck(header, netlist, deck=SWITCHING_DECK):
    """The switching bench's own deck, which gives the edge terms."""
    return bench_deck(header, netlist, deck, "switching")


def bias_noise_deck(header, netlist, deck=BIAS_NOISE_DECK):
    """The bias_noise bench's own deck, which writes the spectra at full scale and mid code."""
    return bench_deck(header, netlist, deck, "bias noise")


def run_ngspice(deck_path, log_path):
    done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True,
                          cwd=Path(deck_path).parent)
    text = done.stdout + done.stderr
    Path(log_path).write_text(text)
    errors = [line for line in text.splitlines() if SPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {done.returncode}"
        raise ModelError(f"ngspice failed on {Path(deck_path).name}: {detail}; see {log_path}")
    return text


def printed_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match[1].lower()] = match[2]
    return values


def parse_currents(text):
    """Currents in uA from the printed lines of the DC deck, as weights lists."""
    printed = printed_values(text)
    missing = [name for name in DC_NAMES if name not in printed]
    if missing:
        raise ModelError(f"the DC run printed no {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    currents = {}
    for name in DC_NAMES:
        try:
            currents[name] = float(printed[name])
        except ValueError:
            raise ModelError(f"the DC run printed {name} = {printed[name]}, which is not a number")
        if not math.isfinite(currents[name]):
            raise ModelError(f"the DC run printed {name} = {printed[name]}")
        if name != "dummy" and currents[name] <= 0:
            raise ModelError(f"{name} is {currents[name]:g} uA, so that output does not carry its current")

    weights = {f"unit_{side}": [currents[f"unit_{side}_{unit}"] for unit in range(UNITS)] for side in ("source", "sink")}
    for element in ELEMENTS:
        for side in ("source", "sink"):
            weights[f"{element}_{side}"] = [currents[f"{element}_{side}_{bit}"] for bit in range(BITS)]
    weights["dummy"] = currents["dummy"]
    return weights


def check_steered(text, name="unit_steered_ua", expected_ua=16.0, tolerance_ua=8.0):
    printed = printed_values(text)
    if name not in printed:
        raise ModelError(f"the noise run printed no {name}")
    try:
        steered = float(printed[name])
    except ValueError:
        raise ModelError(f"the noise run printed {name} = {printed[name]}")
    if not abs(steered - expected_ua) < tolerance_ua:
        raise ModelError(f"the noise run's units give {steered:g} uA, not about {expected_ua:g} uA, so they are not steered")
    return steered


def parse_edges(text):
    """The six edge terms from the switching run's printed lines."""
    printed = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            printed[match[1].lower()] = match[2]
    missing = [name for name in murdac_model.EDGE_NAMES if name not in printed]
    if missing:
        raise ModelError(f"the switching run printed no {', '.join(missing)}, so the model has no edge terms")
    return {name: murdac_model.check_edge_term(name, printed[name], "the switching run")
            for name in murdac_model.EDGE_NAMES}


def read_spectrum(path):
    """Frequencies and output current density (A/rtHz) from the wrdata file of the noise run."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read noise spectrum {path}: {error.strerror}")
    if len(rows) < 10:
        raise ModelError(f"noise spectrum {path} has {len(rows)} points, at least 10 needed")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise ModelError(f"noise spectrum {path} holds a value that is not a number")
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ModelError(f"noise spectrum {path} is not two finite columns")
    frequency, density = data[:, 0], data[:, 1] / LOAD_OHM
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density <= 0):
        raise ModelError(f"noise spectrum {path} is not a rising frequency with positive densities")
    return frequency, density


def bias_density(full_scale, mid_code):
    """Common bias noise per unit of signed code (A/rtHz) from the runs at full scale and mid code.

    Full scale carries 32 units' worth of it and mid code none, while the units' own noise is
    the same in both runs.
    """
    frequency, full_density = full_scale
    mid_frequency, mid_density = mid_code
    if frequency.shape != mid_frequency.shape or np.any(np.abs(frequency / mid_frequency - 1) > 1e-6):
        raise ModelError("the full-scale and mid-code noise runs do not share their frequencies")
    excess = full_density ** 2 - mid_density ** 2
    inside = (frequency >= BIAS_FIT_HZ[0] * 0.999) & (frequency <= BIAS_FIT_HZ[1] * 1.001)
    if np.any(excess[inside] <= 0):
        worst = frequency[inside][np.argmin(excess[inside])]
        raise ModelError(f"the full-scale noise is not above the mid-code noise at {worst:g} Hz, "
                         "so the bias term cannot be taken from their difference")
    return frequency[inside], np.sqrt(excess[inside]) / UNITS


def fit_noise(frequency, density, band=NOISE_FIT_HZ):
    """Floor (A/rtHz) and corner (Hz) of S(f) = floor^2 (1 + corner / f) fitted to a density.

    The fit is linear in floor^2 and floor^2 corner and weighs the relative error, so every
    decade counts alike.
    """
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 4:
        raise ModelError(f"the noise spectrum holds {inside.sum()} points from {band[0]:g} to {band[1]:g} Hz")
    power = density[inside] ** 2
    design = np.column_stack((1.0 / power, 1.0 / (frequency[inside] * power)))
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones(power.size), rcond=None)

    # Take a corner within rounding of zero as zero, since a white density fits to one
    corner = flicker / white if white > 0 else -1.0
    if corner < -1e-3:
        raise ModelError(f"the noise fit gives a floor of {white:.3g} A^2/Hz and a flicker term of {flicker:.3g}, "
                         "so the spectrum is not a white floor with 1/f below it")
    return math.sqrt(white), max(corner, 0.0)


def band_shape(frequency, density, band=BIAS_FIT_HZ):
    """Floor (A/rtHz) and corner (Hz) of S(f) = floor^2 (1 + corner / f) that carry a density's band power.

    A filtered bias falls faster than 1/f at the bottom of the band, which that shape cannot
    follow. The floor is therefore the density at the top of the band, and the corner gives the
    shape exactly the band's measured power. A density that rises across the band gets a white
    floor of its band power instead.
    """
    low, high = band
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if inside.sum() < 4:
        raise ModelError(f"the noise spectrum holds {inside.sum()} points from {low:g} to {high:g} Hz")
    if frequency[inside][0] > low * 1.001 or frequency[inside][-1] < high * 0.999:
        raise ModelError(f"the noise spectrum spans {frequency[inside][0]:g} to {frequency[inside][-1]:g} Hz, "
                         f"not {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise ModelError("the noise spectrum holds a density that is not a positive number")
    power = power_law_power(frequency[inside], density[inside])
    floor = density[inside][-1]
    if floor ** 2 * (high - low) >= power:
        return math.sqrt(power / (high - low)), 0.0
    return floor, (power / floor ** 2 - (high - low)) / math.log(high / low)


def power_law_power(frequency, density):
    """Power of a density (A^2) between its first and last point, each step a power law, as .noise integrates."""
    power = density ** 2
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    near_inverse = np.abs(slope + 1) < 1e-9
    steps = np.where(near_inverse, power[:-1] * frequency[:-1] * np.log(ratio),
                     power[:-1] * frequency[:-1] * (ratio ** (slope + 1) - 1) / np.where(near_inverse, 1.0, slope + 1))
    return float(np.sum(steps))


def band_rms(frequency, density, low, high):
    """Rms of a density between two frequencies, integrated in log frequency."""
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise ModelError(f"the noise spectrum holds too few points from {low:g} to {high:g} Hz")
    log_frequency = np.log(frequency[inside])
    integrand = density[inside] ** 2 * frequency[inside]
    return math.sqrt(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(log_frequency)))


def fitted_rms(floor, corner, low, high):
    return floor * math.sqrt((high - low) + corner * math.log(high / low))


def figures(weights, floor, corner, measured_rms, bias_rms):
    units = np.array(weights["unit_source"]) + np.array(weights["unit_sink"])
    unit_mean = units.mean() / 2
    result = {
        "unit_mean_ua": unit_mean,
        "unit_sigma_pct": 100 * np.std(units, ddof=1) / units.mean(),
    }
    for element in ELEMENTS:
        bits = np.array(weights[f"{element}_source"]) + np.array(weights[f"{element}_sink"])
        result[f"diff_msb_ratio_{element}"] = bits[-1] / units.mean()
        result[f"diff_gain_{element}"] = bits.sum() / (units.mean() * (2 ** BITS - 1) / 64)
    result.update({
        "dummy_ua": weights["dummy"],
        "noise_floor_pa": floor * 1e12,
        "noise_corner_hz": corner,
        "unit_noise_na": measured_rms * 1e9,
        "unit_noise_fit_na": fitted_rms(floor, corner, *AUDIO_HZ) * 1e9,
        "dac_noise_na": math.sqrt(DAC_NOISE_SHARES) * fitted_rms(floor, corner, *AUDIO_HZ) * 1e9,
        "bias_floor_pa": weights["bias_floor_pa"],
        "bias_corner_hz": weights["bias_corner_hz"],
        "bias_noise_fs_na": UNITS * bias_rms * 1e9,
        "bias_noise_fs_fit_na": UNITS * fitted_rms(weights["bias_floor_pa"] * 1e-12, weights["bias_corner_hz"],
                                                   *AUDIO_HZ) * 1e9,
    })
    return result


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run this inside a signoff command bench")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def unit_flicker(text):
    """The flicker noise of one unit's sink and source, nA rms from 20 Hz to 20 kHz."""
    printed = printed_values(text)
    flicker = {}
    for name in FLICKER_NAMES:
        if name not in printed:
            raise ModelError(f"the unit noise run printed no {name}")
        try:
            flicker[name] = float(printed[name])
        except ValueError:
            raise ModelError(f"the unit noise run printed {name} as {printed[name]!r}, not a number")
        if not 0 < flicker[name] < 100:
            raise ModelError(f"the unit noise run printed {name} = {flicker[name]:g} nA, outside 0 to 100 nA")
    return flicker


def run_spectrum(folder, name, text, steered, expected_ua, tolerance_ua):
    """Run one noise deck and read its spectrum, after checking how its units are steered."""
    deck = folder / f"{name}.sp"
    spectrum = folder / f"{name}.txt"
    spectrum.unlink(missing_ok=True)
    deck.write_text(text(spectrum.name))
    check_steered(run_ngspice(deck, folder / f"{name}.log"), steered, expected_ua, tolerance_ua)
    return read_spectrum(spectrum)


def block_runs(weights_path, edges_path):
    """Run every deck at the bench's corner and seed, write the weights and edge terms, return the figures."""
    told = environment()
    folder = Path(told["SIGNOFF_DIR"])
    header, netlist = told["SIGNOFF_HEADER"], told["SIGNOFF_NETLIST"]
    seed = told["SIGNOFF_SEED"] or "none"

    # Run the DC deck
    print(f"model_blocks: DC run at {told['SIGNOFF_CORNER']}, seed {seed}", file=sys.stderr)
    deck = folder / "blocks_dc.sp"
    deck.write_text(dc_deck(header, netlist))
    weights = parse_currents(run_ngspice(deck, folder / "blocks_dc.log"))

    # Run the unit noise deck and fit it
    print("model_blocks: unit noise run", file=sys.stderr)
    frequency, density = run_spectrum(folder, "blocks_noise", lambda path: noise_deck(header, netlist, path),
                                      "unit_steered_ua", 16.0, 8.0)
    floor, corner = fit_noise(frequency, density)
    weights.update(noise_floor_pa=floor * 1e12, noise_corner_hz=corner)
    flicker = unit_flicker((folder / "blocks_noise.log").read_text())

    # Run the bias noise bench's deck and shape the difference of its spectra
    print("model_blocks: bias noise run at full scale and mid code", file=sys.stderr)
    full_path, mid_path = (folder / name for name in BIAS_SPECTRA)
    for path in (full_path, mid_path):
        path.unlink(missing_ok=True)
    deck = folder / "blocks_bias_noise.sp"
    deck.write_text(bias_noise_deck(header, netlist))
    text = run_ngspice(deck, folder / "blocks_bias_noise.log")
    check_steered(text, "full_steered_ua", 512.0, 256.0)
    check_steered(text, "mid_steered_ua", 0.0, 8.0)
    bias_frequency, bias = bias_density(read_spectrum(full_path), read_spectrum(mid_path))
    bias_floor, bias_corner = band_shape(bias_frequency, bias)
    weights.update(bias_floor_pa=bias_floor * 1e12, bias_corner_hz=bias_corner)

    # Run the switching deck for the edge terms
    print("model_blocks: switching run for the edge terms", file=sys.stderr)
    deck = folder / "blocks_switching.sp"
    deck.write_text(switching_deck(header, netlist))
    edges = parse_edges(run_ngspice(deck, folder / "blocks_switching.log"))

    written = f"Written by tools/model_blocks.py at corner {told['SIGNOFF_CORNER']}, seed {seed}."
    murdac_model.write_weights(weights_path, weights, [written])
    murdac_model.read_weights(weights_path)
    murdac_model.write_edges(edges_path, edges, [written])
    murdac_model.read_edges(edges_path)
    return figures(weights, floor, corner, band_rms(frequency, density, *AUDIO_HZ),
                   band_rms(bias_frequency, bias, *AUDIO_HZ)) | flicker | edges


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC and .noise runs of the blocks that the Murdac model needs")
    parser.add_argument("--weights", help="weights file to write (default: weights.txt in $SIGNOFF_DIR)")
    parser.add_argument("--edges", help="edge terms file to write (default: edges.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder = Path(environment()["SIGNOFF_DIR"])
        results = block_runs(args.weights or folder / "weights.txt", args.edges or folder / "edges.txt")
    except ModelError as error:
        print(f"model_blocks: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
