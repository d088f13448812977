#!/usr/bin/env python3
"""Area estimate of each block from the hand-written netlists (make area)."""

import argparse
import ast
import operator
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "rungyro"

# Stated densities. Each fin of a transistor or a MOS capacitor takes one fin
# pitch by two gate pitches (its gate and a shared contact), and the wiring
# allowance doubles that. Plain capacitors are taken as off-state MOS
# capacitors of 22 aF a fin.
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
GATES_A_FIN = 2
WIRING = 2.0
FARADS_A_FIN = 22e-18

# the corner parameters at their typical values; wire loads are not capacitors
PARAMETERS = {"cap_scale": 1.0, "res_scale": 1.0, "wire_scale": 1.0}
WIRE_PREFIX = "cw_"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(?:e([-+]?\d+))?(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class AreaError(ValueError):
    pass


def spice_number(match):
    mantissa, exponent, suffix = match.groups()
    value = float(mantissa) * 10 ** int(exponent or 0)
    return repr(value * SUFFIX.get((suffix or "").lower(), 1.0))


def value_of(text, parameters=None):
    """A SPICE value or a braced expression of the corner parameters, at their typical values,
    and of the subcircuit's own parameters, at their defaults."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    for name, value in {**(parameters or {}), **PARAMETERS}.items():
        expression = re.sub(rf"\b{name}\b", repr(value), expression, flags=re.IGNORECASE)
    expression = NUMBER.sub(spice_number, expression)
    try:
        tree = ast.parse(expression, mode="eval")
        return float(evaluate(tree.body))
    except (SyntaxError, AreaError, ZeroDivisionError) as exc:
        raise AreaError(f"cannot read the value {text!r}") from exc


def evaluate(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -evaluate(node.operand)
    raise AreaError("only numbers and + - * / may appear in a value")


@dataclass
class Block:
    name: str
    fins: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    parameters: dict = field(default_factory=dict)


def cards(text):
    """Netlist lines with comments removed and continuation lines joined."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise AreaError("a continuation line comes first")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def read_blocks(text, blocks=None):
    """Every .subckt of a netlist: fins of each transistor, capacitors and instances."""
    blocks = {} if blocks is None else blocks
    block = None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if block is not None:
                raise AreaError(f".subckt {words[1]} inside {block.name}")
            block = Block(words[1].lower())
            for word in words[2:]:
                if "=" in word:
                    name, _, value = word.partition("=")
                    block.parameters[name.lower()] = value_of(value)
        elif keyword == ".ends":
            if block is None:
                raise AreaError(".ends without .subckt")
            blocks[block.name] = block
            block = None
        elif block is None or keyword.startswith("."):
            continue
        elif keyword.startswith("n"):
            found = re.search(r"\bnfin\s*=\s*(\d+)", card, re.IGNORECASE)
            if not found:
                raise AreaError(f"{words[0]} in {block.name} has no nfin")
            block.fins.append(int(found.group(1)))
        elif keyword.startswith("c") and not keyword.startswith(WIRE_PREFIX):
            if len(words) < 4:
                raise AreaError(f"{words[0]} in {block.name} has no value")
            block.capacitors.append(value_of(words[3], block.parameters))
        elif keyword.startswith("x"):
            if any(re.match(r"m\s*=", word, re.IGNORECASE) for word in words[1:]):
                raise AreaError(f"{words[0]} in {block.name} carries m=; repeat the instance instead")
            if any("=" in word for word in words[1:]):
                raise AreaError(f"{words[0]} in {block.name} sets parameters; the estimate reads only defaults")
            block.instances.append([word for word in words if "=" not in word][-1].lower())
    if block is not None:
        raise AreaError(f".subckt {block.name} has no .ends")
    return blocks


def totals(blocks, name, path=()):
    """Transistors, fins and capacitance (F) of a block with everything it instantiates."""
    if name not in blocks:
        raise AreaError(f"no subcircuit {name}" + (f" for {path[-1]}" if path else ""))
    if name in path:
        raise AreaError(f"{name} instantiates itself")
    block = blocks[name]
    transistors, fins, farads = len(block.fins), sum(block.fins), sum(block.capacitors)
    for child in block.instances:
        more = totals(blocks, child, path + (name,))
        transistors, fins, farads = transistors + more[0], fins + more[1], farads + more[2]
    return transistors, fins, farads


def capacitor_fins(farads):
    return farads / FARADS_A_FIN


def area_um2(fins, farads):
    """Estimated area of the transistors' fins and of the capacitors as MOS capacitors."""
    return (fins + capacitor_fins(farads)) * FIN_PITCH_UM * GATES_A_FIN * GATE_PITCH_UM * WIRING


def table(blocks, top=TOP):
    """Rows (block, transistors, fins, pF, capacitor fins, µm²) of every block, then the whole IP."""
    rows = []
    for name in sorted(b for b in blocks if b != top):
        transistors, fins, farads = totals(blocks, name)
        rows.append((name, transistors, fins, farads * 1e12, capacitor_fins(farads), area_um2(fins, farads)))
    if top in blocks:
        transistors, fins, farads = totals(blocks, top)
        rows.append((f"{top} (whole IP)", transistors, fins, farads * 1e12, capacitor_fins(farads),
                     area_um2(fins, farads)))
    return rows


def rst(rows, sources):
    lines = [f".. Generated by benches/area.py from {', '.join(sources)}; do not edit by hand.",
             "",
             "An estimate, not a layout: each fin takes "
             f"{FIN_PITCH_UM * 1e3:g} nm by {GATES_A_FIN} gate pitches of {GATE_PITCH_UM * 1e3:g} nm, "
             f"the wiring allowance multiplies that by {WIRING:g}, and every capacitor is taken as off-state "
             f"MOS capacitors of {FARADS_A_FIN * 1e18:g} aF a fin (cap_scale = 1). "
             "Resistors are left out, since the kit has no resistor layer to size them from.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             ""]
    header = ("Block", "Transistors", "Fins", "Capacitors (pF)", "Capacitor fins", "Area (µm²)")
    for row in [header] + [(name, str(t), str(f), f"{pf:.3g}", f"{cf:.0f}", f"{a:.3g}")
                           for name, t, f, pf, cf, a in rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="*", type=Path, help="netlists to read (default circuits/*.sp)")
    args = parser.parse_args(argv)
    paths = args.netlists or sorted((ROOT / "circuits").glob("*.sp"))
    if not paths:
        raise AreaError("no netlist to read")
    blocks = {}
    for path in paths:
        read_blocks(path.read_text(), blocks)
    if not blocks:
        raise AreaError("no .subckt in the netlists")
    names = [str(p.relative_to(ROOT)) if p.resolve().is_relative_to(ROOT) else str(p) for p in paths]
    sys.stdout.write(rst(table(blocks), names if args.netlists else ["circuits/*.sp"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AreaError, OSError) as exc:
        print(f"area: {exc}", file=sys.stderr)
        sys.exit(1)
