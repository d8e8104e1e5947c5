"""Run a plain bench deck at one corner while designing.

    python3 -m eldring.sim benches/cells/ring.sp --corner ss [--folder build/sim/ring_ss]

The corner header and the leaf cells go in after the deck's title line, as signoff does.
"""

import argparse
import os
import sys
from pathlib import Path

from eldring import spice


def compose(deck_text, cells=None):
    title, _, body = deck_text.partition("\n")
    return "\n".join([title, spice.header(), spice.netlist(cells, deck=body), body])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    os.environ["ELDRING_CORNER"] = args.corner
    deck = Path(args.deck)
    folder = Path(args.folder or f"build/sim/{deck.stem}_{args.corner}")
    try:
        figures, log = spice.run(compose(deck.read_text()), folder, deck.stem)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"log: {folder / (deck.stem + '.log')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
