"""Writes the README's results table from a sign-off run's report and values."""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- results begin -->", "<!-- results end -->"
RST_BEGIN, RST_END = ".. results begin", ".. results end"
NETLISTS = {"schematic": "schematic", "extracted": "extracted", "layout": "layout extracted with wire resistance, reduced", "configured": "command bench"}
# signoff marks a run "schematic" when any listed cell is; in hulvar.toml only the array is drawn
SCHEMATIC_WITH_ARRAY = "transistors, array extracted with wire resistance, lumped"
COMMAND_SOURCES = {"model": "model fitted to the transistors, array extracted with wire resistance, lumped", "logic": "RTL in Icarus",
                   "flow": "routed layout"}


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


def source(per_corner, row, extracted_leaf):
    """What a row's figures were simulated on, from signoff's marking and the configuration."""
    kinds = sorted({netlist for entries in per_corner.values() for _, _, netlist in entries})
    bench = row["figure"].split(".")[0]
    # a command bench is named by what it runs, whatever netlists signoff marks it with (the model
    # bench lists its cells, so signoff marks it schematic)
    if kinds and bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    named = []
    for kind in kinds:
        if kind == "schematic" and extracted_leaf:
            named.append(SCHEMATIC_WITH_ARRAY)
        else:
            named.append(NETLISTS[kind])
    return ", ".join(named)


def has_extracted_leaf(config):
    return any("extracted" in cell or "layout" in cell for cell in entries(config, "cell"))


def within(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def status(item, row, per_corner=None):
    if row.get("stretch"):
        # signoff does not judge stretch rows, so they are held against their goal here
        values = [float(value) for entries in (per_corner or {}).values() for _, value, _ in entries]
        if not values:
            return "stretch, not run"
        return "stretch, met" if all(within(row, value) for value in values) else "stretch, missed"
    if item is None:
        return "not run"
    if item["status"] == "fail" and item.get("pending"):
        return "missed, pending"
    return {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])


def table_rows(run, config):
    report, items, values = load(run)
    judged = {item["name"]: item for item in items}
    names = corners(config)
    extracted_leaf = has_extracted_leaf(config)
    body = []
    for name, row in rows(config).items():
        per_corner = values.get(name, {})
        body.append([name, limit(row), row.get("unit", "")]
                    + [cell(per_corner.get(corner, [])) for corner in names]
                    + [source(per_corner, row, extracted_leaf), status(judged.get(name), row, per_corner)])
    caption = f"{config.name}: signoff {report['version']}, verdict {report['verdict']}."
    return caption, ["Row", "Limit", "Unit"] + names + ["From", "Status"], body


def table(run, config):
    caption, header, body = table_rows(run, config)
    lines = [caption, "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(line) + " |" for line in body]
    return "\n".join(lines)


def rst_table(run, config):
    caption, header, body = table_rows(run, config)
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + body:
        lines.append("   * - " + (line[0] or " "))
        lines += ["     - " + (entry or " ") for entry in line[1:]]
    return "\n".join(lines)


def replace_between(path, begin, end, body):
    text = path.read_text()
    if begin not in text or end not in text:
        raise ValueError(f"{path}: no results markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n" + body + "\n" + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--label", required=True, help="how the README names the run")
    parser.add_argument("--config", nargs="+", default=["signoff/hulvar.toml", "signoff/hulvar_array.toml"],
                        help="configurations, each read from build/signoff/NAME")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--runs", default="build/signoff", help="folder holding build/signoff/NAME")
    args = parser.parse_args(argv)
    runs = [(Path(args.runs) / Path(config).stem, Path(config)) for config in args.config]
    try:
        replace_between(Path(args.readme), BEGIN, END, "\n\n".join(
            [f"Run: {args.label}."] + [table(run, config) for run, config in runs]))
        replace_between(Path(args.datasheet), RST_BEGIN, RST_END, "\n\n" + "\n\n".join(
            [f"Run: {args.label}."] + [rst_table(run, config) for run, config in runs]) + "\n")
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
