#!/usr/bin/env python3
"""Source-resistance sweep of the gain and settle benches."""
import argparse
import concurrent.futures
import csv
import datetime
import io
import json
import math
import os
import shutil
import subprocess
import sys
import time

import readme_results

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join("signoff", "howcap.toml")
GAINS = [2, 4, 8]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SOURCES = ["1k", "2k", "5k", "10k", "20k"]
NOMINAL = "5k"
TRACKED = ["benches", "cells", "layout", "rtl", "scripts/source_sweep.py", "signoff"]
STATE = "sweep.json"
BEGIN = "<!-- source sweep begin -->"
END = "<!-- source sweep end -->"

# Each bench's figure is read from the locked row that judges it at gain 4
BENCHES = {
    "gain": {"row": "gain_error", "limit": 0.5, "label": "gain error"},
    "settle": {"row": "settling", "limit": 0.1, "label": "settling"},
}
SCALES = {"": 1.0, "k": 1e3, "meg": 1e6}


class SweepError(Exception):
    """A run left no figure, or its output cannot be read."""


def ohms(text):
    """Read a SPICE resistance such as 5k or 1meg."""
    lowered = text.strip().lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if suffix and lowered.endswith(suffix):
            number = lowered[: -len(suffix)]
            break
    else:
        suffix, number = "", lowered
    try:
        value = float(number) * SCALES[suffix]
    except ValueError:
        raise SweepError(f"'{text}' is not a resistance") from None
    if not math.isfinite(value) or value <= 0:
        raise SweepError(f"'{text}' is not a positive resistance")
    return value


def kohm_text(text):
    return f"{ohms(text) / 1e3:g}"


def run_name(bench, gain, corner, source):
    return f"{bench}-gain{gain}-{corner}-{source}"


def read_point(where):
    """Split a point such as 'ss_hot gain=8.0 rsource=10k' into its corner and settings."""
    corner, *changes = where.split() or [""]
    settings = {}
    for change in changes:
        name, equals, value = change.partition("=")
        if not (name and equals and value):
            raise SweepError(f"cannot read the point '{where}'")
        settings[name] = value
    return corner, settings


