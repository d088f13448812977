#!/usr/bin/env python3
"""The datasheet's table of every row at each corner, from a whole sign-off run."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rungyro.toml"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ("tt", "ss", "ff")


class TableError(ValueError):
    pass


def rows_of(config, seen=None):
    """Every [[spec]] row of a configuration and the files it includes, in their order."""
    seen = set() if seen is None else seen
    path = Path(config).resolve()
    if path in seen:
        raise TableError(f"{path} includes itself")
    seen.add(path)
    data = tomllib.loads(path.read_text())
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.extend(rows_of(ROOT / name, seen))
    rows.extend(data.get("spec", []))
    return rows


def read_values(path):
    """{(row, corner): [values]} from a run's values.csv; a 'where' of 'tt temp=-40' counts for tt."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            corner = line["where"].split()[0] if line["where"].strip() else ""
            try:
                value = float(line["value"])
            except ValueError as exc:
                raise TableError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from exc
            values.setdefault((line["row"], corner), []).append(value)
    return values


def pending_rows(text):
    """Row names that the pending list holds as NAME:spec:ROW."""
    names = set()
    for line in text.splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


def worst(row, found):
    """The value farthest on the wrong side of the row's limit (the least for a min, the greatest for a max)."""
    if "min" in row and "max" not in row:
        return min(found)
    if "max" in row and "min" not in row:
        return max(found)
    low, high = row["min"], row["max"]
    return max(found, key=lambda v: max(low - v, v - high))


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"≥ {row['min']:g}"
    else:
        text = f"≤ {row['max']:g}"
    return text + (f" {row['unit']}" if row.get("unit") else "")


def number(value):
    return f"{value:.3g}" if abs(value) < 1e4 else f"{value:.4g}"


def table(rows, values, pending):
    """RST list-table lines: row, limit, tt, ss, ff, status."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 16 12 12 12 18", "",
             "   * - Row", "     - Limit", "     - tt", "     - ss", "     - ff", "     - Status"]
    for row in rows:
        cells, missed, absent, measured = [], [], [], False
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if not found:
                cells.append("–")
                if corner in row.get("corners", CORNERS):
                    absent.append(corner)
                continue
            measured = True
            value = worst(row, found)
            cells.append(number(value))
            if not holds(row, value):
                missed.append(corner)
        if not measured:
            status = "not measured, pending" if row["name"] in pending else "not measured"
        elif absent:
            status = "not measured at " + ", ".join(absent)
        elif not missed:
            status = "met"
        else:
            status = ("pending" if row["name"] in pending else "missed") + " at " + ", ".join(missed)
        if row.get("stretch"):
            status = "stretch, " + status
        lines.append(f"   * - {row['name']}")
        lines.extend(f"     - {cell}" for cell in [limit_text(row)] + cells + [status])
    return lines


def figures(text):
    """{name: value} of a bench log's "name = number" lines."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip().isidentifier():
            try:
                found[name.strip()] = float(value)
            except ValueError:
                continue
    return found


def need(found, name, corner):
    if name not in found:
        raise TableError(f"the vco log at {corner} has no {name}")
    return found[name]


def band_table(logs):
    """Every band at each corner: f at the centre, Kvco/f and q_stop."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Band"]
    for corner in CORNERS:
        lines += [f"     - {corner} f (GHz)", f"     - {corner} Kvco/f (1/V)", f"     - {corner} q_stop"]
    bands = sorted({int(n[len("f_centre_b"):-len("_ghz")]) for found in logs.values() for n in found
                    if n.startswith("f_centre_b") and n.endswith("_ghz")})
    if not bands:
        raise TableError("the vco logs hold no band")
    for band in bands:
        lines.append(f"   * - {band}")
        for corner in CORNERS:
            found = logs[corner]
            lines += [f"     - {need(found, f'f_centre_b{band}_ghz', corner):.3f}",
                      f"     - {need(found, f'kvco_per_f_b{band}_per_v', corner):.3f}",
                      f"     - {need(found, f'q_stop_b{band}', corner):.0f}"]
    return lines


def drift_table(logs):
    """The used bands at each corner: f at fixed codes over temperature, Kvco/f spread, pushing, fine range left."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner, band", "     - f at −40, 25, 125 °C (GHz)", "     - Kvco/f ratio",
             "     - Pushing over Kvco", "     - Fine range left, low and high side (%)"]
    for corner in CORNERS:
        found = logs[corner]
        bands = sorted(int(n[len("code_q_b"):]) for n in found if n.startswith("code_q_b"))
        if not bands:
            raise TableError(f"the vco log at {corner} has no used band")
        for band in bands:
            f = [need(found, f"temp_f_b{band}_{t}_ghz", corner) for t in ("m40", "25", "125")]
            lines += [f"   * - {corner}, {band}", "     - " + ", ".join(f"{v:.3f}" for v in f),
                      f"     - {need(found, f'temp_kvco_ratio_b{band}', corner):.3f}",
                      f"     - {need(found, f'pushing_ratio_b{band}', corner):.3f}",
                      f"     - {need(found, f'fine_margin_b{band}_low_pct', corner):.2f}, "
                      f"{need(found, f'fine_margin_b{band}_high_pct', corner):.2f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the run's spec folder, holding values.csv")
    parser.add_argument("--label", required=True, help="the run named in the generated file's header")
    parser.add_argument("--vco", choices=["bands", "drift"], help="a table of the vco bench's bands instead of the rows")
    args = parser.parse_args(argv)
    if args.vco:
        logs = {}
        for corner in CORNERS:
            path = args.run / "vco" / corner / "command.log"
            logs[corner] = figures(path.read_text())
        header = [f".. Generated by benches/results_table.py --vco {args.vco} from {args.label}; do not edit by hand.", ""]
        body = band_table(logs) if args.vco == "bands" else drift_table(logs)
        sys.stdout.write("\n".join(header + body) + "\n")
        return 0
    values = read_values(args.run / "values.csv")
    if not values:
        raise TableError(f"{args.run / 'values.csv'} holds no value")
    header = [f".. Generated by benches/results_table.py from {args.label}; do not edit by hand.", ""]
    sys.stdout.write("\n".join(header + table(rows_of(CONFIG), values, pending_rows(PENDING.read_text()))) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, tomllib.TOMLDecodeError) as exc:
        print(f"results_table: {exc}", file=sys.stderr)
        sys.exit(1)
