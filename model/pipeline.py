import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import linearity
import spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "stage_model.sv", ROOT / "model" / "pipeline_tb.sv"]

PARAMETER_NAMES = (
    "VREF", "GAIN", "DAC_GAIN", "OFFSET", "THRESHOLD_HI", "THRESHOLD_LO",
    "DELAY_NS", "TAU_NS", "SAMPLE_NOISE", "AMP_NOISE",
)
BITS = 10
AMPLITUDE = 0.58   # differential peak of the sine, 0.3 dB under full scale
SINE_POINTS = 4096
RAMP_POINTS = 131072


class PipelineError(Exception):
    pass


# PARAMETERS

def check_parameters(parameters):
    if not isinstance(parameters, dict):
        raise PipelineError("the parameters must be a JSON object")
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETER_NAMES]
    if missing:
        raise PipelineError(f"missing parameters: {', '.join(missing)}")
    if unknown:
        raise PipelineError(f"unknown parameters: {', '.join(sorted(unknown))}")

    values = {}
    for name in PARAMETER_NAMES:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PipelineError(f"{name} is not a finite number: {value!r}")
        values[name] = float(value)
    for name in ("VREF", "TAU_NS"):
        if values[name] <= 0.0:
            raise PipelineError(f"{name} must be positive")
    for name in ("DELAY_NS", "SAMPLE_NOISE", "AMP_NOISE"):
        if values[name] < 0.0:
            raise PipelineError(f"{name} must not be negative")
    return values


def read_parameters(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise PipelineError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise PipelineError(f"{path} is not JSON: {error}") from None
    return check_parameters(parameters)


# RECORDS

def coherent_cycles(points):
    """Largest prime below half the record, which puts the tone just under fs/2."""
    if points < 64 or points & (points - 1):
        raise PipelineError(f"a record of {points} points is not a power of two of 64 or more")
    candidate = points // 2 - 1
    while any(candidate % divisor == 0 for divisor in range(2, math.isqrt(candidate) + 1)):
        candidate -= 1
    return candidate


def default_work_dir():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "pipeline")


def run_logged(command, log_path, cwd):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise PipelineError(f"cannot run {command[0]}: {error.strerror}") from None
    if result.returncode != 0:
        tail = Path(log_path).read_text().strip().splitlines()[-5:]
        if result.returncode < 0:
            status = f"died of signal {-result.returncode}"
        else:
            status = f"exited with {result.returncode}"
        try:
            shown = Path(log_path).relative_to(ROOT)
        except ValueError:
            shown = log_path
        detail = ": " + " | ".join(tail) if tail else ""
        raise PipelineError(f"{command[0]} {status}{detail} (log in {shown})")


def simulate(parameters, work_dir=None, points=SINE_POINTS, ramp=False, seed=1):
    """Compile and run the testbench and return its codes, one per conversion."""
    values = check_parameters(parameters)
    work_dir = Path(work_dir or default_work_dir()).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    record = "ramp" if ramp else "sine"
    code_file = work_dir / f"codes_{record}.txt"
    code_file.unlink(missing_ok=True)

    overrides = {name: repr(value) for name, value in values.items()}
    overrides.update(POINTS=str(points), CYCLES=str(coherent_cycles(points)), AMPLITUDE=repr(AMPLITUDE),
                     RAMP=str(int(ramp)), NOISE="1", SEED=str(seed), CODE_FILE=f'"{code_file.name}"')
    program = work_dir / f"pipeline_{record}.vvp"
    command = ["iverilog", "-g2012", "-s", "pipeline_tb", "-o", str(program)]
    command += [f"-Ppipeline_tb.{key}={value}" for key, value in overrides.items()]
    command += [str(source) for source in SOURCES]
    run_logged(command, work_dir / f"compile_{record}.log", work_dir)
    run_logged(["vvp", "-n", str(program)], work_dir / f"run_{record}.log", work_dir)

    try:
        codes = spectrum.read_codes(code_file)
    except spectrum.SpectrumError as error:
        raise PipelineError(str(error)) from None
    if len(codes) != points:
        raise PipelineError(f"the record is short: {len(codes)} of {points} codes")
    return codes


def measure(parameters, work_dir=None, points=SINE_POINTS, seed=1):
    """SNDR, SFDR and ENOB of the pipeline with a coherent sine just under fs/2."""
    codes = simulate(parameters, work_dir, points, ramp=False, seed=seed)
    try:
        return spectrum.analyze(codes, coherent_cycles(points), BITS)
    except spectrum.SpectrumError as error:
        raise PipelineError(str(error)) from None


def measure_linearity(parameters, work_dir=None, points=RAMP_POINTS, seed=1):
    """DNL, INL and missing codes of the pipeline from a slow ramp's code density."""
    codes = simulate(parameters, work_dir, points, ramp=True, seed=seed)
    try:
        return linearity.figures(codes, BITS)
    except spectrum.SpectrumError as error:
        raise PipelineError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the 10-bit pipeline on the stage model")
    parser.add_argument("parameters", help="JSON object of the stage model's parameters")
    parser.add_argument("--work", help="work folder (default $SIGNOFF_DIR or build/pipeline)")
    parser.add_argument("--points", type=int, default=SINE_POINTS)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(argv)

    try:
        figures = measure(read_parameters(options.parameters), options.work, options.points, options.seed)
    except PipelineError as error:
        print(f"pipeline: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