def read_figure(folder, bench, gain, corner, source):
    """Return the figure of one run from its values.csv, after checking that it is the point asked for."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            table = list(csv.reader(io.StringIO(handle.read(), newline="")))
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise SweepError(f"{path}: {error}") from None
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise SweepError(f"{path} does not begin with signoff's header")
    row = BENCHES[bench]["row"]
    found = []
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(table[0]):
            raise SweepError(f"{path} line {number} has {len(fields)} fields, expected {len(table[0])}")
        if fields[0] != row:
            continue
        point_corner, settings = read_point(fields[1])
        try:
            point_gain = float(settings.get("gain", "nan"))
            point_source = ohms(settings.get("rsource", "none"))
        except (ValueError, SweepError):
            raise SweepError(f"{path} line {number}: the point '{fields[1]}' names no gain or source") from None
        if point_corner != corner or point_gain != gain or point_source != ohms(source):
            raise SweepError(f"{path} line {number}: the point '{fields[1]}' is not {corner}, "
                             f"gain {gain}, {source}")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SweepError(f"{path} line {number}: the value '{fields[2]}' is no finite number")
        found.append(value)
    if len(found) != 1:
        raise SweepError(f"{path} has {len(found)} lines of row {row}, expected 1")
    return found[0]


def load(folder, bench, gain, corner, source):
    """Return (figure, None) for a run, or (None, reason) when it gave no figure."""
    try:
        return read_figure(os.path.join(folder, run_name(bench, gain, corner, source)), bench, gain,
                           corner, source), None
    except SweepError as error:
        return None, str(error)


def share(figures):
    """The larger share of its limit that either figure takes, or None without both figures."""
    if any(figures.get(bench) is None for bench in BENCHES):
        return None
    return max(figures[bench] / BENCHES[bench]["limit"] for bench in BENCHES)


def worst_corner(by_corner):
    """Pick the corner whose figures come nearest their limits; the first of equal shares wins."""
    shares = {corner: share(figures) for corner, figures in by_corner.items()}
    if not shares or None in shares.values():
        return None
    return max(shares, key=lambda corner: shares[corner])


def verdict(figures):
    """Describe one point: within the limits, over one or both, or without a figure."""
    if any(figures.get(bench) is None for bench in BENCHES):
        return "no figure"
    over = [f"{spec['label']} over {spec['limit']:g}%" for bench, spec in BENCHES.items()
            if figures[bench] > spec["limit"]]
    return ", ".join(over) if over else "within both limits"


def largest_source(by_source):
    """Return the largest source up to which every swept point meets both limits, or None."""
    largest = None
    for source in sorted(by_source, key=ohms):
        if verdict(by_source[source]) != "within both limits":
            break
        largest = source
    return largest


def figure_text(value):
    return "no figure" if value is None else f"{value:.5g}"


def simulate(folder, bench, gain, corner, source):
    """Run one point with its own output folder and return its command, exit code and seconds."""
    out = os.path.join(folder, run_name(bench, gain, corner, source))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"gain={gain}",
               "--at", f"rsource={source}", "--out", out, "-j", "1"]
    start = time.monotonic()
    with open(out + ".log", "w", encoding="utf-8") as log:
        try:
            code = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            log.write(f"source_sweep: cannot start signoff: {error}\n")
            code = -1
    return " ".join(command), code, time.monotonic() - start


def run_points(folder, runs, jobs):
    """Simulate RUNS (bench, gain, corner, source), up to JOBS at a time."""
    print(f"source_sweep: {len(runs)} runs, {jobs} at a time, in {folder}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, folder, *run): run for run in runs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            bench, gain, corner, source = futures[future]
            _, code, seconds = future.result()
            figure, reason = load(folder, bench, gain, corner, source)
            result = figure_text(figure) if reason is None else reason
            print(f"source_sweep: {done}/{len(runs)} {bench} gain {gain} {corner} {source}: "
                  f"{result} (exit {code}, {seconds:.0f} s)", flush=True)


def clear_runs(folder):
    """Remove the runs of an earlier sweep, so that none of them is read as this one's."""
    for name in os.listdir(folder):
        if name.split("-")[0] in BENCHES and name.count("-") == 3:
            path = os.path.join(folder, name)
            if os.path.isdir(path):
                shutil.rmtree(path)
            else:
                os.remove(path)
    if os.path.exists(os.path.join(folder, STATE)):
        os.remove(os.path.join(folder, STATE))


def collect(folder, run=False, jobs=1):
    """Choose each gain's worst corner at 5 kOhm and sweep the source there."""

    # Run every gain at every corner with the nominal source
    if run:
        run_points(folder, [(bench, gain, corner, NOMINAL) for gain in GAINS for corner in CORNERS
                            for bench in BENCHES], jobs)

    # Pick each gain's worst corner from those figures
    modes = {}
    for gain in GAINS:
        by_corner = {}
        reasons = []
        for corner in CORNERS:
            by_corner[corner] = {}
            for bench in BENCHES:
                figure, reason = load(folder, bench, gain, corner, NOMINAL)
                by_corner[corner][bench] = figure
                if reason:
                    reasons.append(f"{run_name(bench, gain, corner, NOMINAL)}: {reason}")
        modes[gain] = {"corners": by_corner, "worst": worst_corner(by_corner), "reasons": reasons}

    # Sweep the source at the worst corners, whose 5 kOhm points were run above
    if run:
        run_points(folder, [(bench, gain, modes[gain]["worst"], source) for gain in GAINS
                            if modes[gain]["worst"] for source in SOURCES if source != NOMINAL
                            for bench in BENCHES], jobs)

    # Read the sweep
    for gain, mode in modes.items():
        mode["sources"] = {}
        if mode["worst"] is None:
            continue
        for source in SOURCES:
            mode["sources"][source] = {}
            for bench in BENCHES:
                figure, reason = load(folder, bench, gain, mode["worst"], source)
                mode["sources"][source][bench] = figure
                if reason and source != NOMINAL:
                    mode["reasons"].append(f"{run_name(bench, gain, mode['worst'], source)}: {reason}")
        mode["largest"] = largest_source(mode["sources"])
    return modes


