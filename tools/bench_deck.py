"""Murdac decks rebuilt around a bench's header and netlist"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "cells" / "murdac_core.spice"
CORE_INCLUDE = re.compile(r"^\.include\s+\S*murdac_core\.spice\s*$", re.I)


class DeckError(Exception):
    pass


def body_lines(deck):
    """The deck's lines after its title and before .end, with $ROOT filled in."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise DeckError(f"cannot read deck {deck}: {error.strerror}")
    lines = text.replace("$ROOT", str(ROOT)).split("\n")[1:]
    if not any(CORE_INCLUDE.match(line) for line in lines):
        raise DeckError(f"{deck} does not include murdac_core.spice")
    return [line for line in lines if line.strip().lower() != ".end"]


def assemble(title, header, netlist, lines):
    """A deck of the header, the bench's netlist and murdac_core in place of the core's include."""
    body = []
    for line in lines:
        if CORE_INCLUDE.match(line):
            body += [f'.include "{netlist}"', f'.include "{CORE}"']
        else:
            body.append(line)
    return "\n".join([f"* {title}", Path(header).read_text(), *body, ".end", ""])
