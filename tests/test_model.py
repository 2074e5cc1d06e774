"""Tests of the real-number model and of the model bench's fitting step."""
import math
import os
import random
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import benchlog  # noqa: E402
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from scripthelp import figures_of  # noqa: E402

SOURCES = ["model/howcap_model.sv", "rtl/clkgen.sv", "model/howcap_model_tb.sv"]
AMPLIFY_NS = 406.25


def expected_samples(inputs, gain, offset, tau_ns, supply_gain=0.0, ripple=0.0):
    """The model's equation, evaluated 406.25 ns after phase 2 rises."""
    settled = math.exp(-AMPLIFY_NS / tau_ns)
    held = 0.0
    result = []
    for vin in inputs:
        held = gain * (vin + offset) * (1 - settled) + held * settled + supply_gain * ripple
        result.append(held)
    return result


class ModelRun:
    """Compile the model once and run it on a list of inputs."""

    binary = None
    folder = None

    @classmethod
    def compile(cls):
        if cls.binary:
            return
        cls.folder = tempfile.mkdtemp()
        cls.binary = os.path.join(cls.folder, "model.vvp")
        result = subprocess.run(["iverilog", "-g2012", "-o", cls.binary]
                                + [os.path.join(ROOT, source) for source in SOURCES],
                                capture_output=True, text=True, check=False)
        if result.returncode != 0:
            raise AssertionError(f"iverilog failed: {result.stderr}")

    @classmethod
    def run(cls, inputs, **plusargs):
        cls.compile()
        stimulus = os.path.join(cls.folder, "stimulus.txt")
        with open(stimulus, "w", encoding="utf-8") as handle:
            handle.writelines(f"{value!r}\n" for value in inputs)
        arguments = {"stimulus": stimulus, "count": len(inputs), "common": 0.9, "supply": 1.8,
                     "gain": 4.0, "offset": 0.0, "tau_ns": 30.0, "supply_gain": 0.0,
                     "noise_rms": 0.0, "seed": 1}
        arguments.update(plusargs)
        command = ["vvp", "-n", cls.binary] + [f"+{key}={value}" for key, value in arguments.items()
                                               if value is not None]
        result = subprocess.run(command, capture_output=True, text=True, check=False)
        records = benchlog.parse_records(result.stdout.splitlines(), "sample:")
        return result, [record["vout"] for record in records]


class ModelTest(unittest.TestCase):
    def test_known_gain_offset_and_tau(self):
        print("model: gain 4, offset +1 mV and tau 100 ns give the equation's samples")
        inputs = [0.1, -0.05, 0.0, 0.15]
        result, outputs = ModelRun.run(inputs, gain=4.0, offset=1e-3, tau_ns=100.0)
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = expected_samples(inputs, 4.0, 1e-3, 100.0)
        self.assertEqual(len(outputs), len(expected))
        for ours, theirs in zip(outputs, expected):
            self.assertAlmostEqual(ours, theirs, delta=1e-9)

    def test_gain_two_halves_the_output(self):
        print("model: gain 2 gives half the output of gain 4")
        _, four = ModelRun.run([0.1, 0.1], gain=4.0)
        _, two = ModelRun.run([0.1, 0.1], gain=2.0)
        self.assertAlmostEqual(four[1], 0.4, delta=1e-6)
        self.assertAlmostEqual(two[1], 0.2, delta=1e-6)

    def test_offset_sign(self):
        print("model: -2 mV of offset moves a zero input to -8 mV")
        _, outputs = ModelRun.run([0.0, 0.0], offset=-2e-3)
        self.assertAlmostEqual(outputs[1], -8e-3, delta=1e-9)

    def test_slow_tau_leaves_the_held_output(self):
        print("model: tau 406.25 ns leaves exp(-1) of the held output after a step")
        _, outputs = ModelRun.run([0.1, -0.1], tau_ns=AMPLIFY_NS)
        settled = math.exp(-1)
        first = 0.4 * (1 - settled)
        self.assertAlmostEqual(outputs[0], first, delta=1e-9)
        self.assertAlmostEqual(outputs[1], -0.4 * (1 - settled) + first * settled, delta=1e-9)

    def test_supply_ripple(self):
        print("model: 0.1 V above the fitted supply through a ratio of -0.01 moves the output -1 mV")
        _, outputs = ModelRun.run([0.0], avdd=1.9, supply_gain=-0.01)
        self.assertAlmostEqual(outputs[0], -1e-3, delta=1e-9)

    def test_noise_size_and_seed(self):
        print("model: 100 uV of input noise gives 400 uV at the output, repeatably per seed")
        count = 1000
        _, first = ModelRun.run([0.0] * count, noise_rms=1e-4, seed=7)
        _, again = ModelRun.run([0.0] * count, noise_rms=1e-4, seed=7)
        _, other = ModelRun.run([0.0] * count, noise_rms=1e-4, seed=8)
        mean = sum(first) / count
        sigma = math.sqrt(sum((value - mean) ** 2 for value in first) / count)
        self.assertAlmostEqual(sigma, 4e-4, delta=0.4e-4)
        self.assertEqual(first, again)
        self.assertNotEqual(first, other)

    def test_missing_parameter_fails(self):
        print("model: a missing +tau_ns fails")
        result, outputs = ModelRun.run([0.1], tau_ns=None)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(outputs, [])