def netlist_source(folder, modes):
    """Name the netlists that every run simulated, as the results table does."""
    found = set()
    for gain, mode in modes.items():
        corners = [(corner, NOMINAL) for corner in CORNERS]
        corners += [(mode["worst"], source) for source in SOURCES if mode["worst"]]
        for corner, source in corners:
            for bench in BENCHES:
                spec = os.path.join(folder, run_name(bench, gain, corner, source), "spec")
                if load(folder, bench, gain, corner, source)[0] is None:
                    continue
                try:
                    found.add(readme_results.bench_source(spec, bench))
                except readme_results.ResultsError as error:
                    raise SweepError(str(error)) from None
    if not found:
        return "No netlists, because no run gave a figure"
    if len(found) > 1:
        raise SweepError(f"the runs simulated {len(found)} different sets of netlists, expected 1")
    return found.pop()


def largest_text(mode):
    if mode["worst"] is None:
        return "not swept, because a corner run gave no figure"
    if mode["largest"] is None:
        first = verdict(mode["sources"][SOURCES[0]])
        return f"below {kohm_text(SOURCES[0])} kOhm ({first} at {kohm_text(SOURCES[0])} kOhm)"
    if mode["largest"] == SOURCES[-1]:
        return f"{kohm_text(mode['largest'])} kOhm, the largest swept"
    return f"{kohm_text(mode['largest'])} kOhm"


def summary_table(modes):
    lines = ["| Gain | Worst corner | Largest source within 0.5% gain error and 0.1% settling |",
             "|---|---|---|"]
    for gain, mode in modes.items():
        lines.append(f"| {gain} | {mode['worst'] or 'undecided'} | {largest_text(mode)} |")
    return lines


def record(modes, folder, state, source):
    """Write the sweep's record in Markdown."""
    gain_limit, settle_limit = (BENCHES[bench]["limit"] for bench in ("gain", "settle"))
    lines = [
        "# Source-resistance sweep",
        "",
        f"This file is written by `scripts/source_sweep.py` (`make source-sweep`) from the runs in "
        f"`{folder}`, made on commit {state['commit']} on {state['date']} with {state['jobs']} at a time "
        f"in {state['minutes']:.0f} minutes. Every run is `signoff sim {CONFIG}` of the gain or the settle "
        "bench at one corner with `--at gain=G --at rsource=R`, which sets both source resistors of the "
        f"analog core. Netlists: {source[0].lower() + source[1:]}.",
        "",
        "## Largest source",
        "",
        f"For each gain, the largest swept source up to which every point keeps the gain error within "
        f"{gain_limit:g}% and the settling within {settle_limit:g}% of 1.2 V, at the worst corner of that gain.",
        "",
        *summary_table(modes),
        "",
        "## Worst corner of each gain",
        "",
        f"Each gain's worst corner is the one whose gain error or settling at {kohm_text(NOMINAL)} kOhm takes "
        "the larger share of its limit, from the runs named in the table.",
        "",
        "| Gain | Corner | Gain error (%) | Settling (%) | Share of the nearer limit | Runs |",
        "|---|---|---|---|---|---|",
    ]
    for gain, mode in modes.items():
        for corner, figures in mode["corners"].items():
            taken = share(figures)
            mark = " (worst)" if corner == mode["worst"] else ""
            runs = ", ".join(f"`{run_name(bench, gain, corner, NOMINAL)}`" for bench in BENCHES)
            lines.append(f"| {gain} | {corner}{mark} | {figure_text(figures['gain'])} | "
                         f"{figure_text(figures['settle'])} | "
                         f"{'no figure' if taken is None else f'{taken:.3f}'} | {runs} |")
    lines += [
        "",
        "## Points",
        "",
        "| Gain | Corner | Source (kOhm) | Gain error (%) | Settling (%) | Result |",
        "|---|---|---|---|---|---|",
    ]
    for gain, mode in modes.items():
        for source, figures in mode["sources"].items():
            lines.append(f"| {gain} | {mode['worst']} | {kohm_text(source)} | {figure_text(figures['gain'])} | "
                         f"{figure_text(figures['settle'])} | {verdict(figures)} |")
    failures = [f"Gain {gain} at {kohm_text(source)} kOhm, {mode['worst']}: {verdict(figures)}."
                for gain, mode in modes.items() for source, figures in mode["sources"].items()
                if verdict(figures) not in ("within both limits", "no figure")]
    failures += [f"{reason}." for mode in modes.values() for reason in mode["reasons"]]
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["Every point kept both limits, and every run gave its figure."]
    return "\n".join(lines) + "\n"


