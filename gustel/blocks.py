"""Runs a block's own self-check deck at one corner: python3 -m gustel.blocks gustel_gm --corner slow_cold"""

import argparse
import sys
from pathlib import Path

from . import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block")
    parser.add_argument("--corner", default="typical", help="a locked corner or one of benches/crossings.toml")
    parser.add_argument("--out", help="run folder (default build/blocks/CORNER/BLOCK)")
    args = parser.parse_args(argv)

    cell = spice.ROOT / "circuits" / f"{args.block}.spice"
    bench = spice.ROOT / "benches" / "blocks" / f"{args.block}.sp"
    title, _, body = bench.read_text().partition("\n")
    folder = Path(args.out).resolve() if args.out else spice.ROOT / "build" / "blocks" / args.corner / args.block
    deck = "\n".join([title, spice.header_text(args.corner), cell.read_text(), body, ""])
    if not deck.rstrip().lower().endswith(".end"):
        deck += ".end\n"
    folder.mkdir(parents=True, exist_ok=True)
    text = spice.run_deck(deck, folder, "bench", spice.environment(folder))
    print(f"== {args.block} at {args.corner}")
    for name, value in spice.values(text).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
