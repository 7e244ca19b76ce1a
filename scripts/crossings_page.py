#!/usr/bin/env python3
"""Crossing corner page"""

import csv
import datetime
import hashlib
import json
import pathlib
import subprocess
import sys
import tomllib

STATUS = {"pass": "met", "fail": "missed", "error": "not measured"}


def fail(message):
    print(f"crossings page: {message}")
    sys.exit(1)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']}{unit}")
    if not parts:
        fail(f"row {row['name']} has no limit")
    text = ", ".join(parts)
    for key, value in row.get("at", {}).items():
        text += f", at {key} = {value}"
    return text


def figure_text(value):
    return f"{float(value):#.4g}".rstrip(".")


def git(*arguments):
    result = subprocess.run(["git", *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.rstrip("\n")


def main():
    if len(sys.argv) != 4:
        fail("usage: crossings_page.py CONFIGURATION RUN_FOLDER PAGE")
    configuration_path, run, page = (pathlib.Path(argument) for argument in sys.argv[1:])

    # Read the configuration and the run
    print(f"crossings page: reading {configuration_path} and {run}")
    configuration = tomllib.loads(configuration_path.read_text())
    report_path = run / "report.json"
    values_path = run / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            fail(f"{path} is missing, so the run did not finish")
    report = json.loads(report_path.read_text())
    if "spec" not in report.get("checks", {}):
        fail(f"{report_path} has no spec check")
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    with values_path.open(newline="") as handle:
        values = list(csv.DictReader(handle))

    # Collect figures by row and corner
    rows = configuration["spec"]
    crossings = [corner["name"] for corner in configuration["corner"] if corner["process"] != "tt"]
    figures = {}
    for value in values:
        corner = value["where"].split()[0]
        if corner not in crossings:
            fail(f"values.csv names an unknown corner {value['where']}")
        figures[(value["row"], corner)] = value["value"]

    # Build the results table
    print(f"crossings page: {len(rows)} rows at {len(crossings)} corners")
    table = ["| Row | Limit | " + " | ".join(crossings) + " | Result |",
             "|---|---|" + "---|" * len(crossings) + "---|"]
    failures = []
    for row in rows:
        item = items.get(f"{row['name']}/schematic")
        if item is None or item["status"] not in STATUS:
            fail(f"report.json has no schematic result for row {row['name']}")
        held = row.get("corners", crossings)
        cells = []
        for corner in crossings:
            if corner not in held:
                cells.append("not held")
            elif (row["name"], corner) in figures:
                cells.append(figure_text(figures[(row["name"], corner)]))
            else:
                cells.append("no value")
        result = STATUS[item["status"]]
        table.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {result} |")
        if item["status"] != "pass":
            failures.append(f"- {row['name']} ({row['figure']}) is {result}. The run reported: {item['text']}.")

    # Record the work tree of the run
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--short", "--", "cells", "benches", "spice").splitlines()
    moved = [name for name, digest in report.get("inputs", {}).items()
             if not pathlib.Path(name).is_file()
             or hashlib.sha256(pathlib.Path(name).read_bytes()).hexdigest() != digest]

    # Write the page
    finished = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    corner_table = ["| Corner | Process | Supply (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    for corner in configuration["corner"]:
        if corner["name"] in crossings:
            passives = corner.get("res", "typical")
            corner_table.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                                f"| {passives} |")
    bench_notes = [f"- {note}" for note in spec.get("notes", []) if note.startswith(("bench ", "mismatch"))]
    lines = [
        "# Crossing corners",
        "",
        "The sign-off holds nyacol at three corners, where supply, temperature and passives move together with "
        "the process. The crossings below pair them the other way round. You run the shortest bench of each "
        "block once at every crossing with `make crossings`, outside CI, before the corners count as closed.",
        "",
        f"This page was generated by scripts/crossings_page.py from the run in {run} "
        f"(signoff {report.get('version', 'unknown')}, finished {finished:%Y-%m-%d %H:%M} UTC, "
        f"verdict {report.get('verdict', 'unknown')}). "
        "Do not edit it by hand.",
        "",
        *corner_table,
        "",
        "## Results",
        "",
        "Every row is held to the same limit as in the sign-off. The Result column is the status of the row on "
        "the schematic netlists. No cell has a layout in this configuration, so signoff also fails every row "
        "for its missing layout, which is why the verdict is FAIL even where every figure is met. signoff needs "
        "a typical corner in the configuration, but no row is held there, so no bench runs at it.",
        "",
        *table,
        "",
        "## Failures",
        "",
        *(failures or ["No row was missed or left unmeasured."]),
        "",
        "## Notes from the run",
        "",
        *(bench_notes or ["The run left no note on its benches."]),
        "",
        "## Work tree",
        "",
        f"The run used the working tree of its time, on commit {commit}. "
        + (f"These files under cells, benches and spice differed from that commit when this page was written:"
           if changed else "No file under cells, benches or spice differed from that commit when this page "
           "was written."),
        "",
        *[f"- `{line}`" for line in changed],
        *([""] if changed else []),
        ("These inputs of the run have changed since, so the figures above are not theirs: "
         + ", ".join(moved) + "." if moved else "Every netlist and bench of the run is unchanged since the run."),
        "",
    ]
    page.write_text("\n".join(lines))
    print(f"crossings page: wrote {page} with {len(failures)} failures")


if __name__ == "__main__":
    main()
