"""Murdac model weights, codes and Icarus runs"""

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNITS = 32
BITS = 7
ELEMENTS = ("a", "b")
MAIN_MAX = 32
DIFF_MAX = 127
UNIT_UA = 8.0
BIT_UA = UNIT_UA / 64

MODEL_SOURCES = ["model/murdac_model.sv", "model/murdac_shaper.sv", "model/murdac_dac.sv", "rtl/murdac_select.sv"]
PLAY_SOURCES = ["model/murdac_play.sv", "model/murdac_dac.sv", "rtl/murdac_select.sv"]

# Element-selection modes of murdac_select, by the value of its mode input
MODES = {0: "fixed", 1: "rotate", 2: "dwa"}

# Weights file, also written at the head of every such file
FORMAT = (
    "Each line is 'name index value', and a line that begins with # is a comment.",
    "unit_source K, unit_sink K: PMOS source and NMOS sink current of main unit K (0 to 31), uA",
    "a_source K, a_sink K, b_source K, b_sink K: the same for bit K (0 to 6) of DIFF-DAC element A and B, uA",
    "dummy 0: what the dummies of both elements leave on outp, sources less sinks, uA",
    "noise_floor_pa 0: white density of one unit's differential output current, pA/rtHz",
    "noise_corner_hz 0: frequency at which the unit's 1/f part equals that floor, Hz",
    "bias_floor_pa 0: white density of the bias noise common to every main unit, per unit of signed code, pA/rtHz",
    "bias_corner_hz 0: frequency at which that common term's 1/f part equals its floor, Hz",
)
# Edge terms file: per quad type, the loss (ns of output level) and the charge (fC) at each switch
QUAD_TYPES = ("main", "msb", "lsb")
EDGE_NAMES = tuple(f"quad_loss_{quad}_ns" for quad in QUAD_TYPES) + tuple(f"quad_charge_{quad}_fc" for quad in QUAD_TYPES)
EDGE_FORMAT = (
    "Each line is 'name value', and a line that begins with # is a comment.",
    "quad_loss_TYPE_ns: charge taken per switching quad, in ns times the output level (uA), so fC",
    "quad_charge_TYPE_fc: charge per switching quad that does not follow the level, fC",
    "TYPE is main (a main unit), msb (a DIFF-DAC MSB) or lsb (one of the six DIFF-DAC LSB quads).",
)
EDGE_LIMITS = {"ns": 1.0, "fc": 1000.0}

ARRAYS = {"unit_source": UNITS, "unit_sink": UNITS,
          **{f"{element}_{side}": BITS for element in ELEMENTS for side in ("source", "sink")}}
SCALARS = ("dummy", "noise_floor_pa", "noise_corner_hz", "bias_floor_pa", "bias_corner_hz")
LINE = re.compile(r"^(\w+) (\d+) (\S+)$")


class ModelError(Exception):
    pass


def ideal_weights(noise_floor_pa=0.0, noise_corner_hz=0.0, bias_floor_pa=0.0, bias_corner_hz=0.0):
    weights = {"unit_source": [UNIT_UA] * UNITS, "unit_sink": [UNIT_UA] * UNITS}
    for element in ELEMENTS:
        for side in ("source", "sink"):
            weights[f"{element}_{side}"] = [BIT_UA * 2 ** bit for bit in range(BITS)]
    weights.update(dummy=0.0, noise_floor_pa=noise_floor_pa, noise_corner_hz=noise_corner_hz,
                   bias_floor_pa=bias_floor_pa, bias_corner_hz=bias_corner_hz)
    return weights


