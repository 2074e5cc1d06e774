"""Run a measurement script on a folder of bench output made by a test."""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "scripts")


def run_script(name, files):
    """Write FILES (name -> text) into a fresh run folder and run scripts/NAME there."""
    with tempfile.TemporaryDirectory() as folder:
        for file_name, text in files.items():
            with open(os.path.join(folder, file_name), "w", encoding="utf-8") as handle:
                handle.write(text)
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", name)],
                                capture_output=True, text=True, env=environment, cwd=ROOT)
    return result, figures_of(result.stdout)


def figures_of(text):
    """The 'name = number' lines that a script printed, as a dictionary."""
    figures = {}
    for line in text.splitlines():
        key, sep, value = line.partition(" = ")
        if sep:
            figures[key.strip()] = float(value)
    return figures


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def replace_text(test, path, old, new):
    """Replace OLD by NEW in the file at PATH, which must hold OLD."""
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    test.assertIn(old, text)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text.replace(old, new))