def ripple_log(ratio, harmonic=1e-8):
    """Ten samples over one ripple period, output = RATIO times the supply ripple."""
    lines = ["Circuit: * howcap supply rejection bench\n"]
    for index in range(10):
        phase = 2 * math.pi * index / 10
        ripple = 0.02 * math.sin(phase + 0.4)
        vout = 3e-5 + ratio * ripple + harmonic * math.sin(2 * phase)
        lines.append(f"sample: index={index + 5} time={5.1884e-6 + index * 1e-6:.6e} "
                     f"vout={vout:.12e} avdd={1.8 + ripple:.12e}\n")
    return "".join(lines)


class FitTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        for name in ("gain", "step", "noise"):
            shutil.copytree(os.path.join(CASES, name), os.path.join(self.folder, name))
        self.write("ripple/run.log", ripple_log(-1e-3))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)

    def copy_case(self, case, name):
        shutil.copy(os.path.join(CASES, case), os.path.join(self.folder, name))

    def fit(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_fit.py")],
                                capture_output=True, text=True, check=False, cwd=ROOT,
                                env=dict(os.environ, SIGNOFF_DIR=self.folder))
        return result, figures_of(result.stdout)

    def test_known_parameters(self):
        print("fit: gain 4.02, offset +0.5 mV, tau 23 ns, 60 dB and 62.65 uV")
        result, figures = self.fit()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["gain"], 4.02, delta=1e-6)
        self.assertAlmostEqual(figures["offset_mv"], 0.5, delta=1e-4)
        self.assertAlmostEqual(figures["tau_ns"], 23.0, delta=1e-3)
        self.assertAlmostEqual(figures["rejection_db"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["noise_uvrms"], 62.65, delta=0.01)

    def test_supply_ratio_keeps_its_sign(self):
        print("fit: output ripple in antiphase gives a negative ratio, in phase a positive one")
        for ratio in (-1e-3, 2e-3):
            self.write("ripple/run.log", ripple_log(ratio))
            parameters = model_fit.fit(self.folder)
            self.assertAlmostEqual(parameters["supply_gain"], ratio, delta=1e-3 * abs(ratio))

    def test_ripple_under_the_floor_fails(self):
        print("fit: output ripple only 6 dB above the spare bins fails")
        self.write("ripple/run.log", ripple_log(-1e-3, harmonic=10e-6))
        result, figures = self.fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("spare bins", result.stderr)

    def test_garbled_gain_run_fails(self):
        print("fit: a gain run with a nan sample fails")
        self.copy_case("gain_garbled.log", "gain/run.log")
        result, figures = self.fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("gain", figures)

    def test_short_gain_run_fails(self):
        print("fit: a gain run cut off after four samples fails")
        self.copy_case("gain_short.log", "gain/run.log")
        result, figures = self.fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("expected 9", result.stderr)

    def test_untimed_step_fails(self):
        print("fit: a step run without both time constants fails")
        self.copy_case("step_failed.log", "step/run.log")
        result, figures = self.fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("tau_rise_ns", result.stderr)

    def test_missing_noise_fails(self):
        print("fit: no noise figure fails")
        self.copy_case("noise_failed.log", "noise/noise_sum.log")
        result, figures = self.fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("input_uvrms", result.stderr)

    def test_missing_ripple_run_fails(self):
        print("fit: no ripple run fails")
        os.remove(os.path.join(self.folder, "ripple", "run.log"))
        result, figures = self.fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("rejection_db", figures)


class MeasureTest(unittest.TestCase):
    def test_max_error_in_either_order(self):
        print("compare: the largest difference is found first or last")
        reference = [{"vout": 0.1}, {"vout": 0.2}, {"vout": 0.3}]
        for changed in ([0.1005, 0.2001, 0.3], [0.1, 0.2001, 0.3005]):
            model = [{"vout": value} for value in changed]
            self.assertAlmostEqual(model_fit.max_error(reference, model), 5e-4, delta=1e-12)

    def test_max_error_sign(self):
        print("compare: a model below the transistors counts as much as one above")
        reference = [{"vout": 0.1}, {"vout": -0.2}]
        model = [{"vout": 0.1}, {"vout": -0.2015}]
        self.assertAlmostEqual(model_fit.max_error(reference, model), 1.5e-3, delta=1e-12)

    def test_unequal_runs_fail(self):
        print("compare: 31 model samples against 32 fails")
        with self.assertRaises(benchlog.BenchDataError):
            model_fit.max_error([{"vout": 0.0}] * 32, [{"vout": 0.0}] * 31)

    def test_sndr_of_known_noise(self):
        print("sndr: a 0.6 V sine with 60 uV of noise gives 77 dB, and twice the noise 6 dB less")
        generator = random.Random(3)
        noise = [generator.gauss(0, 60e-6) for _ in range(4096)]
        sine = [0.6 * math.sin(2 * math.pi * 1e3 * n * 1e-6 + 0.2) + 1e-3 for n in range(4096)]
        quiet = model_fit.sndr_db([s + e for s, e in zip(sine, noise)], 1e3, 1e-6)
        loud = model_fit.sndr_db([s + 2 * e for s, e in zip(sine, noise)], 1e3, 1e-6)
        self.assertAlmostEqual(quiet, 10 * math.log10(0.18 / 3.6e-9), delta=0.2)
        self.assertAlmostEqual(quiet - loud, 6.02, delta=0.01)

    def test_sndr_counts_distortion(self):
        print("sndr: a third harmonic 60 dB down gives 60 dB")
        values = [math.sin(2 * math.pi * 1e3 * n * 1e-6) + 1e-3 * math.sin(6 * math.pi * 1e3 * n * 1e-6)
                  for n in range(4096)]
        self.assertAlmostEqual(model_fit.sndr_db(values, 1e3, 1e-6), 60.0, delta=0.1)

    def test_exact_sine_fails(self):
        print("sndr: a noiseless sine gives no figure")
        values = [math.sin(2 * math.pi * 1e3 * n * 1e-6) for n in range(64)]
        with self.assertRaises(benchlog.BenchDataError):
            model_fit.sndr_db(values, 1e3, 1e-6)


class BenchTest(unittest.TestCase):
    def test_deck_holds_only_the_core(self):
        print("bench: an assembled deck keeps its title, then the header and cells, and defines only the core")
        deck = model_bench.assemble("benches/step.sp", "/corner/header.spice", "/corner/cells.spice")
        lines = deck.splitlines()
        self.assertEqual(lines[0], "* Howcap closed-loop settling time constant")
        self.assertEqual(lines[1:3], [".include /corner/header.spice", ".include /corner/cells.spice"])
        subcircuits = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
        self.assertEqual(subcircuits, ["core"])
        self.assertFalse(any(line.lower().startswith(".include") for line in lines[3:]))

    def test_missing_header_fails(self):
        print("bench: no SIGNOFF_HEADER fails before any simulation")
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            environment.update(SIGNOFF_DIR=folder, SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="1.8")
            result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_bench.py")],
                                    capture_output=True, text=True, check=False, cwd=ROOT, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", result.stderr)
        self.assertNotIn("max_error_mv", result.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