def datasheet_block(modes, state, source):
    lines = [BEGIN,
             f"These figures come from `make source-sweep` on commit {state['commit']} ({state['date']}), "
             "whose record `doc/source-sweep.md` gives every point. The runs simulate the analog core from "
             f"{source[0].lower() + source[1:]}. This block is written by `scripts/source_sweep.py`.",
             "",
             *summary_table(modes)]
    return "\n".join(lines) + "\n"


def replace_block(path, block):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start:
        raise SweepError(f"{path} has no source sweep markers")
    return text[:start] + block + text[stop:]


def describe_commit():
    """Name the commit of the checkout, and say so when its design files differ from it."""
    try:
        commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--", *TRACKED],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise SweepError("cannot read the commit of the checkout") from None
    return f"{commit} with uncommitted changes" if changed else commit


def read_state(folder):
    path = os.path.join(folder, STATE)
    try:
        with open(path, encoding="utf-8") as handle:
            state = json.load(handle)
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    keys = {"commit": str, "date": str, "jobs": int, "minutes": (int, float)}
    if not isinstance(state, dict) or any(not isinstance(state.get(key), kind) for key, kind in keys.items()):
        raise SweepError(f"{path} does not give the commit, date, jobs and minutes of the sweep")
    return state


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "source-sweep"),
                        help="folder that holds one folder for each run")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at a time")
    parser.add_argument("--record", help="Markdown file to write the sweep's record into")
    parser.add_argument("--datasheet", help="datasheet whose source sweep block is rewritten")
    parser.add_argument("--no-run", action="store_true", help="read the runs in --out without simulating")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    folder = os.path.abspath(arguments.out)
    try:
        # Read the runs of an earlier sweep, or make new ones
        if arguments.no_run:
            state = read_state(folder)
            modes = collect(folder)
        else:
            os.makedirs(folder, exist_ok=True)
            clear_runs(folder)
            state = {"commit": describe_commit(),
                     "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                     "jobs": arguments.jobs}
            start = time.monotonic()
            modes = collect(folder, run=True, jobs=arguments.jobs)
            state["minutes"] = (time.monotonic() - start) / 60
            with open(os.path.join(folder, STATE), "w", encoding="utf-8") as handle:
                json.dump(state, handle)

        # Write the record and the datasheet's block, or neither
        source = netlist_source(folder, modes)
        text = record(modes, folder, state, source)
        updated = None
        if arguments.datasheet:
            updated = replace_block(arguments.datasheet, datasheet_block(modes, state, source))
        print(text, end="")
        if arguments.record:
            with open(arguments.record, "w", encoding="utf-8") as handle:
                handle.write(text)
            print(f"source_sweep: wrote {arguments.record}")
        if updated is not None:
            with open(arguments.datasheet, "w", encoding="utf-8") as handle:
                handle.write(updated)
            print(f"source_sweep: wrote the source sweep block of {arguments.datasheet}")
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # Fail the sweep when a run gave no figure
    missing = [reason for mode in modes.values() for reason in mode["reasons"]]
    if missing:
        print(f"source_sweep: {len(missing)} runs gave no figure", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
