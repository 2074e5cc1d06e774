#!/usr/bin/env python3
"""Results tables of the last sign-off run, for the README and the datasheet."""
import argparse
import csv
import glob
import hashlib
import io
import json
import math
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join("signoff", "howcap.toml")
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
DATASHEET = os.path.join("doc", "datasheet.md")
TARGETS = ["README.md", DATASHEET]
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
MODES_BEGIN = "<!-- modes begin -->"
MODES_END = "<!-- modes end -->"
MODES_HEADER = "| Row | Limit | Unit | Gain 2 | Gain 4 | Gain 8 | Source |"
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
GAINS = [2.0, 4.0, 8.0]
TRACKED = ["benches", "cells", "layout", "rtl", "scripts", "signoff", "tests/faults"]

# Rows whose figure comes from no ngspice bench of the stage
FIXED_SOURCES = {
    "model": "Model, fitted from and compared with the analog core (OTA and CMFB extracted)",
    "clkgen": "Logic simulation",
    "clkgen_flow": "Stock flow",
}
KIT_CELLS = "sky130_fd_sc_hd__"


class ResultsError(Exception):
    """The run's outputs are missing, garbled or do not match its commit."""


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None


def load_config(checkout, name, seen=None):
    """Return the [[spec]] rows of a configuration and of every file that it includes."""
    seen = seen if seen is not None else set()
    if name in seen:
        raise ResultsError(f"{name} includes itself")
    seen.add(name)
    try:
        config = tomllib.loads(read_text(os.path.join(checkout, name)))
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{name}: {error}") from None
    specs = list(config.get("spec", []))
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        specs += load_config(checkout, included, seen)
    return specs


def parse_table(text):
    """Split signoff's table.md into its rows, each a list of cells."""
    lines = [line.strip() for line in text.strip().splitlines()]
    if len(lines) < 3 or lines[0] != HEADER or not lines[1].startswith("|---"):
        raise ResultsError("table.md does not begin with signoff's results header")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        if not (line.startswith("|") and line.endswith("|")):
            raise ResultsError(f"table.md line {number} is not a table row")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != 8:
            raise ResultsError(f"table.md line {number} has {len(cells)} cells, expected 8")
        rows.append(cells)
    return rows


