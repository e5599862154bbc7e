"""Murdac extraction merge"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "murdac_unit_array"
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)
PASSIVE = re.compile(r"sky130_fd_pr__(res|cap)_\w+$", re.I)
PARAMETER = re.compile(r"[A-Za-z_]\w*=\S+$")
DIRECTIVES = (".subckt", ".ends", ".global", ".end")
# the units' own nets: drains p<k>, n<k> and degenerated sources sp<k>, sn<k>
UNIT_NET = re.compile(r"s?[pn]\d+$")
GROUND = "vssa"


class MergeError(Exception):
    pass


def cards(text):
    """Join continuation lines; yield (line number, card)."""
    pending = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if pending is None:
                raise MergeError(f"line {number}: a continuation with no card above it")
            pending = (pending[0], pending[1] + " " + stripped[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, stripped)
    if pending is not None:
        yield pending


def split_mos(number, card):
    """Return (name, nodes, model, parameters) of a four-terminal MOS instance."""
    words = card.split()
    if len(words) < 6 or not MOS.match(words[5]):
        raise MergeError(f"line {number}: a MOS instance needs a name, four nodes and a model: {card}")
    parameters = words[6:]
    for word in parameters:
        if not PARAMETER.match(word):
            raise MergeError(f"line {number}: {word!r} is not a NAME=VALUE parameter: {card}")
    return words[0], words[1:5], words[5], parameters


def count_of(number, parameters):
    """Read m and mult; a copy that gives both must give them equal."""
    values = dict(word.split("=", 1) for word in parameters)
    try:
        m = int(values.get("m", "1"))
        mult = int(values.get("mult", values.get("m", "1")))
    except ValueError:
        raise MergeError(f"line {number}: m and mult must be whole numbers") from None
    if m != mult or m < 1:
        raise MergeError(f"line {number}: m={m} and mult={mult} differ or are not positive")
    return m


def size(number, parameters):
    """A device's w and l as numbers, so that 1 and 1.0 agree."""
    values = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in parameters if "=" in word}
    try:
        return float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise MergeError(f"line {number}: a MOS instance needs numeric w and l") from None


def schematic_names(text):
    """Map each MOS of the schematic to its instance name by its model and its four nets."""
    names = {}
    for number, card in cards(text):
        words = card.split()
        if len(words) > 5 and words[0].lower().startswith("x") and MOS.match(words[5]):
            key = (words[5].lower(), tuple(words[1:5]), size(number, words[6:]))
            if key in names:
                raise MergeError(f"schematic line {number}: {words[0]} has the nets of {names[key]}")
            names[key] = words[0]
    return names


def merge(text, names=None, ground_units=False):
    """Return the merged text, the MOS count in and out, and the passives passed through.

    A group whose model and nets match a schematic device in names takes that
    device's instance name, so that benches can probe it as on the schematic.
    With ground_units, a capacitor between two of the units' own nets is
    written as the same capacitance from each of them to vssa, summed by net.
    """
    names = names or {}
    grounded = {}
    couplings = 0
    groups = {}
    lines = []
    mos_in = 0
    passed = {"resistors": 0, "capacitors": 0}
    for number, card in cards(text):
        if not card or card.startswith("*"):
            continue
        head = card.split()[0].lower()
        if head.startswith("."):
            if head not in DIRECTIVES:
                raise MergeError(f"line {number}: unknown directive {head}")
            lines.append(card)
            continue
        if head[0] == "x":
            words = card.split()
            if len(words) > 5 and MOS.match(words[5]):
                name, nodes, model, parameters = split_mos(number, card)
                count = count_of(number, parameters)
                kept = tuple(word for word in parameters if word.split("=", 1)[0].lower() not in ("m", "mult"))
                key = (model.lower(), tuple(nodes), tuple(sorted(kept)))
                if key not in groups:
                    name = names.get((model.lower(), tuple(nodes), size(number, kept)), name)
                    groups[key] = [name, nodes, model, kept, 0]
                    lines.append(key)
                groups[key][4] += count
                mos_in += count
                continue
            kind = next((found.group(1).lower() for found in map(PASSIVE.match, words[1:]) if found), None)
            if kind is None:
                raise MergeError(f"line {number}: neither a MOS, a resistor nor a capacitor: {card}")
        elif head[0] in "rc" and len(card.split()) >= 4:
            kind = head[0]
            words = card.split()
            if kind == "c" and ground_units and UNIT_NET.match(words[1]) and UNIT_NET.match(words[2]):
                try:
                    value = float(words[3])
                except ValueError:
                    raise MergeError(f"line {number}: {words[3]!r} is not a capacitance in farads: {card}") from None
                for net in words[1:3]:
                    grounded[net] = grounded.get(net, 0.0) + value
                couplings += 1
                continue
        else:
            raise MergeError(f"line {number}: can't read {card}")
        lines.append(card)
        passed["resistors" if kind in ("res", "r") else "capacitors"] += 1

    # write each group once, with its count in both m and mult
    if not any(isinstance(line, str) and line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt card")
    taken = [groups[line][0].lower() for line in lines if isinstance(line, tuple)]
    twice = sorted({name for name in taken if taken.count(name) > 1})
    if twice:
        raise MergeError(f"two groups take the name {twice[0]}, so their parameters differ")
    out = [f"* {CELL}, merged from Magic's extraction",
           "* Generated by scripts/merge_extraction.py; do not edit."]
    for line in lines:
        if isinstance(line, tuple):
            name, nodes, model, kept, count = groups[line]
            line = " ".join([name, *nodes, model, *kept, f"m={count}", f"mult={count}"])
        if isinstance(line, str) and line.lower().startswith(".ends") and grounded:
            out.append(f"* {couplings} couplings between the units' own nets, written to {GROUND}")
            out += [f"Cg_{net} {net} {GROUND} {value:.6g}" for net, value in sorted(grounded.items())]
            passed["capacitors"] += len(grounded)
            grounded = {}
        out.append(line)
    if grounded:
        raise MergeError("no .ends card for the grounded capacitors")
    passed["couplings"] = couplings
    return "\n".join(out) + "\n", (mos_in, len(groups), passed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input", default=str(ROOT / f"build/extracted/{CELL}.spice"))
    parser.add_argument("--output", default=str(ROOT / f"build/extracted/{CELL}_merged.spice"))
    parser.add_argument("--schematic", default=str(ROOT / f"cells/{CELL}.spice"),
                        help="netlist whose device names the merged groups take")
    parser.add_argument("--keep-couplings", action="store_true",
                        help="write the couplings between the units' own nets as extracted")
    args = parser.parse_args(argv)

    # read, merge and write
    print(f"merge_extraction: reading {args.input}")
    source = Path(args.input)
    if not source.is_file():
        print(f"merge_extraction: error: {args.input} is missing; run signoff extract first", file=sys.stderr)
        return 1
    try:
        schematic = Path(args.schematic).read_text()
    except OSError as error:
        print(f"merge_extraction: error: cannot read {args.schematic}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        names = schematic_names(schematic)
        text, (mos_in, mos_out, passed) = merge(source.read_text(), names, ground_units=not args.keep_couplings)
    except MergeError as error:
        print(f"merge_extraction: error: {args.input}: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    named = sum(1 for line in text.splitlines() if line.split(" ", 1)[0] in names.values())
    print(f"merge_extraction: {mos_in} MOS into {mos_out} instances, {named} named as in {args.schematic}; "
          f"{passed['resistors']} resistors and {passed['capacitors']} capacitors written, "
          f"{passed['couplings']} couplings between unit nets grounded")
    print(f"merge_extraction: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
