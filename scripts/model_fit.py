#!/usr/bin/env python3
"""Fit the real-number model's parameters from the block runs of the model bench."""
import cmath
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlog  # noqa: E402

MODES = (4, 2, 8)
GAIN_SAMPLES = 12
HELD_SAMPLES = 9
HIGH_V = 0.8
LOW_V = 0.1
RIPPLE_SAMPLES = 10
FLOOR_MARGIN_DB = 10.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise benchlog.BenchDataError(f"cannot read {path}: {error.strerror}") from None


def figure(text, name, source):
    """Return the one figure NAME printed as 'NAME = number' in TEXT."""
    values = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, re.MULTILINE)
    if len(values) != 1:
        found = "no" if not values else f"{len(values)}"
        raise benchlog.BenchDataError(f"{source}: {found} '{name}' figure, expected one")
    value = float(values[0])
    if not math.isfinite(value):
        raise benchlog.BenchDataError(f"{source}: {name} is not finite")
    return value


def fit_gain(records):
    """Fit gain and input-referred offset to the last sample of each of three held inputs."""
    if len(records) != GAIN_SAMPLES:
        raise benchlog.BenchDataError(f"gain run has {len(records)} samples, expected {GAIN_SAMPLES}")
    points = [(record["vin"], record["vout"]) for record in records[2:HELD_SAMPLES:3]]
    mean_in = sum(x for x, _ in points) / len(points)
    mean_out = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_in) ** 2 for x, _ in points)
    if spread < 1e-6:
        raise benchlog.BenchDataError("gain run holds no spread of inputs")
    gain = sum((x - mean_in) * (y - mean_out) for x, y in points) / spread
    if abs(gain) < 1e-3:
        raise benchlog.BenchDataError("gain run shows no gain")
    offset = (mean_out - gain * mean_in) / gain
    return gain, offset


def fit_tau(text, source):
    """Settling time constant in ns, the mean of the rising and the falling step."""
    rise = figure(text, "tau_rise_ns", source)
    fall = figure(text, "tau_fall_ns", source)
    if rise <= 0 or fall <= 0:
        raise benchlog.BenchDataError(f"{source}: time constants must be positive")
    return (rise + fall) / 2


def check_mode(path, mode):
    """Fail unless the mode bits of the run in PATH select MODE."""
    records = benchlog.read_records(path, "modes:", ["mode2", "mode8"], count=1)
    levels = {}
    for bit in ("mode2", "mode8"):
        value = records[0][bit]
        if value > HIGH_V:
            levels[bit] = True
        elif value < LOW_V:
            levels[bit] = False
        else:
            raise benchlog.BenchDataError(f"{path}: {bit} sits at {value} V, neither high nor low")
    expected = {"mode2": mode == 2, "mode8": mode == 8}
    if levels != expected:
        raise benchlog.BenchDataError(f"{path}: mode bits {levels} do not select gain {mode}")


def fit_mode(folder, mode):
    """Gain, offset and time constant of one mode from its run."""
    path = os.path.join(folder, f"gain_{mode}", "run.log")
    check_mode(path, mode)
    gain, offset = fit_gain(benchlog.read_records(path, "sample:", ["vin", "vout"]))
    if abs(gain / mode - 1) > 0.25:
        raise benchlog.BenchDataError(f"{path}: fitted gain {gain:.4f} is not near {mode}")
    return {"gain": gain, "offset": offset, "tau_ns": fit_tau(read_text(path), path)}


def bin_value(values, index):
    count = len(values)
    return 2 * sum(value * cmath.exp(-2j * math.pi * index * position / count)
                   for position, value in enumerate(values)) / count


