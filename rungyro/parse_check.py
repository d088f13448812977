"""Parse every leaf and the top level in ngspice, at tt, with no analysis."""

import sys

from . import corners, ngspice


def main():
    folder = corners.ROOT / "build" / "parse_check"
    ngspice.prepare(folder)
    (folder / "header.spice").write_text(corners.header_text("tt"))
    leaves = corners.leaf_cells()
    if not leaves:
        print("no leaf block in circuits/", file=sys.stderr)
        return 1
    deck = folder / "parse.sp"
    deck.write_text("* parse check of every block\n.include header.spice\n"
                    + corners.cells_text(leaves)
                    + f'.include "{corners.ROOT / "circuits" / "rungyro.sp"}"\n'
                    + ".control\nlisting\n.endc\n.end\n")
    try:
        ngspice.run(deck, folder, timeout=300)
    except ngspice.SimulationError as exc:
        print(exc, file=sys.stderr)
        return 1
    print(f"parsed {len(leaves)} leaves and the top level: {', '.join(leaves)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
