"""Tests of the source-resistance sweep's record."""
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import scripthelp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "source_sweep.py")
CELLS = os.path.join(ROOT, "tests", "cases", "results", "gain.cells.spice")
ROWS = {"gain": ["gain_error", "gain_error_stretch", "gain_error_modes"],
        "settle": ["settling", "settling_modes"]}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SOURCES = ["1k", "2k", "5k", "10k", "20k"]

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import source_sweep  # noqa: E402

# Gain error and settling in % at 5 kOhm for each corner, and at the worst corner for each source
CORNER_FIGURES = {
    2: {"tt": (0.0001, 0.002), "ss_cold": (0.0002, 0.003), "ss_hot": (0.0003, 0.0047), "ff_hot": (0.0002, 0.004)},
    4: {"tt": (0.0001, 0.004), "ss_cold": (0.0003, 0.006), "ss_hot": (0.0005, 0.0088), "ff_hot": (0.0004, 0.007)},
    8: {"tt": (0.01, 0.03), "ss_cold": (0.03, 0.038), "ss_hot": (0.058, 0.074), "ff_hot": (0.04, 0.05)},
}
SWEEP_FIGURES = {
    2: {"1k": (0.0001, 0.001), "2k": (0.0001, 0.002), "5k": (0.0003, 0.0047), "10k": (0.001, 0.02),
        "20k": (0.01, 0.08)},
    4: {"1k": (0.0001, 0.001), "2k": (0.0002, 0.003), "5k": (0.0005, 0.0088), "10k": (0.01, 0.05),
        "20k": (0.2, 0.3)},
    8: {"1k": (0.001, 0.004), "2k": (0.004, 0.01), "5k": (0.058, 0.074), "10k": (0.3, 0.4),
        "20k": (1.98, 1.5)},
}
WORST = {2: "ss_hot", 4: "ss_hot", 8: "ss_hot"}

# A stand-in for signoff sim that writes a run folder as signoff does, with figures from a formula
FAKE_SIGNOFF = """#!{python}
import os, shutil, sys, time
arguments = sys.argv[1:]
bench = arguments[2]
corner = arguments[arguments.index("--corner") + 1]
out = arguments[arguments.index("--out") + 1]
settings = dict(arguments[index + 1].split("=") for index, word in enumerate(arguments) if word == "--at")
gain, source = int(settings["gain"]), settings["rsource"]
running = os.path.join(os.path.dirname(out), "running")
os.makedirs(running, exist_ok=True)
marker = os.path.join(running, os.path.basename(out))
open(marker, "w").close()
with open(os.path.join(os.path.dirname(out), "overlap.log"), "a") as handle:
    handle.write(f"{{len(os.listdir(running))}}\\n")
time.sleep(0.05)
scale = gain * (float(source.rstrip("k")) / 5) ** 2 * (2 if corner == "ss_hot" else 1)
value = (1e-4 if bench == "gain" else 1e-3) * scale
row = "gain_error" if bench == "gain" else "settling"
point = os.path.join(out, "spec", bench, f"{{corner}}_gain_{{gain:.1f}}_rsource_{{source}}")
os.makedirs(point)
shutil.copy({cells!r}, os.path.join(point, "cells.spice"))
with open(os.path.join(out, "spec", "values.csv"), "w") as handle:
    handle.write(f"row,where,value,unit,netlist\\n{{row}},{{corner}} gain={{gain:.1f}} rsource={{source}},{{value:.6g}},%,schematic\\n")
os.remove(marker)
"""


class SweepTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.out = os.path.join(self.folder.name, "runs")
        self.datasheet = os.path.join(self.folder.name, "datasheet.md")
        self.record = os.path.join(self.folder.name, "source-sweep.md")
        os.makedirs(self.out)
        with open(self.datasheet, "w", encoding="utf-8") as handle:
            handle.write("# Test\n\n<!-- source sweep begin -->\nold\n<!-- source sweep end -->\n\nAfter.\n")
        self.write_state()
        self.write_all(CORNER_FIGURES, SWEEP_FIGURES, WORST)

    def tearDown(self):
        self.folder.cleanup()

    def write_run(self, bench, gain, corner, source, value):
        folder = os.path.join(self.out, f"{bench}-gain{gain}-{corner}-{source}", "spec")
        point = f"{corner}_gain_{gain:.1f}_rsource_{source}"
        os.makedirs(os.path.join(folder, bench, point), exist_ok=True)
        shutil.copy(CELLS, os.path.join(folder, bench, point, "cells.spice"))
        lines = ["row,where,value,unit,netlist"]
        lines += [f"{row},{corner} gain={gain:.1f} rsource={source},{value},%,schematic" for row in ROWS[bench]]
        with open(os.path.join(folder, "values.csv"), "w", encoding="utf-8") as handle:
            handle.write("\n".join(lines) + "\n")

    def write_all(self, corner_figures, sweep_figures, worst):
        for gain, corners in corner_figures.items():
            for corner, (gain_error, settling) in corners.items():
                self.write_run("gain", gain, corner, "5k", gain_error)
                self.write_run("settle", gain, corner, "5k", settling)
            for source, (gain_error, settling) in sweep_figures[gain].items():
                self.write_run("gain", gain, worst[gain], source, gain_error)
                self.write_run("settle", gain, worst[gain], source, settling)

    def values(self, bench, gain, corner, source):
        return os.path.join(self.out, f"{bench}-gain{gain}-{corner}-{source}", "spec", "values.csv")

    def edit(self, path, old, new):
        scripthelp.replace_text(self, path, old, new)

    def read(self, path):
        with open(path, encoding="utf-8") as handle:
            return handle.read()

    def run_script(self):
        return subprocess.run([sys.executable, SCRIPT, "--no-run", "--out", self.out, "--record", self.record,
                               "--datasheet", self.datasheet], capture_output=True, text=True)

    def summary(self):
        """Map each gain to its worst corner and largest source in the datasheet block."""
        found = {}
        for line in self.read(self.datasheet).splitlines():
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 3 and cells[0].isdigit():
                found[int(cells[0])] = (cells[1], cells[2])
        return found

    def test_known_sweep(self):
        print("sweep: worst corner and largest source of each gain")
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.summary(), {2: ("ss_hot", "20 kOhm, the largest swept"), 4: ("ss_hot", "10 kOhm"),
                                          8: ("ss_hot", "5 kOhm")})
        text = self.read(self.record)
        self.assertIn("made on commit abc1234 on 2026-12-25 06:00 UTC with 2 at a time in 42 minutes", text)
        self.assertIn("| 8 | ss_hot (worst) | 0.058 | 0.074 | 0.740 |", text)
        self.assertIn("| 8 | ss_hot | 10 | 0.3 | 0.4 | settling over 0.1% |", text)
        self.assertIn("| 8 | ss_hot | 20 | 1.98 | 1.5 | gain error over 0.5%, settling over 0.1% |", text)
        self.assertIn("- Gain 4 at 20 kOhm, ss_hot: settling over 0.1%.", text)
        self.assertIn("extracted layout (ota, cmfb), schematic (bias, switches) and sky130_fd_sc_hd cells", text)
        datasheet = self.read(self.datasheet)
        self.assertTrue(datasheet.endswith("<!-- source sweep end -->\n\nAfter.\n"))
        self.assertNotIn("old", datasheet)

    def test_worst_corner_in_either_order(self):
        print("sweep: the corner nearer its limit is the worst, in both orders")
        for first, second in (("ss_hot", "ff_hot"), ("ff_hot", "ss_hot")):
            by_corner = {first: {"gain": 0.01, "settle": 0.06}, second: {"gain": 0.4, "settle": 0.01}}
            self.assertEqual(source_sweep.worst_corner(by_corner), second)
            by_corner = {first: {"gain": 0.01, "settle": 0.09}, second: {"gain": 0.01, "settle": 0.03}}
            self.assertEqual(source_sweep.worst_corner(by_corner), first)

    def test_worst_corner_follows_figures(self):
        print("sweep: swapping two corners' figures moves the worst corner and its runs")
        figures = {gain: dict(corners) for gain, corners in CORNER_FIGURES.items()}
        figures[8]["ss_hot"], figures[8]["ff_hot"] = figures[8]["ff_hot"], figures[8]["ss_hot"]
        worst = {**WORST, 8: "ff_hot"}
        shutil.rmtree(self.out)
        os.makedirs(self.out)
        self.write_state()
        self.write_all(figures, SWEEP_FIGURES, worst)
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.summary()[8], ("ff_hot", "5 kOhm"))
        self.assertIn("| 8 | ff_hot | 10 | 0.3 | 0.4 | settling over 0.1% |", self.read(self.record))

    def write_state(self):
        with open(os.path.join(self.out, "sweep.json"), "w", encoding="utf-8") as handle:
            json.dump({"commit": "abc1234", "date": "2026-12-25 06:00 UTC", "jobs": 2, "minutes": 41.5}, handle)

    def test_largest_source_in_either_order(self):
        print("sweep: the largest source stops at the first point over a limit, in both orders")
        passing, failing = {"gain": 0.1, "settle": 0.05}, {"gain": 0.1, "settle": 0.2}
        points = {"1k": passing, "2k": passing, "5k": failing, "10k": passing}
        self.assertEqual(source_sweep.largest_source(points), "2k")
        self.assertEqual(source_sweep.largest_source(dict(reversed(points.items()))), "2k")
        self.assertIsNone(source_sweep.largest_source({"2k": passing, "1k": failing}))
        self.assertEqual(source_sweep.largest_source({"20k": passing, "1meg": passing}), "1meg")

    def test_resistances(self):
        print("sweep: resistances with and without a suffix")
        self.assertEqual(source_sweep.ohms("5k"), 5e3)
        self.assertEqual(source_sweep.ohms("1meg"), 1e6)
        self.assertEqual(source_sweep.ohms("470"), 470)
        for text in ["", "k", "5x", "-5k"]:
            with self.assertRaises(source_sweep.SweepError):
                source_sweep.ohms(text)

    def test_missing_run_is_recorded_and_fails(self):
        print("sweep: a run without values.csv is a failure of the sweep")
        os.remove(self.values("settle", 8, "ss_hot", "10k"))
        result = self.run_script()
        self.assertEqual(result.returncode, 1)
        self.assertIn("1 runs gave no figure", result.stderr)
        self.assertEqual(self.summary()[8], ("ss_hot", "5 kOhm"))
        text = self.read(self.record)
        self.assertIn("| 8 | ss_hot | 10 | 0.3 | no figure | no figure |", text)
        self.assertIn("- settle-gain8-ss_hot-10k: cannot read", text)

    def test_missing_corner_run_leaves_mode_unswept(self):
        print("sweep: a corner run without a figure leaves its gain's worst corner undecided")
        os.remove(self.values("gain", 4, "tt", "5k"))
        result = self.run_script()
        self.assertEqual(result.returncode, 1)
        self.assertEqual(self.summary()[4], ("undecided", "not swept, because a corner run gave no figure"))
        self.assertEqual(self.summary()[8], ("ss_hot", "5 kOhm"))

    def test_garbled_values_fail(self):
        print("sweep: garbled lines of values.csv give no figure")
        path = self.values("gain", 8, "ss_hot", "2k")
        for old, new, message in [(",0.004,%", ",n/a,%", "no finite number"),
                                  (",0.004,%,schematic\ngain_error_stretch", ",0.004,%\ngain_error_stretch",
                                   "has 4 fields"),
                                  ("gain_error,ss_hot gain=8.0 rsource=2k", "gain_error,ss_hot gain=8.0 rsource=5k",
                                   "is not ss_hot, gain 8, 2k"),
                                  ("gain_error,ss_hot gain=8.0", "gain_error,ss_hot gain 8.0", "cannot read the point"),
                                  ("gain_error,", "gain_error_typical,", "0 lines of row gain_error")]:
            with self.subTest(new):
                self.edit(path, old, new)
                result = self.run_script()
                self.assertEqual(result.returncode, 1)
                self.assertIn(message, self.read(self.record))
                self.edit(path, new, old)

    def test_missing_state_fails(self):
        print("sweep: no sweep.json")
        os.remove(os.path.join(self.out, "sweep.json"))
        result = self.run_script()
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stderr)
        self.assertFalse(os.path.exists(self.record))

    def test_missing_markers_fail(self):
        print("sweep: a datasheet without markers leaves both files alone")
        self.edit(self.datasheet, "<!-- source sweep end -->\n", "")
        before = self.read(self.datasheet)
        result = self.run_script()
        self.assertEqual(result.returncode, 1)
        self.assertIn("has no source sweep markers", result.stderr)
        self.assertEqual(self.read(self.datasheet), before)
        self.assertFalse(os.path.exists(self.record))

    def test_runs_in_parallel(self):
        print("sweep: two jobs at a time through a stand-in for signoff, with a known answer")
        tools = os.path.join(self.folder.name, "tools")
        os.makedirs(tools)
        with open(os.path.join(tools, "signoff"), "w", encoding="utf-8") as handle:
            handle.write(FAKE_SIGNOFF.format(python=sys.executable, cells=CELLS))
        os.chmod(os.path.join(tools, "signoff"), 0o755)
        shutil.rmtree(self.out)
        environment = dict(os.environ, PATH=tools + os.pathsep + os.environ["PATH"])
        result = subprocess.run([sys.executable, SCRIPT, "--jobs", "2", "--out", self.out, "--record",
                                 self.record, "--datasheet", self.datasheet], capture_output=True, text=True,
                                env=environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("24 runs, 2 at a time", result.stdout)
        self.assertRegex(result.stdout, r"\d+/24 settle gain 8 ss_hot 20k: 0.256 \(exit 0")
        self.assertEqual(self.summary(), {2: ("ss_hot", "20 kOhm, the largest swept"), 4: ("ss_hot", "10 kOhm"),
                                          8: ("ss_hot", "10 kOhm")})
        with open(os.path.join(self.out, "overlap.log"), encoding="utf-8") as handle:
            counts = [int(line) for line in handle]
        self.assertEqual(len(counts), 48)
        self.assertEqual(max(counts), 2)
        self.assertIn("with 2 at a time", self.read(self.record))


if __name__ == "__main__":
    unittest.main()
