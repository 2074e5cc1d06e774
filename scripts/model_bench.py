#!/usr/bin/env python3
"""Fit the real-number model at one corner and compare it with the transistors."""
import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlog  # noqa: E402
import model_fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE_NETLIST = "build/cells/core.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\nset num_threads=1\n"
NGSPICE_ERRORS = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|no such vector",
                            re.IGNORECASE | re.MULTILINE)
MODEL_SOURCES = ["model/howcap_model.sv", "rtl/clkgen.sv", "model/howcap_model_tb.sv"]
RAMP_SAMPLES = 32
CODES = {4: "00", 2: "01", 8: "10"}
FULL_SCALE = 1.2
SINE_SAMPLES = 4096
SINE_HZ = 1e3
SINE_AMPLITUDE = 0.15
SAMPLE_PERIOD = 1e-6
INPUT_COMMON = 0.9
MODEL_SEED = 1


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise benchlog.BenchDataError(f"{name} is not set")
    return value


def core_subcircuit():
    """The core's own subcircuit, without the leaves that signoff supplies."""
    text = model_fit.read_text(os.path.join(ROOT, CORE_NETLIST))
    match = re.search(r"^\.subckt core\b.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise benchlog.BenchDataError(f"{CORE_NETLIST} holds no core subcircuit")
    return match.group(0)


def expand(path):
    """Deck text with its includes inlined, the core netlist cut down to the core itself."""
    lines = []
    for line in model_fit.read_text(os.path.join(ROOT, path)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = os.path.normpath(words[1])
            if target == os.path.normpath(CORE_NETLIST):
                lines.append(core_subcircuit())
            else:
                lines.append(expand(target))
        else:
            lines.append(line)
    return "\n".join(lines)


def assemble(path, header, netlist, gain=4):
    """Put the corner's header and signoff's cells between the title and the deck, and set the gain."""
    title, _, body = expand(path).partition("\n")
    lines = body.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise benchlog.BenchDataError(f"{path} does not end with .end")

    # Set the gain at the end of the netlist, where the last definition wins
    lines.insert(len(lines) - 1, f".param gain={gain}")
    body = "\n".join(lines)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def simulate(name, path, folder, header, netlist, gain=4):
    """Run one deck at one gain in its own folder and return its log."""
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    with open(os.path.join(run_folder, "run.sp"), "w", encoding="utf-8") as handle:
        handle.write(assemble(path, header, netlist, gain))
    with open(os.path.join(run_folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(SPICEINIT)
    print(f"simulating {name} from {path} at gain {gain}", flush=True)
    start = time.monotonic()
    with open(os.path.join(run_folder, "run.log"), "w", encoding="utf-8") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    text = model_fit.read_text(os.path.join(run_folder, "run.log"))
    print(f"{name} took {time.monotonic() - start:.0f} s", flush=True)
    if result.returncode != 0:
        raise benchlog.BenchDataError(f"ngspice exited {result.returncode} on {name}")
    problem = NGSPICE_ERRORS.search(text)
    if problem:
        raise benchlog.BenchDataError(f"{name}: ngspice reported '{problem.group(0).strip()}'")
    return text


def sum_noise(folder):
    """Run the noise bench's own script on its spectra and keep what it prints."""
    run_folder = os.path.join(folder, "noise")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise_sum.py")],
                            capture_output=True, text=True, check=False,
                            env=dict(os.environ, SIGNOFF_DIR=run_folder))
    with open(os.path.join(run_folder, "noise_sum.log"), "w", encoding="utf-8") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise benchlog.BenchDataError(f"noise_sum.py failed: {result.stderr.strip()}")


def compile_model(folder):
    binary = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise benchlog.BenchDataError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def model_arguments(fitted, supply, noise_rms):
    """The model's plusargs for every mode, from the fitted parameters."""
    parameters = {}
    for mode in model_fit.MODES:
        parameters[f"gain_{mode}"] = fitted["modes"][mode]["gain"]
        parameters[f"offset_{mode}"] = fitted["modes"][mode]["offset"]
        parameters[f"tau_ns_{mode}"] = fitted["modes"][mode]["tau_ns"]
    parameters.update(supply_gain=fitted["supply_gain"], supply=supply, noise_rms=noise_rms)
    return parameters


def run_model(binary, name, inputs, parameters, gain, seed, folder):
    """Run the model at one gain on one differential input a sample and return its sample records."""
    stimulus = os.path.join(folder, f"{name}.txt")
    with open(stimulus, "w", encoding="utf-8") as handle:
        handle.writelines(f"{value:.12e}\n" for value in inputs)
    arguments = [f"+stimulus={stimulus}", f"+count={len(inputs)}", f"+common={INPUT_COMMON}"]
    arguments += [f"+{key}={value:.12e}" for key, value in parameters.items()]
    arguments += [f"+code={CODES[gain]}", f"+seed={seed}"]
    print(f"running the model on {name} at gain {gain}, {len(inputs)} samples", flush=True)
    result = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True, check=False)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise benchlog.BenchDataError(f"the model failed on {name}, see {log}")
    return benchlog.read_records(log, "sample:", ["vin", "vout"], count=len(inputs))


def compare_ramp(mode, binary, parameters, seed, folder, header, netlist):
    """Largest difference of the model from the transistors on the ramp of one gain."""
    log = simulate(f"ramp_{mode}", "benches/model_ramp.sp", folder, header, netlist, mode)
    transistors = benchlog.parse_records(log.splitlines(), "sample:")
    if len(transistors) != RAMP_SAMPLES or any("vin" not in r or "vout" not in r for r in transistors):
        raise benchlog.BenchDataError(f"ramp at gain {mode} gave {len(transistors)} samples, "
                                      f"expected {RAMP_SAMPLES}")
    inputs = [r["vin"] for r in transistors]
    span = max(inputs) - min(inputs)
    if abs(span - FULL_SCALE / mode) > 0.02 * FULL_SCALE / mode:
        raise benchlog.BenchDataError(f"ramp at gain {mode} spans {span:.4f} V of input, "
                                      f"not the {FULL_SCALE / mode:.4f} V of the mode")
    model = run_model(binary, f"ramp_{mode}_model", inputs, parameters, mode, seed, folder)
    return model_fit.max_error(transistors, model)


def main():
    started = time.monotonic()
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        supply = float(environment("SIGNOFF_VDD"))
        seed = int(os.environ.get("SIGNOFF_SEED") or MODEL_SEED)

        # Simulate the blocks at this corner
        for mode in model_fit.MODES:
            simulate(f"gain_{mode}", "benches/model_gain.sp", folder, header, netlist, mode)
        simulate("ripple", "benches/psrr.sp", folder, header, netlist)
        simulate("noise", "benches/noise.sp", folder, header, netlist)
        sum_noise(folder)

        # Fit the model
        fitted = model_fit.fit(folder)
        model_fit.report(fitted)

        # Compare on the ramps of gains 4 and 8 without noise
        # ngspice's devices make no noise in a transient, so the model's noise is off here.
        binary = compile_model(folder)
        parameters = model_arguments(fitted, supply, 0.0)
        errors = {}
        for mode in (4, 8):
            errors[mode] = compare_ramp(mode, binary, parameters, seed, folder, header, netlist)

        # Run the model alone on a sine with noise
        sine = [SINE_AMPLITUDE * math.sin(2 * math.pi * SINE_HZ * n * SAMPLE_PERIOD)
                for n in range(SINE_SAMPLES)]
        parameters = model_arguments(fitted, supply, fitted["noise_rms"])
        records = run_model(binary, "sine_model", sine, parameters, 4, seed, folder)
        sndr = model_fit.sndr_db([r["vout"] for r in records], SINE_HZ, SAMPLE_PERIOD)
    except (benchlog.BenchDataError, ValueError, OSError) as error_message:
        benchlog.fail(str(error_message))

    print(f"max_error_mv = {errors[4] * 1e3:.4f}")
    print(f"max_error_gain8_mv = {errors[8] * 1e3:.4f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"model bench took {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
