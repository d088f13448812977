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
                    + "* one instance of the top level, so every subcircuit is expanded\n"
                    + "xtop vdd 0 ref clk_out pd fast en hold b0 b1 b2 b3 q0 q1 q2 q3 q4 m0 m1 m2 m3 i0 i1 i2 i3 rungyro\n"
                    + "vsup vdd 0 {vdd}\n"
                    + ".control\nlisting expand\ntran 1p 2p uic\n.endc\n.end\n")
    try:
        ngspice.run(deck, folder, timeout=300)
    except ngspice.SimulationError as exc:
        print(exc, file=sys.stderr)
        return 1
    print(f"parsed {len(leaves)} leaves and the top level: {', '.join(leaves)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
