"""Tests of the sine bench's delay fit."""
import math
import unittest

from scripthelp import case, run_script

FREQUENCY = 125e3
AMPLITUDE = 0.15
COMMON_MODE = 0.9
# The first sample sits on a crest of the input delayed by 40 ns, and the fifth on a trough.
START = 2.04e-6


def source(t):
    return AMPLITUDE * math.sin(2 * math.pi * FREQUENCY * t)


def input_table():
    step = 1e-9
    return "".join(f"{k * step:.9e} {source(k * step):.9e}\n" for k in range(int(12e-6 / step)))


def sample_log(delay, gain=4.0, errors=None, count=8, common_errors=None):
    errors = errors or {}
    common_errors = common_errors or {}
    # The operating-point listing names the node sample too, which is no record.
    lines = ["ngspice output before the samples\n", "sample                             1.8\n"]
    for index in range(count):
        t = START + index * 1e-6
        vout = gain * source(t - delay) + errors.get(index, 0.0)
        vcm = COMMON_MODE + common_errors.get(index, 0.0)
        lines.append(f"sample: index={index + 3} time={t:.9e} vout={vout:.9e} vcm={vcm:.9e} "
                     f"vincm={COMMON_MODE:.9e}\n")
    return "".join(lines)


class SineFitTest(unittest.TestCase):
    def run_fit(self, log, table=None):
        files = {"run.log": log}
        files["sine_input.txt"] = input_table() if table is None else table
        return run_script("sine_fit.py", files)

    def test_exact_delay_gives_no_error(self):
        print("sine fit: a clean 40 ns delay")
        result, figures = self.run_fit(sample_log(40e-9))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["delay_ns"], 40.0, delta=0.2)
        self.assertLess(figures["error_pct_fs"], 0.01)

    def test_known_error_and_double(self):
        print("sine fit: 6 mV and 12 mV on one crest sample")
        peak = 0
        for error, expected in ((6e-3, 0.5), (12e-3, 1.0)):
            result, figures = self.run_fit(sample_log(40e-9, errors={peak: error}))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures["error_pct_fs"], expected, delta=0.02)
            self.assertAlmostEqual(figures["delay_ns"], 40.0, delta=1.0)

    def test_worst_sample_in_either_order(self):
        print("sine fit: the worse of two errors, in both orders")
        for first, second in ((3e-3, -6e-3), (-6e-3, 3e-3)):
            result, figures = self.run_fit(sample_log(40e-9, errors={0: first, 4: second}))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures["error_pct_fs"], 0.5, delta=0.02)

    def test_inverted_output_is_full_error(self):
        print("sine fit: an inverted output")
        result, figures = self.run_fit(sample_log(40e-9, gain=-4.0))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(figures["error_pct_fs"], 80.0)

    def test_half_gain_is_caught(self):
        print("sine fit: half the gain")
        result, figures = self.run_fit(sample_log(40e-9, gain=2.0))
        self.assertEqual(result.returncode, 0, result.stderr)
        # The missing half of a 0.6 V crest is 0.3 V, a quarter of full scale.
        self.assertAlmostEqual(figures["error_pct_fs"], 25.0, delta=0.1)

    def test_delay_is_bounded(self):
        print("sine fit: a 150 ns delay stays at the 100 ns bound")
        result, figures = self.run_fit(sample_log(150e-9))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["delay_ns"], 100.0, delta=0.01)
        # 50 ns of residual lag on a 0.6 V sine at 125 kHz is up to 23.6 mV, and the samples
        # come within 0.3% of that peak, so the error is about 1.96%.
        self.assertAlmostEqual(figures["error_pct_fs"], 1.96, delta=0.03)

    def test_missing_input_fails(self):
        print("sine fit: no input record")
        result, figures = run_script("sine_fit.py", {"run.log": sample_log(40e-9)})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("sine_input.txt", result.stderr)
        self.assertNotIn("error_pct_fs", figures)

    def test_garbled_log_fails(self):
        print("sine fit: a garbled sample line")
        result, figures = self.run_fit(case("garbled_sine_samples.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("vout is nan", result.stderr)
        self.assertNotIn("error_pct_fs", figures)

    def test_garbled_input_fails(self):
        print("sine fit: a garbled input record")
        result, figures = self.run_fit(sample_log(40e-9), table=case("garbled_table.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_pct_fs", figures)

    def test_short_record_fails(self):
        print("sine fit: 7 samples instead of 8")
        result, figures = self.run_fit(sample_log(40e-9, count=7))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("expected 8", result.stderr)

    def test_long_record_fails(self):
        print("sine fit: 16 samples instead of 8")
        result, figures = self.run_fit(sample_log(40e-9, count=16))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("expected 8", result.stderr)

    def test_unsettled_common_mode_fails(self):
        print("sine fit: the common mode 40 mV off at the first sample, either sign")
        for offset in (0.04, -0.04):
            result, figures = self.run_fit(sample_log(40e-9, common_errors={0: offset}))
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("did not start settled", result.stderr)
            self.assertNotIn("error_pct_fs", figures)

    def test_common_mode_inside_band_passes(self):
        print("sine fit: the common mode 20 mV off at the first sample")
        result, figures = self.run_fit(sample_log(40e-9, common_errors={0: -0.02}))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLess(figures["error_pct_fs"], 0.01)

    def test_missing_common_mode_fails(self):
        print("sine fit: sample lines without the common mode")
        log = "".join(line.split(" vcm=")[0] + "\n" if line.startswith("sample:") else line
                      for line in sample_log(40e-9).splitlines(keepends=True))
        result, figures = self.run_fit(log)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("lacks vcm", result.stderr)

    def test_no_samples_fails(self):
        print("sine fit: a log without samples")
        result, figures = self.run_fit("ngspice stopped early\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_pct_fs", figures)


if __name__ == "__main__":
    unittest.main(verbosity=2)
