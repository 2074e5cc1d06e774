#!/usr/bin/env python3
"""Copy the results table of the last whole sign-off run into the README."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "build", "signoff", "howcap", "spec", "table.md")
README = os.path.join(ROOT, "README.md")
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: readme_results.py 'name of the run'")
    try:
        with open(TABLE, encoding="utf-8") as handle:
            table = handle.read().strip()
        with open(README, encoding="utf-8") as handle:
            readme = handle.read()
    except OSError as error:
        sys.exit(f"error: cannot read {error.filename}: {error.strerror}")
    if not table.startswith("| Row |"):
        sys.exit(f"error: {TABLE} is not a results table")
    start, stop = readme.find(BEGIN), readme.find(END)
    if start < 0 or stop < start:
        sys.exit("error: README.md has no results markers")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    block = (f"{BEGIN}\nFrom {sys.argv[1]}, on commit {commit}. The Where column gives the corner, "
             f"and the Status column the source of each figure.\n\n{table}\n")
    with open(README, "w", encoding="utf-8") as handle:
        handle.write(readme[:start] + block + readme[stop:])
    print(f"README.md: results table from {TABLE}")


if __name__ == "__main__":
    main()