def write_weights(path, weights, comments=()):
    lines = ["# Murdac block weights", *(f"# {comment}" for comment in (*comments, *FORMAT))]
    for name, size in ARRAYS.items():
        lines += [f"{name} {index} {value:.12g}" for index, value in enumerate(weights[name])]
    lines += [f"{name} 0 {weights[name]:.12g}" for name in SCALARS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_weights(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read weights {path}: {error.strerror}")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ModelError(f"weights {path} line {number} is not 'name index value'")
        name, index = match[1], int(match[2])
        try:
            value = float(match[3])
        except ValueError:
            raise ModelError(f"weights {path} line {number} holds a value that is not a number")
        size = ARRAYS.get(name, 1 if name in SCALARS else 0)
        if index >= size:
            raise ModelError(f"weights {path} line {number} names an unknown entry {name} {index}")
        if not math.isfinite(value):
            raise ModelError(f"weights {path} line {number} holds NaN or infinity")
        if (name, index) in found:
            raise ModelError(f"weights {path} line {number} repeats {name} {index}")
        found[name, index] = value

    missing = [f"{name} {index}" for name, size in ARRAYS.items() for index in range(size) if (name, index) not in found]
    missing += [f"{name} 0" for name in SCALARS if (name, 0) not in found]
    if missing:
        raise ModelError(f"weights {path} lack {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    weights = {name: [found[name, index] for index in range(size)] for name, size in ARRAYS.items()}
    weights.update({name: found[name, 0] for name in SCALARS})

    currents = [value for name in ARRAYS for value in weights[name]]
    if min(currents) <= 0:
        raise ModelError(f"weights {path} hold a current that is not positive")
    if min(weights[name] for name in SCALARS[1:]) < 0:
        raise ModelError(f"weights {path} hold a negative noise figure")
    return weights


def write_edges(path, edges, comments=()):
    lines = ["# Murdac edge terms", *(f"# {comment}" for comment in (*comments, *EDGE_FORMAT))]
    lines += [f"{name} {edges[name]:.12g}" for name in EDGE_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_edges(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read edge terms {path}: {error.strerror}")
    edges = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"edge terms {path} line {number} is not 'name value'")
        name, value = fields
        if name not in EDGE_NAMES:
            raise ModelError(f"edge terms {path} line {number} names an unknown term {name}")
        if name in edges:
            raise ModelError(f"edge terms {path} line {number} repeats {name}")
        edges[name] = check_edge_term(name, value, f"edge terms {path} line {number}")
    missing = [name for name in EDGE_NAMES if name not in edges]
    if missing:
        raise ModelError(f"edge terms {path} lack {', '.join(missing)}")
    return edges


def check_edge_term(name, text, where):
    """One edge term as a number, refused when it cannot be a loss in ns or a charge in fC."""
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where} gives {name} = {text}, which is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{where} gives {name} = {text}")
    limit = EDGE_LIMITS[name.rsplit("_", 1)[1]]
    if abs(value) > limit:
        raise ModelError(f"{where} gives {name} = {text}, beyond {limit:g} in size, so its unit is wrong")
    return value


def check_mode(mode):
    """The mode as a key of MODES. Mode 3 acts as mode 0 in murdac_select and is refused, so that a record is
    always named by the mode it ran in."""
    if isinstance(mode, bool) or not isinstance(mode, int) or mode not in MODES:
        names = ", ".join(f"{value} ({name})" for value, name in MODES.items())
        raise ModelError(f"mode {mode!r} is not one of {names}")
    return mode


def read_codes(path):
    """Rows (n, m, d) of a code record such as build/record.txt, n counting from 0."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read codes {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise ModelError(f"codes {path} line {number} is not three unsigned integers")
        sample, main_code, diff_code = map(int, fields)
        if sample != len(rows):
            raise ModelError(f"codes {path} line {number} is sample {sample}, {len(rows)} expected")
        if main_code > MAIN_MAX or diff_code > DIFF_MAX:
            raise ModelError(f"codes {path} line {number} has a code out of range")
        rows.append((sample, main_code, diff_code))
    if not rows:
        raise ModelError(f"codes {path} hold no line")
    return rows


def build(sources, image, defines=None):
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image)]
    command += [f"-D{name}={value}" for name, value in (defines or {}).items()]
    command += [str(ROOT / source) for source in sources]
    top = Path(sources[0]).stem
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")


def run(image, plusargs, log=None):
    command = ["vvp", "-n", str(image)] + [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True)
    if log is not None:
        Path(log).write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    # $fatal ends vvp with a non-zero code, but check the message too
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        raise ModelError(f"vvp failed on {Path(image).name}: {' / '.join(lines[-2:])}" + (f"; see {log}" if log else ""))
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
