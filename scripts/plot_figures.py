#!/usr/bin/env python3
"""Datasheet plots from the runs of the plot benches."""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlog  # noqa: E402
from noise_sum import integrate  # noqa: E402

GAIN = 4.0
FULL_SCALE = 1.2
INPUT_RANGE = 0.15
SETTLE_TIME = 400e-9
SETTLE_BOUND_PCT = 0.1
WIDTH, HEIGHT, DPI = 6.0, 4.0, 100


def transfer_data(folder):
    """Return the strobed (input, output) pairs and the worst in-range error in mV."""
    records = benchlog.read_records(os.path.join(folder, "run.log"), "transfer:", ["sample", "input", "output"])
    if len(records) < 3:
        raise benchlog.BenchDataError(f"only {len(records)} transfer records")
    points = [(record["input"], record["output"]) for record in records]
    inside = [output - GAIN * level for level, output in points if abs(level) <= INPUT_RANGE + 1e-9]
    if not inside:
        raise benchlog.BenchDataError("no transfer record lies inside the input range")
    worst = max(inside, key=abs)
    return points, 1000 * worst



def settle_data(folder):
    """Return times after phase 2 rises, the output, its error in % of full scale, and the settling time."""
    records = benchlog.read_records(os.path.join(folder, "run.log"), "settle:", ["rise", "strobe"], count=1)
    rise, strobe = records[0]["rise"], records[0]["strobe"]
    if strobe <= rise + SETTLE_TIME:
        raise benchlog.BenchDataError("the strobe does not fall after the settling time")
    rows = benchlog.read_table(os.path.join(folder, "settle_output.txt"), 2)
    times = [row[0] for row in rows]
    values = [row[1] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise benchlog.BenchDataError("output record times do not increase")
    final = benchlog.interpolate(times, values, strobe, "the record")
    before = benchlog.interpolate(times, values, rise, "the record")
    window = [(t, v) for t, v in zip(times, values) if rise - 50e-9 <= t <= strobe]
    if len(window) < 10:
        raise benchlog.BenchDataError("too few output points in phase 2")
    delays = [t - rise for t, _ in window]
    outputs = [v for _, v in window]
    errors = [100 * abs(v - final) / FULL_SCALE for v in outputs]
    settled = 0.0
    for delay, error in zip(delays, errors):
        if error > SETTLE_BOUND_PCT:
            settled = max(settled, delay)
    at_400ns = benchlog.interpolate(times, values, rise + SETTLE_TIME, "the record")
    return delays, outputs, errors, {"step_v": final - before, "settled_ns": 1e9 * settled,
                                     "error_400ns_pct": 100 * abs(at_400ns - final) / FULL_SCALE}


def loop_data(folder):
    """Return frequency, magnitude in dB, phase in degrees, crossover in Hz and phase margin."""
    rows = benchlog.read_table(os.path.join(folder, "loop_phi2.txt"), 4)
    frequencies = [row[0] for row in rows]
    magnitude = [row[1] for row in rows]
    phase = [row[3] for row in rows]
    if any(abs(row[2] / row[0] - 1) > 1e-9 for row in rows):
        raise benchlog.BenchDataError("magnitude and phase are on different frequencies")
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise benchlog.BenchDataError("loop frequencies must be positive and increasing")
    for index in range(1, len(rows)):
        if magnitude[index - 1] >= 0 > magnitude[index]:
            fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            crossover = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** fraction
            margin = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            return frequencies, magnitude, phase, crossover, margin
    raise benchlog.BenchDataError("the loop gain does not cross 0 dB")


def noise_data(folder):
    """Return the two input-referred densities in V/sqrt(Hz) and their rms sum in V."""
    held = benchlog.read_table(os.path.join(folder, "noise_phi1.txt"), 2)
    amplify = benchlog.read_table(os.path.join(folder, "noise_phi2.txt"), 2)
    if [row[0] for row in held] != [row[0] for row in amplify]:
        raise benchlog.BenchDataError("the two spectra are on different frequencies")
    held_power = integrate(held)[0]
    amplify_power = integrate(amplify)[0] / GAIN ** 2
    frequencies = [row[0] for row in held]
    referred = [row[1] / GAIN for row in amplify]
    return frequencies, [row[1] for row in held], referred, math.sqrt(held_power + amplify_power)


def hertz(frequency):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    plot, axes = pyplot.subplots(rows, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=True, squeeze=False)
    return pyplot, plot, [row[0] for row in axes]


def save(pyplot, plot, output, folder):
    plot.tight_layout()
    note = f"Written by scripts/plot_figures.py from {os.path.relpath(folder)}"
    plot.savefig(output, dpi=DPI, metadata={"Description": note})
    pyplot.close(plot)


def draw_transfer(folder, output):
    points, worst_mv = transfer_data(folder)
    print(f"transfer: {len(points)} samples, worst in-range error {worst_mv:.3f} mV")
    points.sort()
    levels = [level for level, _ in points]
    pyplot, plot, (upper, lower) = figure(2)
    upper.axvspan(-INPUT_RANGE, INPUT_RANGE, color="0.92", label="input range")
    upper.plot(levels, [GAIN * level for level in levels], color="0.5", linewidth=1, label="4 x input")
    upper.plot(levels, [out for _, out in points], "o", markersize=4, label="strobed output")
    upper.set_ylabel("Output (V)")
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(True, linewidth=0.3)
    lower.axvspan(-INPUT_RANGE, INPUT_RANGE, color="0.92")
    lower.plot(levels, [1000 * (out - GAIN * level) for level, out in points], "o-", markersize=4)
    lower.set_xlabel("Differential input (V)")
    lower.set_ylabel("Output - 4 x input (mV)")
    lower.grid(True, linewidth=0.3)
    save(pyplot, plot, output, folder)


def draw_settle(folder, output):
    delays, outputs, errors, figures = settle_data(folder)
    print(f"settle: step {figures['step_v']:.4f} V, error at 400 ns {figures['error_400ns_pct']:.4f} %, "
          f"within {SETTLE_BOUND_PCT} % after {figures['settled_ns']:.1f} ns")
    nanoseconds = [1e9 * delay for delay in delays]
    pyplot, plot, (upper, lower) = figure(2)
    upper.plot(nanoseconds, outputs)
    upper.set_ylabel("Output (V)")
    upper.grid(True, linewidth=0.3)
    floor = 1e-4
    lower.semilogy(nanoseconds, [max(error, floor) for error in errors])
    lower.axhline(SETTLE_BOUND_PCT, color="tab:red", linewidth=1, label="0.1 % of 1.2 V")
    lower.axvline(1e9 * SETTLE_TIME, color="0.4", linestyle="--", linewidth=1, label="400 ns")
    lower.set_ylim(floor, 200)
    lower.set_xlabel("Time after phase 2 rises (ns)")
    lower.set_ylabel("Error (% of 1.2 V)")
    lower.legend(loc="upper right", fontsize=8)
    lower.grid(True, linewidth=0.3)
    save(pyplot, plot, output, folder)


def draw_loop(folder, output):
    frequencies, magnitude, phase, crossover, margin = loop_data(folder)
    print(f"loop: crossover {crossover / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
    pyplot, plot, (upper, lower) = figure(2)
    upper.semilogx(frequencies, magnitude)
    upper.axhline(0, color="0.4", linewidth=0.8)
    upper.axvline(crossover, color="0.4", linestyle="--", linewidth=0.8)
    upper.set_ylabel("Loop gain (dB)")
    upper.grid(True, which="both", linewidth=0.3)
    lower.semilogx(frequencies, phase)
    lower.axvline(crossover, color="0.4", linestyle="--", linewidth=0.8)
    lower.annotate(f"{margin:.1f} deg margin at {crossover / 1e6:.1f} MHz", xy=(crossover, margin - 180),
                   xytext=(0.03, 0.1), textcoords="axes fraction", fontsize=8,
                   arrowprops={"arrowstyle": "->", "color": "0.4"})
    lower.set_xlabel("Frequency (Hz)")
    lower.set_ylabel("Phase (deg)")
    lower.grid(True, which="both", linewidth=0.3)
    save(pyplot, plot, output, folder)


def draw_noise(folder, output):
    frequencies, held, referred, total = noise_data(folder)
    print(f"noise: {len(frequencies)} points, {1e6 * total:.2f} uVrms at the input")
    pyplot, plot, (axis,) = figure(1)
    axis.loglog(frequencies, [1e9 * value for value in held], label="phase 1, charge held on X")
    axis.loglog(frequencies, [1e9 * value for value in referred], label="phase 2, output / 4")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred density (nV/sqrt(Hz))")
    axis.set_title(f"{1e6 * total:.1f} uVrms at the input from {hertz(frequencies[0])} to "
                   f"{hertz(frequencies[-1])}", fontsize=9)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    save(pyplot, plot, output, folder)


PLOTS = {"transfer": draw_transfer, "settle": draw_settle, "loop": draw_loop, "noise": draw_noise}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("folder", help="run folder of the bench")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args()
    try:
        PLOTS[arguments.plot](arguments.folder, arguments.output)
    except benchlog.BenchDataError as error:
        benchlog.fail(str(error))
    except ImportError as error:
        benchlog.fail(f"{error}; run make plots, which installs matplotlib")
    print(f"{arguments.output}: written")


if __name__ == "__main__":
    main()