def join_words(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def describe_cells(extracted, schematic, kit):
    """Name the netlists of one bench, extracted blocks first."""
    parts = []
    if extracted:
        parts.append(f"extracted layout ({', '.join(extracted)})")
    if schematic:
        parts.append(f"schematic ({', '.join(schematic)})")
    if kit:
        parts.append("sky130_fd_sc_hd cells")
    if not parts:
        raise ResultsError("a bench lists no cells")
    text = join_words(parts)
    return text[0].upper() + text[1:]


def bench_source(spec_folder, bench):
    """Read which blocks every run of a bench simulated from their layout or their schematic."""
    files = sorted(glob.glob(os.path.join(spec_folder, bench, "*", "cells.spice")))
    if not files:
        raise ResultsError(f"no run of bench {bench} left its cells.spice")
    found = None
    for path in files:
        extracted, schematic, kit = [], [], False
        lines = read_text(path).splitlines()
        if not lines or not lines[0].startswith("* The cells of bench"):
            raise ResultsError(f"{path} does not begin with signoff's list of cells")
        # signoff heads each block's netlist with its name and how it was made
        for line, following in zip(lines[1:], lines[2:]):
            if not (line.startswith("* ") and following.lower().startswith(".subckt")):
                continue
            name, _, note = line[2:].partition(",")
            if name.startswith(KIT_CELLS):
                kit = True
            elif note.strip() == "extracted by Magic":
                extracted.append(name)
            elif note:
                raise ResultsError(f"{path}: unknown note '{line}'")
            else:
                schematic.append(name)
        result = (tuple(extracted), tuple(schematic), kit)
        if found is not None and result != found:
            raise ResultsError(f"the runs of bench {bench} did not simulate the same netlists")
        found = result
    return describe_cells(*found)


def row_sources(checkout, rows):
    """Give each table row the source of its figure."""
    by_about = {}
    for spec in load_config(checkout, CONFIG):
        about = spec.get("about", spec.get("name"))
        if about in by_about:
            raise ResultsError(f"two rows are described as '{about}'")
        by_about[about] = spec
    spec_folder = os.path.join(checkout, "build", "signoff", "howcap", "spec")
    cache = {}
    sources = []
    for cells in rows:
        spec = by_about.get(cells[0])
        if spec is None:
            raise ResultsError(f"no row of {CONFIG} is described as '{cells[0]}'")
        bench = spec["figure"].split(".")[0]
        if bench in FIXED_SOURCES:
            sources.append(FIXED_SOURCES[bench])
            continue
        if bench not in cache:
            cache[bench] = bench_source(spec_folder, bench)
        sources.append(cache[bench])
    if len(rows) != len(by_about):
        raise ResultsError(f"table.md has {len(rows)} rows and {CONFIG} has {len(by_about)}")
    return sources


def git(checkout, *arguments):
    result = subprocess.run(["git", "-C", checkout, *arguments], capture_output=True)
    if result.returncode != 0:
        raise ResultsError(f"git {' '.join(arguments)} failed in {checkout}")
    return result.stdout


def run_commit(checkout, report):
    """Return the short commit of the run, after checking its inputs against that commit."""
    commit = git(checkout, "rev-parse", "--short", "HEAD").decode().strip()
    changed = git(checkout, "status", "--porcelain", "--", *TRACKED).decode().strip()
    if changed:
        raise ResultsError(f"the checkout differs from commit {commit}:\n{changed}")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise ResultsError("report.json lists no inputs")
    for path, digest in inputs.items():
        if path.startswith("build/"):
            try:
                with open(os.path.join(checkout, path), "rb") as handle:
                    data = handle.read()
            except OSError:
                raise ResultsError(f"the run's input {path} is missing") from None
        else:
            data = git(checkout, "show", f"HEAD:{path}")
        if hashlib.sha256(data).hexdigest() != digest:
            raise ResultsError(f"the run's input {path} is not the one of commit {commit}")
    return commit


def results_block(checkout):
    folder = os.path.join(checkout, "build", "signoff", "howcap")
    rows = parse_table(read_text(os.path.join(folder, "spec", "table.md")))
    try:
        report = json.loads(read_text(os.path.join(folder, "report.json")))
    except ValueError as error:
        raise ResultsError(f"report.json: {error}") from None
    if not isinstance(report, dict):
        raise ResultsError("report.json is not an object")
    verdict = report.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise ResultsError("report.json has no verdict")
    sources = row_sources(checkout, rows)
    commit = run_commit(checkout, report)
    command = "`signoff run signoff/howcap.toml`"
    if os.path.exists(os.path.join(checkout, "build", "ci-howcap.log")):
        command += " in a CI run of `.ci/run`"
    lines = [
        BEGIN,
        f"These figures come from {command} (signoff {report.get('version', 'of unknown version')}) on "
        f"commit {commit}, whose verdict was SIGNOFF {verdict}. Where gives the corner or the mismatch sample of the worst figure, "
        "Status is the verdict that signoff printed for the row, and Source names the netlists that the "
        "figure was simulated from. signoff prints \"on the schematic\" whenever any block of a run is a "
        "schematic, so rows whose OTA and CMFB were simulated from their extracted layouts say so too. "
        "This block is written by `scripts/readme_results.py`.",
        "",
        HEADER + " Source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cells, source in zip(rows, sources):
        lines.append("| " + " | ".join(cells + [source]) + " |")
    return "\n".join(lines) + "\n", commit


def limit_text(spec):
    """Write a row's limits as signoff does in table.md."""
    bars = (("least", spec.get("min")), ("most", spec.get("max")))
    return ", ".join(f"at {word} {bar:.7g}" for word, bar in bars if bar is not None) or "no limit"


def margin(spec, value):
    bars = ((1, spec.get("min")), (-1, spec.get("max")))
    return min(sign * (value - bar) for sign, bar in bars if bar is not None)


def mode_pairs(checkout):
    """Pair each _modes row of the configuration with its row at gain 4."""
    specs = load_config(checkout, CONFIG)
    by_name = {spec.get("name"): spec for spec in specs}
    pairs = []
    for spec in specs:
        name = spec.get("name", "")
        if not name.endswith("_modes"):
            continue
        base = by_name.get(name.removesuffix("_modes"))
        if base is None:
            raise ResultsError(f"{CONFIG} has the row {name} but no row {name.removesuffix('_modes')}")
        for key in ("min", "max", "unit"):
            if base.get(key) != spec.get(key):
                raise ResultsError(f"the rows {base['name']} and {name} differ in {key}, so one Limit cannot serve both")
        if base.get("min") is None and base.get("max") is None:
            raise ResultsError(f"the row {base['name']} has no limit, so its worst figure is undefined")
        pairs.append((base, spec))
    if not pairs:
        raise ResultsError(f"{CONFIG} has no _modes rows")
    return pairs


def read_where(text):
    """Split a point such as 'ss_cold gain=8.0 temp=125' into its corner and its gain, or return None."""
    corner, *changes = text.split() or [""]
    if not corner or "=" in corner:
        return None
    settings = {}
    for change in changes:
        name, equals, value = change.partition("=")
        if not (name and equals and value):
            return None
        settings[name] = value
    if "gain" not in settings:
        return corner, None
    try:
        return corner, float(settings["gain"])
    except ValueError:
        return None


def read_values(path, pairs):
    """Collect the (value, corner) figures of every paired row at each gain."""
    try:
        table = list(csv.reader(io.StringIO(read_text(path), newline="")))
    except csv.Error as error:
        raise ResultsError(f"values.csv: {error}") from None
    if not table:
        raise ResultsError("values.csv is empty")
    header = table[0]
    missing = [name for name in VALUES_COLUMNS if name not in header]
    if missing:
        raise ResultsError(f"values.csv has no column {', '.join(missing)}")
    column = {name: header.index(name) for name in VALUES_COLUMNS}
    units = {spec["name"]: spec.get("unit", "") for pair in pairs for spec in pair}
    bases = {base["name"] for base, _ in pairs}
    figures = {}

    # Read only the paired rows, because mismatch rows name their points otherwise
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(header):
            raise ResultsError(f"values.csv line {number} has {len(fields)} fields, expected {len(header)}")
        row = fields[column["row"]]
        if row not in units:
            continue
        point = read_where(fields[column["where"]])
        if point is None:
            raise ResultsError(f"values.csv line {number}: cannot read the point '{fields[column['where']]}'")
        corner, gain = point
        if row in bases:
            gain = 4.0 if gain is None else gain
            allowed = [4.0]

            # A point of gain 2 or 8 is judged by the _modes row as well, so it is read there
            if gain in (2.0, 8.0):
                continue
        else:
            allowed = [2.0, 8.0]
        if gain not in allowed:
            raise ResultsError(f"values.csv line {number}: {row} at gain {gain:g}, expected gain "
                               + " or ".join(f"{value:g}" for value in allowed))
        text = fields[column["value"]]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ResultsError(f"values.csv line {number}: the value '{text}' is no finite number")
        if fields[column["unit"]] != units[row]:
            raise ResultsError(f"values.csv line {number}: unit '{fields[column['unit']]}', "
                               f"but {CONFIG} gives {row} in '{units[row]}'")
        figures.setdefault((row, gain), []).append((value, corner))
    return figures


def modes_block(checkout, commit):
    pairs = mode_pairs(checkout)
    spec_folder = os.path.join(checkout, "build", "signoff", "howcap", "spec")
    figures = read_values(os.path.join(spec_folder, "values.csv"), pairs)
    lines = [
        MODES_BEGIN,
        f"The figures of gains 2, 4 and 8 come from `values.csv` of the run on commit {commit}, and each "
        "cell is the worst figure over the corners, with its corner in brackets. Source names the netlists "
        "that the row's bench simulated.",
        "",
        MODES_HEADER,
        "|---|---|---|---|---|---|---|",
    ]
    sources = {}
    for base, modes in pairs:
        cells = [base.get("about", base["name"]).replace("|", r"\|"), limit_text(base), base.get("unit", "")]
        for gain in GAINS:
            row = base if gain == 4.0 else modes
            found = figures.get((row["name"], gain))
            if not found:
                raise ResultsError(f"values.csv has no line of {row['name']} at gain {gain:g}")

            # Keep the first of equal figures, so the corner follows the file's order
            value, corner = min(found, key=lambda figure: margin(base, figure[0]))
            cells.append(f"{value:.5g} ({corner})")
        benches = [spec["figure"].split(".")[0] for spec in (base, modes)]
        for bench in benches:
            if bench not in sources:
                sources[bench] = FIXED_SOURCES.get(bench) or bench_source(spec_folder, bench)

        # Name both sources where gain 4 comes from another bench, such as the whole stage
        base_source, modes_source = (sources[bench] for bench in benches)
        if base_source == modes_source:
            cells.append(modes_source)
        else:
            cells.append(f"Gain 4: {base_source[0].lower() + base_source[1:]}. "
                         f"Gains 2 and 8: {modes_source[0].lower() + modes_source[1:]}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def replace_block(path, text, block, markers=(BEGIN, END), name="results"):
    start, stop = text.find(markers[0]), text.find(markers[1])
    if start < 0 or stop < start:
        raise ResultsError(f"{path} has no {name} markers")
    return text[:start] + block + text[stop:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=ROOT, help="checkout whose build/signoff holds the run (default: this one)")
    parser.add_argument("--into", default=ROOT, help="checkout whose README and datasheet are written")
    arguments = parser.parse_args()
    try:
        print(f"reading the run in {arguments.run}")
        block, commit = results_block(arguments.run)
        modes = modes_block(arguments.run, commit)
        updates = {}
        for target in TARGETS:
            path = os.path.join(arguments.into, target)
            text = replace_block(path, read_text(path), block)
            if target == DATASHEET:
                text = replace_block(path, text, modes, (MODES_BEGIN, MODES_END), "modes")
            updates[path] = text, "results and modes" if target == DATASHEET else "results"
        for path, (text, written) in updates.items():
            with open(path, "w", encoding="utf-8") as handle:
                handle.write(text)
            print(f"{path}: {written} of commit {commit}")
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
