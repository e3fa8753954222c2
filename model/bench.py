"""The model bench: fit at the corner, then the transistor stage and the model over one slow ramp."""

import json
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import spice  # noqa: E402
import measure  # noqa: E402
from pipeline import PipelineError, check_parameters  # noqa: E402

RAMP_CYCLES = (1, 24)  # model/ramp.sp
SOURCES = ("model/stage_tb.sv", "model/stage_model.sv")


class BenchError(Exception):
    pass


def run_model(parameters, inputs, workdir, noise=0, seed=1):
    """(vin, dhi, dlo, residue) a cycle from the stage model in Icarus, one cycle an input."""
    binary = os.path.join(workdir, "stage_tb.vvp")
    overrides = [f"-Pstage_tb.{name}={value!r}" for name, value in check_parameters(parameters).items()]
    overrides += [f"-Pstage_tb.NOISE={noise}", f"-Pstage_tb.SEED={seed}"]
    sources = [os.path.join(spice.ROOT, source) for source in SOURCES]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", binary, *overrides, *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed: " + compile_run.stderr.strip())
    input_file = os.path.join(workdir, "model_inputs.txt")
    output_file = os.path.join(workdir, "model_outputs.txt")
    with open(input_file, "w") as handle:
        handle.write("".join(f"{vin:.12e}\n" for vin in inputs))
    simulation = subprocess.run(["vvp", "-n", binary, f"+inputs={input_file}", f"+outputs={output_file}"],
                                capture_output=True, text=True)
    if simulation.returncode != 0:
        raise BenchError("vvp failed: " + (simulation.stdout + simulation.stderr).strip())
    return read_model_outputs(output_file, len(inputs))


def read_model_outputs(path, count):
    cycles = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 4:
                raise BenchError(f"{path}:{number}: {len(fields)} fields, expected 4")
            try:
                vin, residue = float(fields[0]), float(fields[3])
                dhi, dlo = int(fields[1]), int(fields[2])
            except ValueError as error:
                raise BenchError(f"{path}:{number}: {error}") from error
            cycles.append((vin, dhi, dlo, residue))
    if len(cycles) != count:
        raise BenchError(f"{path}: {len(cycles)} cycles, expected {count}")
    return cycles


def residue_error_v(vin, dhi, dlo, residue):
    """Signed residue error against 2*vin - D*Vref, the code being the stage's own."""
    return residue - (2 * vin - measure.code_of(dhi, dlo) * measure.VREF_V)


def agreement(transistor, model):
    """Worst difference of the two residue errors over the same inputs, and each one's worst error.

    Cycles pair in order; their inputs must agree, because the model is driven by the inputs that
    the transistor stage sampled."""
    if not transistor or len(transistor) != len(model):
        raise BenchError(f"{len(transistor)} transistor cycles against {len(model)} of the model")
    worst = worst_transistor = worst_model = 0.0
    for ours, theirs in zip(transistor, model):
        if abs(ours[0] - theirs[0]) > 1e-9:
            raise BenchError(f"inputs differ: {ours[0]} and {theirs[0]}")
        error_transistor = residue_error_v(*ours[:4])
        error_model = residue_error_v(*theirs)
        worst = max(worst, abs(error_transistor - error_model))
        worst_transistor = max(worst_transistor, abs(error_transistor))
        worst_model = max(worst_model, abs(error_model))
    return worst, worst_transistor, worst_model


def main():
    _, _, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters, fit_worst = fit.characterize(workdir)
    with open(os.path.join(workdir, "parameters.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)

    deck = spice.build("model/ramp.sp", workdir, "mdac_stage over a slow ramp")
    spice.run(deck, workdir)
    table = measure.read_table(os.path.join(workdir, "ramp.dat"))
    transistor = measure.sample_cycles(table, vdd, *RAMP_CYCLES)
    model = run_model(parameters, [cycle[0] for cycle in transistor], workdir)
    worst, worst_transistor, worst_model = agreement(transistor, model)

    print(f"agreement_mv = {worst * 1e3:.6g}")
    print(f"transistor_error_mv = {worst_transistor * 1e3:.6g}")
    print(f"model_error_mv = {worst_model * 1e3:.6g}")
    print(f"fit_residual_mv = {fit_worst * 1e3:.6g}")
    print(f"gain = {parameters['GAIN']:.8g}")
    print(f"dac_gain = {parameters['DAC_GAIN']:.8g}")
    print(f"offset_mv = {parameters['OFFSET'] * 1e3:.6g}")
    print(f"threshold_hi_mv = {parameters['THRESHOLD_HI'] * 1e3:.6g}")
    print(f"threshold_lo_mv = {parameters['THRESHOLD_LO'] * 1e3:.6g}")
    print(f"tau_ns = {parameters['TAU_NS']:.6g}")
    print(f"delay_ns = {parameters['DELAY_NS']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, spice.SpiceError, measure.MeasureError, BenchError, PipelineError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
