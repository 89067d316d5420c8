"""Run one bench deck at one corner"""

import argparse
import os
from pathlib import Path

from mdll import spice


def main():
    parser = argparse.ArgumentParser(description="run a bench deck at one corner")
    parser.add_argument("deck", help="path of the deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--folder", help="run folder (default build/runs/DECK-CORNER)")
    args = parser.parse_args()

    os.environ["MDLL_CORNER"] = args.corner
    corner = spice.corner_from_environment()
    deck = Path(args.deck)
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / f"{deck.stem}-{args.corner}")
    spice.prepare(folder, corner)
    params = dict(item.split("=", 1) for item in args.param)
    print(f"running {deck.name} at {args.corner} in {folder}", flush=True)
    text = spice.run(deck, folder, params)
    for line in text.splitlines():
        if "=" in line and not line.lstrip().startswith(("*", "Note", "Warning")):
            print(line)


if __name__ == "__main__":
    main()
