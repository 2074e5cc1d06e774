"""Tests of the results table writer."""
import hashlib
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import scripthelp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "results")
SCRIPT = os.path.join(ROOT, "scripts", "readme_results.py")
GIT_ENVIRONMENT = {"GIT_AUTHOR_NAME": "test", "GIT_AUTHOR_EMAIL": "test@invalid",
                   "GIT_COMMITTER_NAME": "test", "GIT_COMMITTER_EMAIL": "test@invalid"}

EXTRACTED = "Extracted layout (ota, cmfb), schematic (bias, switches) and sky130_fd_sc_hd cells"
SCHEMATIC = "Schematic (switches, caparray)"
LOOP = "Extracted layout (ota, cmfb) and schematic (bias)"
GAIN_ERROR = "Gain error from +-0.125 V DC inputs, no trim"
PHASE_MARGIN = "Differential loop phase margin, phase-2 feedback network"


def copy(name, checkout, path):
    target = os.path.join(checkout, path)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    shutil.copy(os.path.join(CASES, name), target)


def append(name, checkout, path):
    with open(os.path.join(CASES, name), encoding="utf-8") as source:
        with open(os.path.join(checkout, path), "a", encoding="utf-8") as target:
            target.write(source.read())


def digest(checkout, path):
    with open(os.path.join(checkout, path), "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


class ResultsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.checkout = self.folder.name
        spec = "build/signoff/howcap/spec"
        for name, path in [("howcap.toml", "signoff/howcap.toml"),
                           ("howcap.limits.toml", "signoff/howcap.limits.toml"),
                           ("gain.sp", "benches/gain.sp"), ("switches.sp", "benches/switches.sp"),
                           ("loop_dm.sp", "benches/loop_dm.sp"),
                           ("README.md", "README.md"), ("modes.datasheet.md", "doc/datasheet.md"),
                           ("table.md", f"{spec}/table.md"), ("values.csv", f"{spec}/values.csv"),
                           ("gain.cells.spice", f"{spec}/gain/tt/cells.spice"),
                           ("gain.cells.spice", f"{spec}/gain/ss_hot/cells.spice"),
                           ("loop_dm.cells.spice", f"{spec}/loop_dm/tt/cells.spice"),
                           ("switches.cells.spice", f"{spec}/switches/tt/cells.spice"),
                           ("switches.sp", "build/cells/switches.spice")]:
            copy(name, self.checkout, path)

        # Add the rows of gains 2 and 8 and their rows at gain 4
        append("modes.toml", self.checkout, "signoff/howcap.toml")
        append("modes.table.md", self.checkout, f"{spec}/table.md")
        with open(os.path.join(self.checkout, ".gitignore"), "w", encoding="utf-8") as handle:
            handle.write("build/\n")
        self.git("init", "-q")
        self.git("add", "-A")
        self.git("commit", "-q", "-m", "Test checkout")
        self.commit = self.git("rev-parse", "--short", "HEAD")
        self.write_report()

    def tearDown(self):
        self.folder.cleanup()

    def git(self, *arguments):
        result = subprocess.run(["git", "-C", self.checkout, *arguments], capture_output=True, text=True,
                                env=dict(os.environ, **GIT_ENVIRONMENT), check=True)
        return result.stdout.strip()

    def write_report(self, **changes):
        inputs = {path: digest(self.checkout, path)
                  for path in ["benches/gain.sp", "benches/switches.sp", "build/cells/switches.spice"]}
        report = {"version": "1.6c", "name": "howcap", "verdict": "OPEN", "inputs": inputs}
        report.update(changes)
        path = os.path.join(self.checkout, "build/signoff/howcap/report.json")
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(report, handle)

    def edit(self, path, old, new):
        scripthelp.replace_text(self, os.path.join(self.checkout, path), old, new)

    def read(self, path):
        with open(os.path.join(self.checkout, path), encoding="utf-8") as handle:
            return handle.read()

    def run_script(self):
        return subprocess.run([sys.executable, SCRIPT, "--run", self.checkout, "--into", self.checkout],
                              capture_output=True, text=True)

    def sources(self, path):
        """Map each row of the written table to its Source cell."""
        found = {}
        for line in self.read(path).splitlines():
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 9 and cells[0] not in ("Row", "---"):
                found[cells[0]] = cells[8]
        return found

    def modes(self):
        """Return the lines of the datasheet's modes block."""
        text = self.read("doc/datasheet.md")
        start, stop = text.index("<!-- modes begin -->"), text.index("<!-- modes end -->")
        return text[start:stop].splitlines()[1:]

    def assertFails(self, message):
        before = [self.read("README.md"), self.read("doc/datasheet.md")]
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertEqual([self.read("README.md"), self.read("doc/datasheet.md")], before)

    def test_sources_and_run(self):
        print("results: each row's source, the commit and the verdict")
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        for path in ["README.md", "doc/datasheet.md"]:
            text = self.read(path)
            self.assertIn(f"(signoff 1.6c) on commit {self.commit}, whose verdict was SIGNOFF OPEN.", text)
            self.assertIn("`signoff run signoff/howcap.toml`", text)
            self.assertNotIn("CI run", text)
            self.assertEqual(self.sources(path), {
                GAIN_ERROR: EXTRACTED,
                "Model against transistors, differential output, 32-step ramp":
                    "Model, fitted from and compared with the analog core (OTA and CMFB extracted)",
                "Icarus reset test, outputs unknown after reset": "Logic simulation",
                "Clock generator routed by the stock flow, violations": "Stock flow",
                "Worst on-resistance of the input and Q switches": SCHEMATIC,
                PHASE_MARGIN: LOOP,
                "Gain error from plus and minus 0.5/gain V DC inputs, gains 2 and 8, no trim": EXTRACTED,
                "Differential loop phase margin, phase-2 feedback network, gains 2 and 8": LOOP,
            })
        readme = self.read("README.md")
        self.assertTrue(readme.startswith("# Test stage\n\nText before.\n\n<!-- results begin -->\nThese figures "))
        self.assertTrue(readme.endswith("<!-- results end -->\n\nText after.\n"))
        self.assertNotIn("old table", readme)
        self.assertIn("| 0.0006 | % | ss_hot | 9e-05 | 0.0006 | met on the schematic | Extracted", readme)

    def test_rows_in_the_other_order(self):
        print("results: sources follow their rows when the table's order changes")
        table = "build/signoff/howcap/spec/table.md"
        lines = self.read(table).splitlines(keepends=True)
        lines[2], lines[6] = lines[6], lines[2]
        with open(os.path.join(self.checkout, table), "w", encoding="utf-8") as handle:
            handle.writelines(lines)
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        sources = self.sources("doc/datasheet.md")
        self.assertEqual(list(sources)[0], "Worst on-resistance of the input and Q switches")
        self.assertEqual(sources["Worst on-resistance of the input and Q switches"], SCHEMATIC)
        self.assertEqual(sources[GAIN_ERROR], EXTRACTED)

    def test_ci_run_is_named(self):
        print("results: a CI log names the CI run")
        with open(os.path.join(self.checkout, "build/ci-howcap.log"), "w", encoding="utf-8") as handle:
            handle.write("SIGNOFF OPEN howcap\n")
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("in a CI run of `.ci/run` (signoff", self.read("doc/datasheet.md"))

    def test_missing_table_fails(self):
        print("results: no table")
        os.remove(os.path.join(self.checkout, "build/signoff/howcap/spec/table.md"))
        self.assertFails("cannot read")

    def test_garbled_table_fails(self):
        print("results: a row with a cell missing")
        self.edit("build/signoff/howcap/spec/table.md", "| ss_hot | 9e-05 |", "| ss_hot |")
        self.assertFails("has 7 cells")

    def test_unknown_row_fails(self):
        print("results: a row that the configuration does not hold")
        self.edit("build/signoff/howcap/spec/table.md", "no trim |", "with trim |")
        self.assertFails("no row of")

    def test_row_missing_from_table_fails(self):
        print("results: a configured row that the table lacks")
        lines = self.read("build/signoff/howcap/spec/table.md").splitlines(keepends=True)
        with open(os.path.join(self.checkout, "build/signoff/howcap/spec/table.md"), "w",
                  encoding="utf-8") as handle:
            handle.writelines(lines[:-1])
        self.assertFails("table.md has 7 rows")

    def test_missing_cells_fails(self):
        print("results: a measured row whose bench left no cells.spice")
        shutil.rmtree(os.path.join(self.checkout, "build/signoff/howcap/spec/switches"))
        self.assertFails("no run of bench switches")

    def test_runs_that_disagree_fail(self):
        print("results: one corner of a bench on the schematic OTA")
        self.edit("build/signoff/howcap/spec/gain/ss_hot/cells.spice", "* ota, extracted by Magic", "* ota")
        self.assertFails("did not simulate the same netlists")

    def test_uncommitted_change_fails(self):
        print("results: a bench changed after the commit")
        self.edit("benches/gain.sp", "gain bench", "gain bench, edited")
        self.write_report()
        self.assertFails("differs from commit")

    def test_run_of_another_commit_fails(self):
        print("results: a run whose inputs are not those of the commit")
        self.edit("benches/gain.sp", "gain bench", "gain bench, edited")
        self.git("commit", "-q", "-am", "Edit the gain bench")
        self.assertFails("is not the one of commit")

    def test_changed_build_input_fails(self):
        print("results: a netlist rebuilt after the run")
        self.edit("build/cells/switches.spice", "switches bench", "switches netlist, rebuilt")
        self.assertFails("build/cells/switches.spice is not the one")

    def test_report_without_verdict_fails(self):
        print("results: a report with no verdict")
        self.write_report(verdict="")
        self.assertFails("no verdict")

    def test_missing_marker_fails(self):
        print("results: a datasheet without markers leaves both files alone")
        self.edit("doc/datasheet.md", "<!-- results end -->\n", "")
        self.assertFails("has no results markers")
        self.assertNotIn("From", self.read("README.md"))

    def test_modes_table(self):
        print("modes: the worst figure and its corner at each gain, in either order of the lines")
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.modes(), [
            f"The figures of gains 2, 4 and 8 come from `values.csv` of the run on commit {self.commit}, "
            "and each cell is the worst figure over the corners, with its corner in brackets. Source names "
            "the netlists that the row's bench simulated.",
            "",
            "| Row | Limit | Unit | Gain 2 | Gain 4 | Gain 8 | Source |",
            "|---|---|---|---|---|---|---|",
            f"| {GAIN_ERROR} | at most 0.5 | % | 0.0741 (ss_hot) | 0.0006 (ss_hot) | 0.31255 (ff_hot) | {EXTRACTED} |",
            f"| {PHASE_MARGIN} | at least 60 | deg | 97.25 (ss_cold) | 106.43 (ss_cold) | 123.78 (ss_cold) "
            f"| {LOOP} |",
        ])
        self.assertTrue(self.read("doc/datasheet.md").endswith("<!-- modes end -->\n\n## Area\n"))
        self.assertNotIn("Gain 2", self.read("README.md"))

    def test_modes_row_from_another_bench(self):
        print("modes: a gain-4 row from the whole stage and its gains 2 and 8 from the core name both sources")
        spec = "build/signoff/howcap/spec"
        append("supply.toml", self.checkout, "signoff/howcap.toml")
        append("supply.table.md", self.checkout, f"{spec}/table.md")
        append("supply.values.csv", self.checkout, f"{spec}/values.csv")
        copy("gain.cells.spice", self.checkout, f"{spec}/current/tt/cells.spice")
        for gain in ["2.0", "8.0"]:
            copy("loop_dm.cells.spice", self.checkout, f"{spec}/current_core/tt_gain_{gain}/cells.spice")
        self.git("commit", "-q", "-am", "Add the supply rows")
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.modes()[-1], "| Analog supply current in operation, typical | at most 1 | mA "
                         "| 0.43 (tt) | 0.44721 (tt) | 0.61 (tt) | Gain 4: extracted layout (ota, cmfb), "
                         "schematic (bias, switches) and sky130_fd_sc_hd cells. Gains 2 and 8: extracted "
                         "layout (ota, cmfb) and schematic (bias) |")
        self.assertIn(f"| {GAIN_ERROR} | at most 0.5 | % | 0.0741 (ss_hot) | 0.0006 (ss_hot) | 0.31255 (ff_hot) "
                      f"| {EXTRACTED} |", self.modes())

    def test_modes_base_row_at_other_gain(self):
        print("modes: a gain-8 point of a gain-4 row stays out of the gain-4 cell")
        values = "build/signoff/howcap/spec/values.csv"
        self.edit(values, "phase_margin_dm_modes,tt gain=2.0", "phase_margin_dm,tt gain=8.0,50.0,deg,schematic\n"
                  "phase_margin_dm_modes,tt gain=2.0")
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| 97.25 (ss_cold) | 106.43 (ss_cold) | 123.78 (ss_cold) |", self.modes()[-1])

    def test_modes_gain_without_line_fails(self):
        print("modes: a gain with no line")
        for corner in ["ss_cold gain=8.0,123.78", "ff_hot gain=8.0 temp=125,131.9"]:
            self.edit("build/signoff/howcap/spec/values.csv", f"phase_margin_dm_modes,{corner},deg,schematic\n", "")
        self.assertFails("no line of phase_margin_dm_modes at gain 8")

    def test_garbled_values_fail(self):
        print("modes: a garbled line of values.csv")
        values = "build/signoff/howcap/spec/values.csv"
        for old, new, message in [("tt gain=2.0,118.5,deg,", "tt gain=2.0,118.5,deg", "has 4 fields"),
                                  ("tt gain=2.0,118.5", "tt gain 2.0,118.5", "cannot read the point"),
                                  ("tt gain=2.0,118.5", "tt gain=2.0,n/a", "no finite number")]:
            with self.subTest(new):
                self.edit(values, old, new)
                self.assertFails(message)
                self.edit(values, new, old)

    def test_missing_values_fails(self):
        print("modes: no values.csv")
        os.remove(os.path.join(self.checkout, "build/signoff/howcap/spec/values.csv"))
        self.assertFails("cannot read")

    def test_missing_modes_markers_fails(self):
        print("modes: a datasheet without modes markers leaves both files alone")
        copy("datasheet.md", self.checkout, "doc/datasheet.md")
        self.assertFails("has no modes markers")


if __name__ == "__main__":
    unittest.main()
