#!/usr/bin/env python3
"""Murdac model on a record of codes"""

import argparse
import sys
import tempfile
from pathlib import Path

import murdac_model
from murdac_model import ModelError


def play(weights_path, edges_path, codes_path, out_path, folder, mode=0):
    murdac_model.check_mode(mode)
    rows = murdac_model.read_codes(codes_path)
    murdac_model.read_weights(weights_path)
    murdac_model.read_edges(edges_path)
    image = Path(folder) / "murdac_play.vvp"
    murdac_model.build(murdac_model.PLAY_SOURCES, image)
    out = Path(out_path)
    out.unlink(missing_ok=True)
    murdac_model.run(image, {"weights": Path(weights_path).resolve(), "edges": Path(edges_path).resolve(),
                             "codes": Path(codes_path).resolve(), "out": out.resolve(), "noise": 0, "mode": mode})

    # Check what Icarus wrote, row by row
    try:
        lines = out.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"the player wrote no {out}: {error.strerror}")
    if len(lines) != len(rows):
        raise ModelError(f"the player wrote {len(lines)} rows for {len(rows)} codes")
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 4 or fields[0] != str(index):
            raise ModelError(f"the player's row {index} is garbled: {line!r}")
    return len(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Play a record of codes through murdac_select and the weighted DAC")
    parser.add_argument("--weights", required=True, help="weights file of tools/model_blocks.py")
    parser.add_argument("--edges", required=True, help="edge terms file of tools/model_blocks.py")
    parser.add_argument("--codes", required=True, help='record of lines "n m d", as build/record.txt')
    parser.add_argument("--out", required=True, help='output, lines "n i_main_ua i_total_ua i_average_ua"')
    parser.add_argument("--mode", type=int, choices=sorted(murdac_model.MODES), default=0,
                        help="element selection: 0 fixed, 1 rotate, 2 dwa (default 0)")
    args = parser.parse_args(argv)

    try:
        with tempfile.TemporaryDirectory(prefix="murdac_play_") as folder:
            count = play(args.weights, args.edges, args.codes, args.out, folder, args.mode)
    except ModelError as error:
        print(f"model_play: error: {error}", file=sys.stderr)
        return 1
    print(f"model_play: wrote {count} rows to {args.out} in the {murdac_model.MODES[args.mode]} mode", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
