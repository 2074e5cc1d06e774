"""Tests of the noise integration."""
import math
import unittest

from scripthelp import case, run_script


def spectrum(density, low=1e3, high=1e10, per_decade=20):
    """A density in V/sqrt(Hz), given as a function of frequency, on a log grid."""
    points = int(round(math.log10(high / low) * per_decade))
    lines = []
    for index in range(points + 1):
        frequency = low * 10 ** (index / per_decade)
        lines.append(f"{frequency:.9e} {density(frequency):.9e}\n")
    return "".join(lines)


def referral(gain):
    """The log line in which the noise bench gives its measured closed-loop gain."""
    return f"op_error_phi2_mv = 0.5\nreferral: gain={gain} c1_pf=2.0 c2_pf=0.5 x_pf=2.87 x_weight=1.43\n"


def white(level):
    return lambda frequency: level


def pole(level, corner):
    return lambda frequency: level / math.sqrt(1 + (frequency / corner) ** 2)


class NoiseSumTest(unittest.TestCase):
    def test_white_noise_in_each_phase(self):
        print("noise: white densities, phase 2 referred through a gain of 4")
        files = {"noise_phi1.txt": spectrum(white(1e-9)), "noise_phi2.txt": spectrum(white(4e-9)),
                 "run.log": referral(4)}
        result, figures = run_script("noise_sum.py", files)
        self.assertEqual(result.returncode, 0, result.stderr)
        # 1 nV/sqrt(Hz) over 1e10 Hz is 100 uV; 4 nV at the output is 100 uV at the input.
        self.assertAlmostEqual(figures["phi1_uvrms"], 100.0, delta=0.1)
        self.assertAlmostEqual(figures["phi2_uvrms"], 100.0, delta=0.1)
        self.assertAlmostEqual(figures["input_uvrms"], 141.42, delta=0.2)
        self.assertEqual(figures["band_low_hz"], 1e3)
        self.assertEqual(figures["band_high_hz"], 1e10)

    def test_phases_are_not_exchanged(self):
        print("noise: unequal phases, in both orders")
        for held, amplified, expected_held, expected_amplified in ((2e-9, 4e-9, 200.0, 100.0),
                                                                   (1e-9, 16e-9, 100.0, 400.0)):
            files = {"noise_phi1.txt": spectrum(white(held)), "noise_phi2.txt": spectrum(white(amplified)),
                     "run.log": referral(4)}
            result, figures = run_script("noise_sum.py", files)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures["phi1_uvrms"], expected_held, delta=0.2)
            self.assertAlmostEqual(figures["phi2_uvrms"], expected_amplified, delta=0.2)

    def test_single_pole(self):
        print("noise: a single pole integrates to pi/2 times its corner")
        files = {"noise_phi1.txt": spectrum(pole(10e-9, 1e6), low=1.0, high=1e11),
                 "noise_phi2.txt": spectrum(white(0.0), low=1.0, high=1e11), "run.log": referral(4)}
        result, figures = run_script("noise_sum.py", files)
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = 1e6 * 10e-9 * math.sqrt(math.pi / 2 * 1e6)
        self.assertAlmostEqual(figures["input_uvrms"], expected, delta=0.01 * expected)

    def test_phase_2_through_the_measured_gain(self):
        print("noise: phase 2 referred through the gain in the log, 2 and 8")
        for gain, expected in ((2, 200.0), (8, 50.0)):
            files = {"noise_phi1.txt": spectrum(white(0.0)), "noise_phi2.txt": spectrum(white(4e-9)),
                     "run.log": referral(gain)}
            result, figures = run_script("noise_sum.py", files)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures["phi2_uvrms"], expected, delta=0.002 * expected)
            self.assertAlmostEqual(figures["input_uvrms"], expected, delta=0.002 * expected)

    def test_missing_gain_fails(self):
        print("noise: no closed-loop gain in the log")
        files = {"noise_phi1.txt": spectrum(white(1e-9)), "noise_phi2.txt": spectrum(white(4e-9)),
                 "run.log": "op_error_phi2_mv = 0.5\n"}
        result, figures = run_script("noise_sum.py", files)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("input_uvrms", figures)

    def test_garbled_gain_fails(self):
        print("noise: a garbled or negative closed-loop gain")
        for line in ("referral: gain=four\n", "referral: gain=-4\n", "referral: gain=4\nreferral: gain=4\n"):
            files = {"noise_phi1.txt": spectrum(white(1e-9)), "noise_phi2.txt": spectrum(white(4e-9)),
                     "run.log": line}
            result, figures = run_script("noise_sum.py", files)
            self.assertNotEqual(result.returncode, 0, line)
            self.assertNotIn("input_uvrms", figures)

    def test_different_bands_fail(self):
        print("noise: spectra over different bands")
        files = {"noise_phi1.txt": spectrum(white(1e-9)), "noise_phi2.txt": spectrum(white(1e-9), high=1e9),
                 "run.log": referral(4)}
        result, figures = run_script("noise_sum.py", files)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("input_uvrms", figures)

    def test_missing_spectrum_fails(self):
        print("noise: no phase-2 spectrum")
        result, figures = run_script("noise_sum.py", {"noise_phi1.txt": spectrum(white(1e-9)), "run.log": referral(4)})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("noise_phi2.txt", result.stderr)

    def test_garbled_spectrum_fails(self):
        print("noise: a garbled spectrum")
        files = {"noise_phi1.txt": case("garbled_table.txt"), "noise_phi2.txt": spectrum(white(1e-9)),
                 "run.log": referral(4)}
        result, figures = run_script("noise_sum.py", files)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("input_uvrms", figures)


if __name__ == "__main__":
    unittest.main(verbosity=2)
