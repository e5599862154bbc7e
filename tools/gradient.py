#!/usr/bin/env python3
"""Murdac array gradient and centroid figures"""

import argparse
import dataclasses
import math
import os
import re
import sys
import time

LINEAR_PCT_PER_UM = 1.0 / 1000.0
CORNER_PCT = 1.0

# SKY130 drawing and label layers, as in the kit's KLayout LVS deck
CONDUCTORS = {
    "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
NWELL = (64, 20)
DIFF = (65, 20)
POLY_RESISTOR = (66, 13)
STACK = [("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
         ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3"),
         ("via3", "met4")]
POLARITIES = ("pfet", "nfet")


class GradientError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    x: float
    y: float
    polarity: str
    source: str
    gate: str
    drain: str
    unnamed: frozenset = frozenset()


@dataclasses.dataclass
class Figures:
    count: int
    dx: float
    dy: float
    offset_um: float
    linear_pct: float
    quadratic_pct: float


@dataclasses.dataclass(frozen=True)
class Array:
    title: str
    counts: dict
    dummy_nets: tuple
    names: tuple
    in_lsb: bool


MAIN = Array(
    "main array",
    {(polarity, f"{polarity[0]}{unit}"): 64 for polarity in POLARITIES for unit in range(32)},
    (),
    ("centroid_offset_um", "gradient_linear_pct", "gradient_quadratic_pct"),
    False,
)
DIFF_DAC = Array(
    "DIFF-DAC array",
    {(polarity, f"{polarity[0]}{element}{bit}"): 2 ** bit
     for polarity in POLARITIES for element in "ab" for bit in range(6, -1, -1)},
    ("outp",),
    ("diff_centroid_offset_um", "diff_gradient_linear_lsb", "diff_gradient_quadratic_lsb"),
    True,
)


def centre(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return (min(xs) + max(xs)) / 2.0, (min(ys) + max(ys)) / 2.0


def centroid(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def figures(active, groups):
    """Figures of each group, from the positions of one polarity's active devices in um."""
    if not active:
        raise GradientError("there are no active devices")
    middle_x, middle_y = centre(active)
    mean_x, mean_y = centroid(active)

    # Take the radial gradient to the bounding box's corner, which no device need reach.
    xs = [x for x, _ in active]
    ys = [y for _, y in active]
    corner_squared = ((max(xs) - min(xs)) / 2.0) ** 2 + ((max(ys) - min(ys)) / 2.0) ** 2
    if corner_squared == 0:
        raise GradientError("the active devices all sit at one point, so the array has no extent")

    def radial(points):
        return sum(CORNER_PCT * ((x - middle_x) ** 2 + (y - middle_y) ** 2) / corner_squared for x, y in points) / len(points)

    overall = radial(active)
    found = {}
    for name, points in groups.items():
        if not points:
            raise GradientError(f"group {name} has no devices")
        group_x, group_y = centroid(points)
        found[name] = Figures(
            count=len(points),
            dx=group_x - middle_x,
            dy=group_y - middle_y,
            offset_um=math.hypot(group_x - middle_x, group_y - middle_y),
            linear_pct=math.hypot(group_x - mean_x, group_y - mean_y) * LINEAR_PCT_PER_UM,
            quadratic_pct=radial(points) - overall,
        )
    return found


def in_lsb(count, error_pct):
    return count * error_pct / 100.0


def worst(values):
    """The (key, value) of largest magnitude; the first such in order on a tie."""
    chosen = None
    for key, value in values:
        if chosen is None or abs(value) > abs(chosen[1]):
            chosen = (key, value)
    if chosen is None:
        raise GradientError("there is nothing to take the worst of")
    return chosen


def label(net, device):
    return "an unlabelled net" if net is None or net in device.unnamed else net


def split(devices, array):
    """Active devices grouped by (polarity, drain net), and the dummies."""
    groups = {key: [] for key in array.counts}
    dummies = []
    wanted = {drain for _, drain in array.counts} | set(array.dummy_nets)
    for device in devices:
        where = f"({device.x:.3f}, {device.y:.3f}) um"
        if device.source == device.gate == device.drain:
            dummies.append(device)
            continue

        # pick the diffusion net that the array names as a drain
        sides = [device.source, device.drain]
        named = [net for net in sides if net in wanted]
        if len(named) == 2:
            raise GradientError(f"the {device.polarity} at {where} has two drain nets, {named[0]} and {named[1]}")
        if not named:
            shown = " and ".join(label(net, device) for net in sides)
            if all(net is None or net in device.unnamed for net in sides):
                raise GradientError(f"can't name the drain net of the {device.polarity} at {where}: "
                                    f"neither diffusion net has a label")
            raise GradientError(f"the {device.polarity} at {where} drains into no group of the {array.title}: "
                                f"its diffusion nets are {shown}")
        drain = named[0]
        if drain in array.dummy_nets:
            dummies.append(device)
            continue
        if (device.polarity, drain) not in groups:
            raise GradientError(f"the {device.polarity} at {where} drains into {drain}, "
                                f"which is no {device.polarity} group of the {array.title}")
        groups[(device.polarity, drain)].append(device)
    return groups, dummies


def check_counts(groups, array):
    for key, needed in array.counts.items():
        polarity, drain = key
        found = len(groups.get(key, []))
        if found == 0:
            raise GradientError(f"the {array.title} has no {polarity} group {drain}")
        if found != needed:
            raise GradientError(f"{polarity} group {drain} of the {array.title} has {found} devices, "
                                f"and the array needs {needed}")


def read_devices(path, top=None):
    """The MOS devices of a GDS's flattened top cell, with their gate centres in um."""
    if not os.path.isfile(path):
        raise GradientError(f"there is no GDS {path}")
    try:
        import klayout.db as db
    except ImportError:
        raise GradientError("the klayout Python module is missing; run with $PYTHON_EXE")

    # read the layout and pick its top cell
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GradientError(f"can't read {path} as a GDS: {str(error).splitlines()[0]}")
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise GradientError(f"{path} has no cell {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise GradientError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
        cell = tops[0]

    # Drop the subcells' labels before flattening, since only the top cell's name nets.
    label_layers = [layout.find_layer(*pair) for pair in LABELS.values()]
    label_layers = [index for index in label_layers if index is not None]
    for index in cell.each_child_cell():
        for layer in label_layers:
            shapes = layout.cell(index).shapes(layer)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)
    cell.flatten(-1, True)

    # derive the devices' layers
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def polygons(pair, name):
        return extractor.make_polygon_layer(layout.layer(*pair), name)

    layers = {name: polygons(pair, name) for name, pair in CONDUCTORS.items()}
    texts = {name: extractor.make_text_layer(layout.layer(*pair), name + "_label") for name, pair in LABELS.items()}
    nwell = polygons(NWELL, "nwell")
    diff = polygons(DIFF, "diff")

    # Keep resistor bodies out of the poly, since each would short its two heads.
    resistor = polygons(POLY_RESISTOR, "poly_resistor")
    layers["poly"] = layers["poly"] - resistor
    extractor.register(layers["poly"], "poly_wire")
    gate = layers["poly"] & diff
    gates = {"pfet": gate & nwell, "nfet": gate - nwell}
    wells = {"pfet": (diff - gate) & nwell, "nfet": (diff - gate) - nwell}
    for polarity in POLARITIES:
        extractor.register(gates[polarity], polarity + "_gate")
        extractor.register(wells[polarity], polarity + "_sd")

    # extract the devices and connect the stack
    for polarity in POLARITIES:
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(polarity),
                                  {"SD": wells[polarity], "G": gates[polarity], "P": layers["poly"]})
    for region in [*layers.values(), *gates.values(), *wells.values()]:
        extractor.connect(region)
    for lower, upper in STACK:
        extractor.connect(layers[lower], layers[upper])
    for polarity in POLARITIES:
        extractor.connect(gates[polarity], layers["poly"])
        extractor.connect(wells[polarity], layers["licon"])
    for name, text in texts.items():
        extractor.connect(layers[name], text)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell.name)
    devices = []
    for device in circuit.each_device() if circuit else []:
        nets = {}
        unnamed = set()
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            if net is None:
                nets[terminal.name] = None
            else:
                nets[terminal.name] = net.expanded_name()
                if not net.name:
                    unnamed.add(net.expanded_name())
        position = device.trans.disp
        devices.append(Device(position.x, position.y, device.device_class().name,
                              nets["S"], nets["G"], nets["D"], frozenset(unnamed)))
    if not devices:
        raise GradientError(f"{path} holds no MOS devices in cell {cell.name}")
    return cell.name, devices


def read_netlist(path, cell, array):
    """Device counts of each group in a SPICE netlist's subcircuit, dummies left out."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise GradientError(f"can't read netlist {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends\b", text)
    if not body:
        raise GradientError(f"netlist {path} has no subcircuit {cell}")

    counts = {}
    for line in body[1].split("\n"):
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        models = [index for index, word in enumerate(words) if re.search(r"(?i)[pn]fet", word) and "=" not in word]
        if not models or models[0] < 4:
            continue
        polarity = "pfet" if re.search(r"(?i)pfet", words[models[0]]) else "nfet"

        # Take NET__N pieces of a resistive extraction as NET.
        drain, gate, source = (re.sub(r"__\d+$", "", word) for word in words[1:4])
        multiplier = 1
        for word in words[models[0] + 1:]:
            if word.lower().startswith("m="):
                multiplier = int(float(word[2:]))
        device = Device(0.0, 0.0, polarity, source, gate, drain)
        groups, _ = split([device], array)
        for key, members in groups.items():
            if members:
                counts[key] = counts.get(key, 0) + multiplier
    return counts


def compare(found, listed, array, path):
    for key in array.counts:
        if len(found[key]) != listed.get(key, 0):
            polarity, drain = key
            raise GradientError(f"{polarity} group {drain} has {len(found[key])} devices in the GDS "
                                f"and {listed.get(key, 0)} in netlist {path}")


def report(groups, array, out):
    """Print the table, the figure lines and the worst of each figure; return the worst."""
    rows = []
    for polarity in POLARITIES:
        active = [(device.x, device.y) for key, members in groups.items() if key[0] == polarity for device in members]
        chosen = {key[1]: [(device.x, device.y) for device in members] for key, members in groups.items() if key[0] == polarity}
        for drain, result in figures(active, chosen).items():
            rows.append((polarity, drain, result))

    # Round off the float noise of sums over drawn positions, so a centred group reads 0.
    def tidy(value):
        return round(value, 9) + 0.0

    def values(result):
        if array.in_lsb:
            shown = (result.offset_um, in_lsb(result.count, result.linear_pct), in_lsb(result.count, abs(result.quadratic_pct)))
        else:
            shown = (result.offset_um, result.linear_pct, abs(result.quadratic_pct))
        return tuple(map(tidy, shown))

    unit = "LSB" if array.in_lsb else "% of a unit device"
    print(f"# {array.title}: centroid offsets from the array's centre, and errors under a linear gradient of "
          f"1 %/mm and a radial one of 1 % at the corner, in {unit}", file=out)
    heading = f"# {'group':<6} {'type':<5} {'devices':>7} {'dx_um':>9} {'dy_um':>9} {'offset_um':>10} {'linear_pct':>11} {'quadratic_pct':>14}"
    print(heading + (f" {'linear_lsb':>11} {'quadratic_lsb':>14}" if array.in_lsb else ""), file=out)
    for polarity, drain, result in rows:
        line = (f"# {drain:<6} {polarity:<5} {result.count:>7} {tidy(result.dx):>9.4f} {tidy(result.dy):>9.4f} {result.offset_um:>10.4f} "
                f"{result.linear_pct:>11.6f} {result.quadratic_pct:>14.6f}")
        if array.in_lsb:
            shown = values(result)
            line += f" {shown[1]:>11.6f} {shown[2]:>14.6f}"
        print(line, file=out)

    for polarity, drain, result in rows:
        for name, value in zip(array.names, values(result)):
            print(f"{name} = {value:.6g}", file=out)

    worsts = {}
    for index, name in enumerate(array.names):
        (polarity, drain), value = worst(((polarity, drain), values(result)[index]) for polarity, drain, result in rows)
        worsts[name] = (value, drain, polarity)
        print(f"# worst {name} {value:.6g} in {drain} ({polarity})", file=out)
    return worsts


def measure(path, top, array, netlist=None, out=sys.stdout):
    started = time.monotonic()
    print(f"gradient: reading {path}", file=sys.stderr)
    cell, devices = read_devices(path, top)
    groups, dummies = split(devices, array)
    check_counts(groups, array)
    active = sum(len(members) for members in groups.values())
    print(f"gradient: {cell} holds {len(devices)} MOS devices, {active} active and {len(dummies)} dummies", file=sys.stderr)
    if netlist:
        compare(groups, read_netlist(netlist, cell, array), array, netlist)
        print(f"gradient: netlist {netlist} holds the same groups", file=sys.stderr)
    worsts = report(groups, array, out)
    print(f"gradient: {array.title} took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return worsts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid and gradient figures of Murdac's drawn current-source arrays")
    parser.add_argument("--gds", help="GDS of the main array (drain nets p0..p31 and n0..n31)")
    parser.add_argument("--diff-gds", help="GDS of the DIFF-DAC array (drain nets pa0..nb6, dummies on outp)")
    parser.add_argument("--top", help="top cell of --gds (default: the file's only top cell)")
    parser.add_argument("--diff-top", help="top cell of --diff-gds (default: the file's only top cell)")
    parser.add_argument("--netlist", help="SPICE netlist whose subcircuit of the main array's top cell must hold the same groups")
    parser.add_argument("--diff-netlist", help="the same for the DIFF-DAC array")
    parser.add_argument("--dummy-net", action="append", default=[],
                        help="a drain net whose devices are dummies, in either array (may repeat; outp always is in the DIFF-DAC)")
    args = parser.parse_args(argv)
    if not args.gds and not args.diff_gds:
        parser.error("give --gds, --diff-gds or both")
    if args.netlist and not args.gds or args.diff_netlist and not args.diff_gds:
        parser.error("a netlist is checked against its own GDS, so --netlist needs --gds and --diff-netlist needs --diff-gds")

    extra = tuple(args.dummy_net)
    try:
        if args.gds:
            measure(args.gds, args.top, dataclasses.replace(MAIN, dummy_nets=MAIN.dummy_nets + extra), args.netlist)
        if args.diff_gds:
            measure(args.diff_gds, args.diff_top, dataclasses.replace(DIFF_DAC, dummy_nets=DIFF_DAC.dummy_nets + extra),
                    args.diff_netlist)
    except GradientError as error:
        print(f"gradient: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
