"""The pipeline bench: the model fitted at the corner, with its noise, in the 10-bit pipeline."""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import pipeline  # noqa: E402
import spice  # noqa: E402

# the inputs of the model bench's ramp
RAMP_START_V = -0.59
RAMP_STEP_V = 1.18 / 23
RAMP_CYCLES = 24


def model_ramp_error_v(parameters, workdir):
    """Worst residue error of the model alone, noise off, over the ramp."""
    ramp = [RAMP_START_V + RAMP_STEP_V * cycle for cycle in range(RAMP_CYCLES)]
    cycles = bench.run_model(parameters, ramp, workdir)
    return max(abs(bench.residue_error_v(*cycle)) for cycle in cycles)


def main():
    _, _, workdir = spice.environment()
    parameters, _ = fit.characterize(workdir, with_noise=True)
    with open(os.path.join(workdir, "parameters.json"), "w") as handle:
        json.dump(pipeline.check_parameters(parameters), handle, indent=1)
    figures = pipeline.measure(parameters, workdir)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"model_error_mv = {model_ramp_error_v(parameters, workdir) * 1e3:.6g}")
    print(f"sample_noise_uv = {parameters['SAMPLE_NOISE'] * 1e6:.4g}")
    print(f"amp_noise_uv = {parameters['AMP_NOISE'] * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, spice.SpiceError, measure.MeasureError, pipeline.PipelineError,
            bench.BenchError, OSError) as error:
        print(f"pipeline bench: {error}", file=sys.stderr)
        sys.exit(1)
