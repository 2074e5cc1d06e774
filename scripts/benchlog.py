"""Read the sample records that the stage benches echo into their log."""
import bisect
import math
import os
import sys


class BenchDataError(Exception):
    """A bench's output is missing, short or unreadable."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchDataError("SIGNOFF_DIR is not set")
    return folder


def parse_records(lines, tag):
    """Return the records `TAG key=value ...` as dicts of floats, in log order."""
    records = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        record = {}
        for word in words[1:]:
            key, sep, text = word.partition("=")
            if not sep or not key:
                raise BenchDataError(f"line {number}: '{word}' is not key=value")
            try:
                value = float(text)
            except ValueError:
                raise BenchDataError(f"line {number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise BenchDataError(f"line {number}: {key} is {text}")
            record[key] = value
        records.append(record)
    return records


def read_records(path, tag, keys, count=None):
    """Read the TAG records of a log and check that each has KEYS."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error.strerror}") from None
    records = parse_records(lines, tag)
    if not records:
        raise BenchDataError(f"{path} has no '{tag}' records")
    for index, record in enumerate(records):
        missing = [key for key in keys if key not in record]
        if missing:
            raise BenchDataError(f"{tag} record {index + 1} lacks {', '.join(missing)}")
    if count is not None and len(records) != count:
        raise BenchDataError(f"{path} has {len(records)} '{tag}' records, expected {count}")
    return records


def read_table(path, columns):
    """Read a whitespace table of numbers as written by ngspice's wrdata."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) < columns:
            raise BenchDataError(f"{path} line {number}: {len(words)} columns, expected {columns}")
        try:
            row = [float(word) for word in words[:columns]]
        except ValueError:
            raise BenchDataError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchDataError(f"{path} line {number}: not a finite number")
        rows.append(row)
    if len(rows) < 2:
        raise BenchDataError(f"{path} holds fewer than two rows")
    return rows


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def interpolate(times, values, t, what="record"):
    """Linear interpolation of VALUES at T; WHAT names the record in the error."""
    if t < times[0] or t > times[-1]:
        raise BenchDataError(f"{what} does not cover t = {t:.4e} s")
    index = bisect.bisect_left(times, t)
    if times[index] == t:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)