def fit_supply(records):
    """Signed ratio of output to supply ripple at the ripple bin, and the rejection in dB."""
    if len(records) != RIPPLE_SAMPLES:
        raise benchlog.BenchDataError(f"ripple run has {len(records)} samples, expected {RIPPLE_SAMPLES}")
    times = [record["time"] for record in records]
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    mean_step = sum(steps) / len(steps)
    if mean_step <= 0 or any(abs(step - mean_step) > 0.01 * mean_step for step in steps):
        raise benchlog.BenchDataError("ripple samples are not evenly spaced in time")
    supply = [record["avdd"] for record in records]
    output = [record["vout"] for record in records]
    supply_bin = bin_value(supply, 1)
    output_bin = bin_value(output, 1)
    if abs(supply_bin) <= 0:
        raise benchlog.BenchDataError("no ripple on the supply samples")
    floor = max(abs(bin_value(output, index)) for index in range(2, RIPPLE_SAMPLES // 2 + 1))
    if abs(output_bin) < floor * 10 ** (FLOOR_MARGIN_DB / 20):
        raise benchlog.BenchDataError(
            f"output ripple bin lies only {20 * math.log10(abs(output_bin) / floor):.1f} dB above "
            f"the spare bins, {FLOOR_MARGIN_DB:.0f} dB needed")
    ratio = output_bin / supply_bin
    signed = abs(ratio) * (1.0 if ratio.real >= 0 else -1.0)
    return signed, -20 * math.log10(abs(ratio))


def fit(folder):
    """Read the block runs in FOLDER and return the model's parameters."""
    modes = {mode: fit_mode(folder, mode) for mode in MODES}
    ripple_records = benchlog.read_records(os.path.join(folder, "ripple", "run.log"), "sample:",
                                           ["time", "vout", "avdd"])
    supply_gain, rejection_db = fit_supply(ripple_records)
    noise_log = os.path.join(folder, "noise", "noise_sum.log")
    noise_uv = figure(read_text(noise_log), "input_uvrms", noise_log)
    if noise_uv <= 0:
        raise benchlog.BenchDataError(f"{noise_log}: noise must be positive")
    return {
        "modes": modes,
        "supply_gain": supply_gain,
        "rejection_db": rejection_db,
        "noise_rms": noise_uv * 1e-6,
    }


def report(parameters):
    for mode in MODES:
        fitted = parameters["modes"][mode]
        print(f"gain_{mode} = {fitted['gain']:.6f}")
        print(f"offset_{mode}_mv = {fitted['offset'] * 1e3:.4f}")
        print(f"tau_{mode}_ns = {fitted['tau_ns']:.3f}")
    print(f"rejection_db = {parameters['rejection_db']:.2f}")
    print(f"noise_uvrms = {parameters['noise_rms'] * 1e6:.2f}")


def max_error(reference, model):
    """Largest difference of vout between two equal runs of sample records."""
    if not reference or len(reference) != len(model):
        raise benchlog.BenchDataError(f"{len(reference)} transistor and {len(model)} model samples")
    return max(abs(ours["vout"] - theirs["vout"]) for ours, theirs in zip(model, reference))


def sndr_db(values, frequency, period):
    """SNDR of evenly spaced samples against a sine of known frequency fitted to them."""
    if len(values) < 8:
        raise benchlog.BenchDataError("too few samples for a sine fit")
    rows = [(math.cos(2 * math.pi * frequency * n * period),
             math.sin(2 * math.pi * frequency * n * period), 1.0) for n in range(len(values))]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(3)]
    solution = solve(normal, right)
    fitted = [sum(c * x for c, x in zip(solution, row)) for row in rows]
    residual = sum((value - model) ** 2 for value, model in zip(values, fitted)) / len(values)
    signal = (solution[0] ** 2 + solution[1] ** 2) / 2
    if signal <= 0:
        raise benchlog.BenchDataError("no sine in the samples")
    if residual <= 0:
        raise benchlog.BenchDataError("the samples fit the sine exactly, which no noisy model gives")
    return 10 * math.log10(signal / residual)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise benchlog.BenchDataError("singular sine fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            rows[i] = [a - factor * b for a, b in zip(rows[i], rows[column])]
    result = [0.0] * size
    for i in reversed(range(size)):
        result[i] = (rows[i][size] - sum(rows[i][j] * result[j] for j in range(i + 1, size))) / rows[i][i]
    return result


def main():
    try:
        folder = benchlog.run_dir()
        print(f"fitting the model from the block runs in {folder}")
        parameters = fit(folder)
    except benchlog.BenchDataError as error:
        benchlog.fail(str(error))
    report(parameters)


if __name__ == "__main__":
    main()
