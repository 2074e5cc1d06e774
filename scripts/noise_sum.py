#!/usr/bin/env python3
"""Input-referred noise of the stage from its phase-1 and phase-2 noise spectra."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlog  # noqa: E402


def integrate(rows):
    """Integrate a density in V/sqrt(Hz) over its record; return (V^2, low Hz, high Hz)."""
    frequencies = [row[0] for row in rows]
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise benchlog.BenchDataError("noise frequencies must be positive and increasing")
    if any(row[1] < 0 for row in rows):
        raise benchlog.BenchDataError("negative noise density")
    # Integrate f*S over ln f, which is exact for a power law between points.
    total = 0.0
    for (f0, v0), (f1, v1) in zip(rows, rows[1:]):
        s0, s1 = v0 * v0 * f0, v1 * v1 * f1
        step = math.log(f1 / f0)
        if s0 > 0 and s1 > 0 and abs(s1 - s0) > 1e-12 * s0:
            total += (s1 - s0) * step / math.log(s1 / s0)
        else:
            total += 0.5 * (s0 + s1) * step
    return total, frequencies[0], frequencies[-1]


def main():
    try:
        folder = benchlog.run_dir()
        referral = benchlog.read_records(os.path.join(folder, "run.log"), "referral:", ["gain"], count=1)
        gain = referral[0]["gain"]
        if gain <= 0:
            raise benchlog.BenchDataError(f"closed-loop gain {gain} is not positive")
        held = benchlog.read_table(os.path.join(folder, "noise_phi1.txt"), 2)
        amplify = benchlog.read_table(os.path.join(folder, "noise_phi2.txt"), 2)
        print(f"integrating {len(held)} phase-1 and {len(amplify)} phase-2 points, phase 2 through a gain of {gain:.5g}")
        held_power, low, high = integrate(held)
        amplify_power, low2, high2 = integrate(amplify)
    except benchlog.BenchDataError as error:
        benchlog.fail(str(error))
    if abs(low2 / low - 1) > 1e-6 or abs(high2 / high - 1) > 1e-6:
        benchlog.fail("the two spectra cover different bands")
    amplify_input = amplify_power / gain ** 2
    print(f"band_low_hz = {low:.4g}")
    print(f"band_high_hz = {high:.4g}")
    print(f"phi1_uvrms = {1e6 * math.sqrt(held_power):.2f}")
    print(f"phi2_uvrms = {1e6 * math.sqrt(amplify_input):.2f}")
    print(f"input_uvrms = {1e6 * math.sqrt(held_power + amplify_input):.2f}")


if __name__ == "__main__":
    main()
