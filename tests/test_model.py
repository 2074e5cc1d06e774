"""Tests of the real-number model and of the model bench's fitting step."""
import math
import os
import random
import re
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


MODE_PARAMETERS = {2: (1.9, -2e-3, 60.0), 4: (4.0, 0.0, 30.0), 8: (8.2, 1e-3, 100.0)}
CODES = {"00": 4, "01": 2, "10": 8, "11": 4}


def mode_plusargs(parameters=None):
    """Plusargs of the three modes, each with its own gain, offset and tau."""
    arguments = {}
    for mode, (gain, offset, tau_ns) in (parameters or MODE_PARAMETERS).items():
        arguments.update({f"gain_{mode}": gain, f"offset_{mode}": offset, f"tau_ns_{mode}": tau_ns})
    return arguments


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
                     "supply_gain": 0.0, "noise_rms": 0.0, "seed": 1, "code": "00"}
        arguments.update(mode_plusargs())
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
        result, outputs = ModelRun.run(inputs, gain_4=4.0, offset_4=1e-3, tau_ns_4=100.0)
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = expected_samples(inputs, 4.0, 1e-3, 100.0)
        self.assertEqual(len(outputs), len(expected))
        for ours, theirs in zip(outputs, expected):
            self.assertAlmostEqual(ours, theirs, delta=1e-9)

    def test_each_mode_has_its_own_parameters(self):
        print("model: gains 2, 4 and 8 each follow their own gain, offset and tau")
        inputs = [0.05, -0.02, 0.03]
        for code, mode in (("01", 2), ("00", 4), ("10", 8)):
            result, outputs = ModelRun.run(inputs, code=code)
            self.assertEqual(result.returncode, 0, result.stderr)
            expected = expected_samples(inputs, *MODE_PARAMETERS[mode])
            self.assertEqual(len(outputs), len(expected))
            for ours, theirs in zip(outputs, expected):
                self.assertAlmostEqual(ours, theirs, delta=1e-9, msg=f"gain {mode}")

    def test_codes_select_the_modes(self):
        print("model: codes 00, 01, 10 and 11 give gains 4, 2, 8 and 4")
        settled = {mode: (gain, offset, 1.0) for mode, (gain, offset, _) in MODE_PARAMETERS.items()}
        for code, mode in CODES.items():
            _, outputs = ModelRun.run([0.05], code=code, **mode_plusargs(settled))
            gain, offset, _ = settled[mode]
            self.assertAlmostEqual(outputs[0], gain * (0.05 + offset), delta=1e-9, msg=f"code {code}")

    def test_gain_bits_not_swapped(self):
        print("model: code 10 gives four times the output of code 01")
        unit = {mode: (float(mode), 0.0, 1.0) for mode in (2, 4, 8)}
        _, eight = ModelRun.run([0.05], code="10", **mode_plusargs(unit))
        _, two = ModelRun.run([0.05], code="01", **mode_plusargs(unit))
        self.assertAlmostEqual(eight[0], 0.4, delta=1e-9)
        self.assertAlmostEqual(two[0], 0.1, delta=1e-9)

    def test_offset_sign(self):
        print("model: -2 mV of offset moves a zero input to -8 mV")
        _, outputs = ModelRun.run([0.0, 0.0], offset_4=-2e-3)
        self.assertAlmostEqual(outputs[1], -8e-3, delta=1e-9)

    def test_slow_tau_leaves_the_held_output(self):
        print("model: tau 406.25 ns leaves exp(-1) of the held output after a step")
        _, outputs = ModelRun.run([0.1, -0.1], tau_ns_4=AMPLIFY_NS)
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

    def assert_model_fails(self, words, **plusargs):
        result, outputs = ModelRun.run([0.1], **plusargs)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(outputs, [])
        self.assertIn(words, result.stdout + result.stderr)

    def test_missing_parameter_fails(self):
        print("model: a missing +tau_ns_8 or +offset_2 fails")
        self.assert_model_fails("+tau_ns_8= is missing", tau_ns_8=None)
        self.assert_model_fails("+offset_2= is missing", offset_2=None)

    def test_garbled_parameter_fails(self):
        print("model: +gain_8=abc, +offset_4=1.5mV and +tau_ns_2=0 fail")
        self.assert_model_fails("+gain_8=abc is not a number", gain_8="abc")
        self.assert_model_fails("+offset_4=1.5mV is not a number", offset_4="1.5mV")
        self.assert_model_fails("must be positive", tau_ns_2=0)

    def test_missing_or_garbled_code_fails(self):
        print("model: no +code, +code=2 and +code=1x fail")
        self.assert_model_fails("+code= is needed", code=None)
        self.assert_model_fails("not two binary digits", code="2")
        self.assert_model_fails("not two binary digits", code="1x")


