#!/usr/bin/env python3
"""Sine error of the stage against four times its delayed input."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlog  # noqa: E402

GAIN = 4.0
SAMPLES = 8
FULL_SCALE = 1.2
MAX_DELAY = 100e-9
DELAY_STEP = 0.1e-9
MAX_COMMON_MODE_ERROR = 0.03


def worst_error(samples, times, values, delay):
    return max(abs(vout - GAIN * benchlog.interpolate(times, values, t - delay, "input record"))
               for t, vout in samples)


def fit(samples, input_rows):
    """Return (delay, worst error) for the delay in [0, MAX_DELAY] with the smallest worst error."""
    if len(samples) < 4:
        raise benchlog.BenchDataError(f"only {len(samples)} samples to fit")
    times = [row[0] for row in input_rows]
    values = [row[1] for row in input_rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise benchlog.BenchDataError("input record times do not increase")
    steps = int(round(MAX_DELAY / DELAY_STEP))
    best = None
    for step in range(steps + 1):
        delay = step * DELAY_STEP
        error = worst_error(samples, times, values, delay)
        if best is None or error < best[1]:
            best = (delay, error)
    return best


def common_mode_error(records):
    """Largest distance of the output common mode from the input's at the strobes read."""
    return max(abs(record["vcm"] - record["vincm"]) for record in records)


def main():
    try:
        folder = benchlog.run_dir()
        records = benchlog.read_records(os.path.join(folder, "run.log"), "sample:",
                                        ["time", "vout", "vcm", "vincm"], count=SAMPLES)
        input_rows = benchlog.read_table(os.path.join(folder, "sine_input.txt"), 2)

        # Refuse a record whose start had not settled
        common_error = common_mode_error(records)
        print(f"output common mode within {common_error * 1e3:.2f} mV of the input's")
        if common_error > MAX_COMMON_MODE_ERROR:
            raise benchlog.BenchDataError(
                f"the output common mode lies {common_error * 1e3:.1f} mV from the input's, more than "
                f"{MAX_COMMON_MODE_ERROR * 1e3:.0f} mV, so the record did not start settled")

        samples = [(record["time"], record["vout"]) for record in records]
        print(f"fitting {len(samples)} samples against {len(input_rows)} input points")
        delay, error = fit(samples, input_rows)
    except benchlog.BenchDataError as error:
        benchlog.fail(str(error))
    print(f"delay_ns = {delay * 1e9:.2f}")
    print(f"error_pct_fs = {100.0 * error / FULL_SCALE:.4f}")


if __name__ == "__main__":
    main()
