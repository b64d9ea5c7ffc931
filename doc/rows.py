"""Prints the datasheet's table of rows (reStructuredText) from a signoff run folder.

Each row's limits come from the configuration, its figures from the run's values.csv; the worst
figure is the one nearest its limit, and the margin is its distance from that limit."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

# the stimulus of a row's figure, where the bench's differs from what the row's words suggest:
# the thd bench drives a 1 MHz tone, while the section's f0 lies below 1 MHz
STIMULUS = {"thd": "1 MHz tone"}


def rows(configuration):
    """Every [[spec]] of a configuration, those of its included files first, by name; paths are
    relative to the project's folder, as signoff reads them."""
    path = Path(configuration)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    found = {}
    for name in [included] if isinstance(included, str) else included:
        found.update(rows(name))
    for spec in data.get("spec", []):
        found[spec["name"]] = spec
    return found


def margin(spec, value):
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise SystemExit(f"row {spec['name']} has no limit")
    return min(distances)


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    return f"at least {spec['min']:g}{unit}" if "min" in spec else f"at most {spec['max']:g}{unit}"


def label(spec):
    """A row's name with what the reader must know beside it: a stretch row, and its stimulus."""
    notes = (["stretch"] if spec.get("stretch") else []) + ([STIMULUS[spec["name"]]] if spec["name"] in STIMULUS else [])
    return f"{spec['name']} ({', '.join(notes)})" if notes else spec["name"]


def table(configuration, values):
    specs = rows(configuration)
    figures = {}
    with open(values) as stream:
        for line in csv.DictReader(stream):
            figures.setdefault(line["row"], []).append(line)
    unknown = sorted(set(figures) - set(specs))
    if unknown:
        raise SystemExit(f"{values}: row {unknown[0]} is not in {configuration}")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Worst",
             "     - At", "     - Margin", "     - Bench"]
    for name, spec in specs.items():
        bench = spec["figure"].split(".")[0]
        if name not in figures:
            lines += [f"   * - {label(spec)}", f"     - {limit(spec)}", "     - not run", "     -", "     -",
                      f"     - {bench}"]
            continue
        worst = min(figures[name], key=lambda line: margin(spec, float(line["value"])))
        value = float(worst["value"])
        lines += [f"   * - {label(spec)}", f"     - {limit(spec)}", f"     - {value:.4g}", f"     - {worst['where']}",
                  f"     - {margin(spec, value):.3g}", f"     - {bench}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/rows.py")
    parser.add_argument("run", nargs="?", default="build/signoff/sutqtrim", help="signoff run folder")
    parser.add_argument("--configuration", default="signoff/sutqtrim.toml")
    args = parser.parse_args()
    values = Path(args.run) / "spec" / "values.csv"
    if not values.is_file():
        raise SystemExit(f"{values}: no such file")
    sys.stdout.write(table(args.configuration, values))


if __name__ == "__main__":
    main()
