#!/usr/bin/env python3
"""Supply rejection from one ripple period of output samples."""
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlog  # noqa: E402

SAMPLES = 10
FLOOR_MARGIN_DB = 10.0

# A slow drift over one period puts up to 1.9 times its largest spare bin into the ripple bin
DRIFT_INTO_RIPPLE = 2.0


def amplitudes(values):
    """Single-sided amplitude of each DFT bin 0 .. N/2 of one period of samples."""
    count = len(values)
    result = []
    for index in range(count // 2 + 1):
        total = sum(value * cmath.exp(-2j * math.pi * index * position / count)
                    for position, value in enumerate(values))
        scale = 1.0 if index == 0 or 2 * index == count else 2.0
        result.append(scale * abs(total) / count)
    return result


def rejection(records):
    """Return (rejection_db, floor_db, bound_db): the ripple bin, the worst spare bin, and the
    rejection with the ripple bin raised by twice the worst spare bin."""
    times = [record["time"] for record in records]
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    mean_step = sum(steps) / len(steps)
    if mean_step <= 0 or any(abs(step - mean_step) > 0.01 * mean_step for step in steps):
        raise benchlog.BenchDataError("samples are not evenly spaced in time")
    supply = amplitudes([record["avdd"] for record in records])
    output = amplitudes([record["vout"] for record in records])
    ripple_in, ripple_out = supply[1], output[1]
    floor_out = max(output[2:])
    if ripple_in <= 0:
        raise benchlog.BenchDataError("no ripple on the supply samples")
    if ripple_out <= 0 or floor_out <= 0:
        raise benchlog.BenchDataError("output bins are exactly zero, which no simulation gives")
    return (20 * math.log10(ripple_in / ripple_out), 20 * math.log10(ripple_in / floor_out),
            20 * math.log10(ripple_in / (ripple_out + DRIFT_INTO_RIPPLE * floor_out)))


def main():
    try:
        folder = benchlog.run_dir()
        records = benchlog.read_records(os.path.join(folder, "run.log"), "sample:",
                                        ["time", "vout", "avdd"], count=SAMPLES)
        print(f"transforming {len(records)} samples")
        rejection_db, floor_db, bound_db = rejection(records)
    except benchlog.BenchDataError as error:
        benchlog.fail(str(error))
    print(f"floor_db = {floor_db:.2f}")
    # Give the bound when the floor could move the ripple bin
    if floor_db < rejection_db + FLOOR_MARGIN_DB:
        print(f"the floor lies only {floor_db - rejection_db:.1f} dB below the ripple bin "
              f"({rejection_db:.2f} dB), so the rejection given is its lower bound")
        print(f"rejection_db = {bound_db:.2f}")
        return
    print(f"rejection_db = {rejection_db:.2f}")


if __name__ == "__main__":
    main()
