"""Tests of the datasheet plots' readers."""
import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import benchlog  # noqa: E402
import plot_figures  # noqa: E402


def write(folder, files):
    for name, text in files.items():
        with open(os.path.join(folder, name), "w", encoding="utf-8") as handle:
            handle.write(text)


def transfer_log(points):
    lines = ["transfer                        1.8\n"]
    for index, (level, output) in enumerate(points, 3):
        lines.append(f"transfer: sample={index} input={level} output={output:.9e}\n")
    return "".join(lines)


def settle_files(rise=1e-6, strobe=1.40625e-6, tau=20e-9):
    rows = []
    for step in range(int(1.5e-6 / 0.5e-9)):
        t = step * 0.5e-9
        value = -0.6 if t < rise else 0.6 - 1.2 * math.exp(-(t - rise) / tau)
        rows.append(f"{t:.9e} {value:.9e}\n")
    return {"run.log": f"settle: rise={rise} strobe={strobe}\n", "settle_output.txt": "".join(rows)}


def loop_table(gain, poles):
    lines = []
    for index in range(0, 6 * 20 + 1):
        frequency = 1e3 * 10 ** (index / 20)
        value = gain
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        magnitude = 20 * math.log10(abs(value))
        phase = math.degrees(cmath.phase(value))
        lines.append(f"{frequency:.9e} {magnitude:.9e} {frequency:.9e} {phase:.9e}\n")
    return "".join(lines)


def spectrum(level, low=1e3, high=1e10):
    lines = []
    for index in range(int(round(math.log10(high / low) * 20)) + 1):
        lines.append(f"{low * 10 ** (index / 20):.9e} {level:.9e}\n")
    return "".join(lines)


class PlotDataTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def files(self, files):
        write(self.folder.name, files)
        return self.folder.name

    def test_transfer_worst_error_keeps_its_sign(self):
        print("plots: transfer error, unequal errors in both orders, over-range ignored")
        for first, second in ((0.2e-3, -0.3e-3), (-0.3e-3, 0.2e-3)):
            points = [(-0.2, -0.8 - 5e-3), (-0.1, -0.4 + first), (0.0, 0.0), (0.1, 0.4 + second)]
            folder = self.files({"run.log": transfer_log(points)})
            _, worst_mv = plot_figures.transfer_data(folder)
            self.assertAlmostEqual(worst_mv, -0.3, places=6)

    def test_transfer_against_four_times_the_input(self):
        print("plots: a gain of 2 shows as a large error")
        points = [(level / 100, 2 * level / 100) for level in range(-15, 16, 5)]
        _, worst_mv = plot_figures.transfer_data(self.files({"run.log": transfer_log(points)}))
        self.assertAlmostEqual(abs(worst_mv), 300.0, places=3)

    def test_settling_time_of_one_pole(self):
        print("plots: a 20 ns exponential is within 0.1 % after 20 ns x ln(1000)")
        delays, outputs, errors, figures = plot_figures.settle_data(self.files(settle_files()))
        self.assertAlmostEqual(figures["step_v"], 1.2, places=4)
        self.assertAlmostEqual(figures["settled_ns"], 20 * math.log(1000), delta=0.6)
        self.assertLess(figures["error_400ns_pct"], 1e-6)
        self.assertAlmostEqual(delays[0], -50e-9, delta=0.6e-9)
        self.assertAlmostEqual(errors[0], 100.0, places=3)

    def test_settle_with_strobe_before_rise_fails(self):
        print("plots: strobe and phase-2 edge exchanged")
        folder = self.files(settle_files(rise=1.40625e-6, strobe=1e-6))
        with self.assertRaises(benchlog.BenchDataError):
            plot_figures.settle_data(folder)

    def test_loop_margin_of_two_poles(self):
        print("plots: margins of one and two poles")
        folder = self.files({"loop_phi2.txt": loop_table(1e4, [1e3])})
        _, _, _, crossover, margin = plot_figures.loop_data(folder)
        self.assertAlmostEqual(crossover / 1e7, 1.0, delta=0.01)
        self.assertAlmostEqual(margin, 90.0, delta=0.1)
        # With a second pole at the unity-gain frequency of the first, crossover falls to 0.786 of it.
        folder = self.files({"loop_phi2.txt": loop_table(1e4, [1e3, 1e7])})
        _, _, _, crossover, margin = plot_figures.loop_data(folder)
        expected = math.sqrt((math.sqrt(5) - 1) / 2)
        self.assertAlmostEqual(crossover / 1e7, expected, delta=0.01)
        self.assertAlmostEqual(margin, 90 - math.degrees(math.atan(expected)), delta=0.5)

    def test_loop_without_crossover_fails(self):
        print("plots: a loop that stays above 0 dB")
        folder = self.files({"loop_phi2.txt": loop_table(1e9, [1e3])})
        with self.assertRaises(benchlog.BenchDataError):
            plot_figures.loop_data(folder)

    def test_noise_phase_two_is_divided_by_the_gain(self):
        print("plots: noise densities, unequal phases in both orders")
        for held, output, expected_uv in ((1e-9, 8e-9, 223.61), (4e-9, 4e-9, 412.31)):
            folder = self.files({"noise_phi1.txt": spectrum(held), "noise_phi2.txt": spectrum(output)})
            _, first, second, total = plot_figures.noise_data(folder)
            self.assertAlmostEqual(first[0], held)
            self.assertAlmostEqual(second[0], output / 4)
            self.assertAlmostEqual(1e6 * total, expected_uv, delta=0.1)

    def test_missing_and_garbled_inputs_fail(self):
        print("plots: missing and garbled run files")
        cases = [("transfer", {"run.log": "no records\n"}),
                 ("transfer", {"run.log": "transfer: sample=3 input=0.1 output=nan\n"}),
                 ("settle", {"run.log": "settle: rise=1e-6 strobe=1.4e-6\n"}),
                 ("loop", {"loop_phi2.txt": "1e3 80 1e3\n1e4 60 1e4\n"}),
                 ("noise", {"noise_phi1.txt": spectrum(1e-9)}),
                 ("noise", {"noise_phi1.txt": spectrum(1e-9), "noise_phi2.txt": spectrum(1e-9, high=1e9)})]
        script = os.path.join(ROOT, "scripts", "plot_figures.py")
        for plot, files in cases:
            with self.subTest(plot=plot, files=sorted(files)), tempfile.TemporaryDirectory() as folder:
                write(folder, files)
                output = os.path.join(folder, "plot.png")
                result = subprocess.run([sys.executable, script, plot, folder, output], capture_output=True,
                                        text=True)
                self.assertNotEqual(result.returncode, 0, result.stdout)
                self.assertIn("error:", result.stderr)
                self.assertNotIn("matplotlib", result.stderr)
                self.assertFalse(os.path.exists(output))

if __name__ == "__main__":
    unittest.main()
