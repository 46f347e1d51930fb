"""Writes the README's results table from a sign-off run's report and values."""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- results begin -->", "<!-- results end -->"
NETLISTS = {"schematic": "schematic", "extracted": "extracted", "layout": "extracted layout", "configured": "command bench"}


def entries(config, key):
    """Every entry under key in the configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = entries(Path(data["include"]), key) if "include" in data else []
    return found + data.get(key, [])


def rows(config):
    """Every [[spec]] row of the configuration and the files it includes, by name."""
    return {row["name"]: row for row in entries(config, "spec")}


def corners(config):
    return [corner["name"] for corner in entries(config, "corner")]


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def load(run):
    report = json.loads((run / "report.json").read_text())
    spec = dict(report["checks"])["spec"]
    values = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split()[0]
            where = row["where"] if row["where"] != corner else corner
            netlist = row.get("netlist", "")
            if netlist not in NETLISTS:
                raise ValueError(f"{run}: row {row['row']} has an unknown netlist {netlist!r}")
            values.setdefault(row["row"], {}).setdefault(corner, []).append((where, row["value"], netlist))
    return report, spec["items"], values


def cell(entries):
    if not entries:
        return ""
    values = [float(value) for _, value, _ in entries]
    if len(values) > 2:
        return f"{min(values):.4g} to {max(values):.4g} ({len(values)} runs)"
    return " / ".join(f"{value:.4g}" for value in values)


def source(per_corner):
    kinds = sorted({netlist for entries in per_corner.values() for _, _, netlist in entries})
    return ", ".join(NETLISTS[kind] for kind in kinds)


def status(item, row):
    if row.get("stretch"):
        return "stretch"
    if item is None:
        return "not run"
    if item["status"] == "fail" and item.get("pending"):
        return "missed, pending"
    return {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])


def table(run, config):
    report, items, values = load(run)
    judged = {item["name"]: item for item in items}
    names = corners(config)
    lines = [f"{config.name}: signoff {report['version']}, verdict {report['verdict']}.", "",
             "| Row | Limit | Unit | " + " | ".join(names) + " | From | Status |",
             "|---|---|---|" + "---|" * len(names) + "---|---|"]
    for name, row in rows(config).items():
        per_corner = values.get(name, {})
        lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | "
                     + " | ".join(cell(per_corner.get(corner, [])) for corner in names)
                     + f" | {source(per_corner)} | {status(judged.get(name), row)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--label", required=True, help="how the README names the run")
    parser.add_argument("--config", nargs="+", default=["signoff/hulvar.toml", "signoff/hulvar_array.toml"],
                        help="configurations, each read from build/signoff/NAME")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    readme = Path(args.readme)
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print(f"{readme}: no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    tables = [table(Path("build/signoff") / Path(config).stem, Path(config)) for config in args.config]
    body = "\n\n".join([f"Run: {args.label}."] + tables)
    readme.write_text(head + BEGIN + "\n" + body + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
