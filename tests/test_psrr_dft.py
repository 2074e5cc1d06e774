"""Tests of the supply-rejection transform."""
import math
import unittest

from scripthelp import case, run_script

COUNT = 10
RIPPLE = 20e-3


def sample_log(output_bins, count=COUNT, spacing=1e-6, supply=RIPPLE):
    """Samples of one ripple period; OUTPUT_BINS maps a bin to its output amplitude."""
    lines = ["Circuit: psrr test\n", "sample                             1.8\n"]
    for index in range(count):
        t = 5e-6 + index * spacing
        if index == count - 1 and spacing != 1e-6:
            t += 0.3e-6
        phase = 2 * math.pi * index / COUNT
        avdd = 1.8 + supply * math.sin(phase + 0.3)
        vout = 1.5e-3 + sum(amplitude * math.sin(bin_index * phase + 0.7 * bin_index)
                            for bin_index, amplitude in output_bins.items())
        lines.append(f"sample: index={index + 5} time={t:.9e} vout={vout:.12e} avdd={avdd:.12e}\n")
    return "".join(lines)


class PsrrDftTest(unittest.TestCase):
    def test_sixty_decibels(self):
        print("psrr: 20 uV of ripple at the output is 60 dB")
        result, figures = run_script("psrr_dft.py", {"run.log": sample_log({1: 20e-6, 3: 1e-8})})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["rejection_db"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["floor_db"], 126.02, delta=0.01)

    def test_double_ripple_loses_six_decibels(self):
        print("psrr: 40 uV of ripple at the output is 54 dB")
        result, figures = run_script("psrr_dft.py", {"run.log": sample_log({1: 40e-6, 2: 1e-8})})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["rejection_db"], 53.98, delta=0.01)

    def test_worst_spare_bin_in_either_order(self):
        print("psrr: the higher of two spare bins sets the floor, in both orders")
        for low_bin, high_bin in ((2, 4), (4, 2)):
            bins = {1: 20e-6, low_bin: 1e-7, high_bin: 4e-7}
            result, figures = run_script("psrr_dft.py", {"run.log": sample_log(bins)})
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures["floor_db"], 20 * math.log10(RIPPLE / 4e-7), delta=0.01)

    def test_high_floor_gives_bound(self):
        print("psrr: a floor 6 dB under the ripple bin gives the bound with twice the floor added")
        result, figures = run_script("psrr_dft.py", {"run.log": sample_log({1: 20e-6, 3: 10e-6})})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["rejection_db"], 20 * math.log10(RIPPLE / 40e-6), delta=0.01)
        self.assertAlmostEqual(figures["floor_db"], 66.02, delta=0.01)

    def test_floor_just_inside_margin_keeps_ripple_bin(self):
        print("psrr: a floor 10.5 dB under the ripple bin leaves the ripple bin's figure")
        floor = 20e-6 * 10 ** (-10.5 / 20)
        result, figures = run_script("psrr_dft.py", {"run.log": sample_log({1: 20e-6, 2: floor})})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["rejection_db"], 60.0, delta=0.01)

    def test_wrong_count_fails(self):
        print("psrr: nine samples are not one ripple period")
        result, figures = run_script("psrr_dft.py", {"run.log": sample_log({1: 20e-6}, count=9)})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("rejection_db", figures)

    def test_uneven_samples_fail(self):
        print("psrr: a late sample")
        result, figures = run_script("psrr_dft.py", {"run.log": sample_log({1: 20e-6}, spacing=1.0001e-6)})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("evenly", result.stderr)

    def test_missing_log_fails(self):
        print("psrr: no log")
        result, figures = run_script("psrr_dft.py", {})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("rejection_db", figures)

    def test_garbled_log_fails(self):
        print("psrr: a garbled sample line")
        result, figures = run_script("psrr_dft.py", {"run.log": case("garbled_samples.log")})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("rejection_db", figures)


if __name__ == "__main__":
    unittest.main(verbosity=2)