FIT_CASES = {4: (4.02, 0.5e-3, 24.0, 22.0), 2: (1.99, -1e-3, 18.0, 17.0), 8: (7.9, 0.2e-3, 40.0, 38.0)}


def gain_log(mode, gain, offset, tau_rise, tau_fall, bits=None, samples=12):
    """A gain and step run of one mode, the first sample of each hold 1 mV off."""
    mode2, mode8 = bits if bits else (1.8 * (mode == 2), 1.8 * (mode == 8))
    lines = ["Circuit: * howcap model fit, gain sequence and step\n", f"modes: mode2={mode2} mode8={mode8}\n"]
    levels = [0.5] * 3 + [0.0] * 3 + [-0.5] * 3 + [-0.6, 0.6, -0.6]
    for index, level in enumerate(levels[:samples]):
        vin = level / mode
        vout = gain * (vin + offset) + (1e-3 if index % 3 == 0 and index < 9 else 0.0)
        lines.append(f"sample: index={index + 1} vin={vin:.9g} vout={vout:.9g}\n")
    lines.append(f"tau_rise_ns = {tau_rise}\ntau_fall_ns = {tau_fall}\n")
    return "".join(lines)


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
        shutil.copytree(os.path.join(CASES, "noise"), os.path.join(self.folder, "noise"))
        for mode, values in FIT_CASES.items():
            self.write(f"gain_{mode}/run.log", gain_log(mode, *values))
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

    def assertFitFails(self, message=None):
        """Run the fit, expect it to fail with MESSAGE on stderr, and return its figures."""
        result, figures = self.fit()
        self.assertNotEqual(result.returncode, 0)
        if message is not None:
            self.assertIn(message, result.stderr)
        return figures

    def test_known_parameters(self):
        print("fit: each mode's gain, offset and tau, 60 dB and 62.65 uV")
        result, figures = self.fit()
        self.assertEqual(result.returncode, 0, result.stderr)
        for mode, (gain, offset, tau_rise, tau_fall) in FIT_CASES.items():
            self.assertAlmostEqual(figures[f"gain_{mode}"], gain, delta=1e-6)
            self.assertAlmostEqual(figures[f"offset_{mode}_mv"], offset * 1e3, delta=1e-4)
            self.assertAlmostEqual(figures[f"tau_{mode}_ns"], (tau_rise + tau_fall) / 2, delta=1e-3)
        self.assertAlmostEqual(figures["rejection_db"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["noise_uvrms"], 62.65, delta=0.01)

    def test_runs_of_two_modes_swapped_fail(self):
        print("fit: the gain-2 run in the gain-8 folder and back fails on the mode bits")
        two = os.path.join(self.folder, "gain_2", "run.log")
        eight = os.path.join(self.folder, "gain_8", "run.log")
        os.rename(two, two + ".moved")
        os.rename(eight, two)
        os.rename(two + ".moved", eight)
        self.assertFitFails("do not select gain")

    def test_mode_bits_unset_fail(self):
        print("fit: a gain-8 run whose mode bits stayed low fails, and so does one at half supply")
        self.write("gain_8/run.log", gain_log(8, *FIT_CASES[8], bits=(0, 0)))
        result, _ = self.fit()
        self.assertIn("do not select gain 8", result.stderr)
        self.write("gain_8/run.log", gain_log(8, *FIT_CASES[8], bits=(0, 0.5)))
        result, _ = self.fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("neither high nor low", result.stderr)

    def test_gain_far_from_its_mode_fails(self):
        print("fit: a gain-8 run that gains 4 fails even with the right mode bits")
        self.write("gain_8/run.log", gain_log(8, 4.0, 0.0, 40.0, 38.0))
        result, _ = self.fit()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not near 8", result.stderr)

    def test_supply_ratio_keeps_its_sign(self):
        print("fit: output ripple in antiphase gives a negative ratio, in phase a positive one")
        for ratio in (-1e-3, 2e-3):
            self.write("ripple/run.log", ripple_log(ratio))
            parameters = model_fit.fit(self.folder)
            self.assertAlmostEqual(parameters["supply_gain"], ratio, delta=1e-3 * abs(ratio))

    def test_ripple_under_the_floor_fails(self):
        print("fit: output ripple only 6 dB above the spare bins fails")
        self.write("ripple/run.log", ripple_log(-1e-3, harmonic=10e-6))
        self.assertFitFails("spare bins")

    def test_garbled_gain_run_fails(self):
        print("fit: a gain-2 run with a nan sample fails")
        text = re.sub(r"(index=6 vin=\S+ vout=)\S+", r"\1-nan", gain_log(2, *FIT_CASES[2]))
        self.assertIn("index=6 vin=0 vout=-nan", text)
        self.write("gain_2/run.log", text)
        figures = self.assertFitFails()
        self.assertNotIn("gain_2", figures)

    def test_short_gain_run_fails(self):
        print("fit: a gain-8 run cut off after nine samples fails")
        self.write("gain_8/run.log", gain_log(8, *FIT_CASES[8], samples=9))
        self.assertFitFails("expected 12")

    def test_untimed_step_fails(self):
        print("fit: a gain-4 run without its falling time constant fails")
        self.write("gain_4/run.log", gain_log(4, *FIT_CASES[4]).replace("tau_fall_ns = 22.0\n", ""))
        self.assertFitFails("tau_fall_ns")

    def test_missing_mode_run_fails(self):
        print("fit: no gain-2 run fails")
        os.remove(os.path.join(self.folder, "gain_2", "run.log"))
        self.assertFitFails("gain_2")

    def test_missing_noise_fails(self):
        print("fit: no noise figure fails")
        self.copy_case("noise_failed.log", "noise/noise_sum.log")
        self.assertFitFails("input_uvrms")

    def test_missing_ripple_run_fails(self):
        print("fit: no ripple run fails")
        os.remove(os.path.join(self.folder, "ripple", "run.log"))
        figures = self.assertFitFails()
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

    def test_gain_is_set_last(self):
        print("bench: the assembled ramp deck sets the asked gain after its own gain=4 and before .end")
        deck = model_bench.assemble("benches/model_ramp.sp", "/corner/header.spice", "/corner/cells.spice", 8)
        lines = [line.strip().lower() for line in deck.splitlines()]
        settings = [index for index, line in enumerate(lines) if line.startswith(".param gain=")]
        self.assertEqual([lines[index] for index in settings], [".param gain=4", ".param gain=8"])
        self.assertEqual(lines[-1], ".end")
        self.assertEqual(settings[-1], len(lines) - 2)

    def test_deck_without_end_fails(self):
        print("bench: a deck cut off before .end fails")
        with tempfile.TemporaryDirectory(dir=ROOT) as folder:
            path = os.path.join(folder, "cut.sp")
            with open(path, "w", encoding="utf-8") as handle:
                handle.write("* cut deck\nR1 a 0 1k\n.control\nop\n.endc\n")
            with self.assertRaises(benchlog.BenchDataError):
                model_bench.assemble(os.path.relpath(path, ROOT), "h.spice", "c.spice")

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
