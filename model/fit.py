"""Parameters of the stage model from block simulations at one corner."""

import json
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import measure  # noqa: E402  (benches/measure.py, put on the path by spice)
from pipeline import check_parameters  # noqa: E402

VREF_V = measure.VREF_V

# Inputs of model/transfer.sp, cycles 1 to 7
TRANSFER_CYCLES = (1, 7)
AMPLIFY_S = 99e-9  # phi2 rises
SETTLE_END_S = 197.8e-9  # before the next stage samples, whose switch glitch is no part of settling

# Settling is fitted where the distance to the final value lies between these shares of the step:
# below the upper one the slewing is over, above the lower one the simulator's tolerance is far away.
SETTLE_UPPER = 0.2
SETTLE_LOWER = 0.002
SETTLE_LEAST_STEP_V = 0.15


class FitError(Exception):
    pass


# TRANSFER

def fit_transfer(points):
    """GAIN, DAC_GAIN and OFFSET by least squares from (vin, code, residue) points.

    The residue is GAIN * vin - DAC_GAIN * code * VREF + OFFSET.  Every code must appear, or the DAC
    gain and the offset cannot be told apart."""
    if len(points) < 4:
        raise FitError(f"{len(points)} transfer points, at least 4 are needed")
    codes = set(code for _, code, _ in points)
    if codes != {-1, 0, 1}:
        raise FitError(f"transfer points cover codes {sorted(codes)}, all of -1, 0 and +1 are needed")
    matrix = numpy.array([[vin, -code * VREF_V, 1.0] for vin, code, _ in points])
    residues = numpy.array([residue for _, _, residue in points])
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, residues, rcond=None)
    if rank < 3:
        raise FitError("transfer points do not fix gain, DAC gain and offset")
    gain, dac_gain, offset = (float(value) for value in solution)
    worst = float(numpy.max(numpy.abs(matrix @ solution - residues)))
    return {"GAIN": gain, "DAC_GAIN": dac_gain, "OFFSET": offset}, worst


def transfer_points(table, vdd):
    cycles = measure.sample_cycles(table, vdd, *TRANSFER_CYCLES)
    return [(vin, measure.code_of(dhi, dlo), residue) for vin, dhi, dlo, residue, _ in cycles]


# SETTLING

def fit_settling(time, output, starts, reads):
    """DELAY_NS and TAU_NS of the amplify phase from the differential output.

    Each phase runs from its start to its read moment and is taken to settle as a dead time followed
    by one pole toward the value at the read moment.  Phases whose step is under SETTLE_LEAST_STEP_V
    are passed over."""
    if len(time) != len(output):
        raise FitError("time and output differ in length")
    slopes, delays = [], []
    for start, read in zip(starts, reads):
        final = measure.value_at(time, output, read)
        initial = measure.value_at(time, output, start)
        step = final - initial
        if abs(step) < SETTLE_LEAST_STEP_V:
            continue
        moments, logs = [], []
        for moment, value in zip(time, output):
            if start < moment < read:
                share = (final - value) / step
                if SETTLE_LOWER < share < SETTLE_UPPER:
                    moments.append(moment - start)
                    logs.append(math.log(share))
        if len(moments) < 5:
            raise FitError(f"phase at {start * 1e9:.1f} ns: {len(moments)} points in the settling window")
        slope, intercept = numpy.polyfit(moments, logs, 1)
        if slope >= 0:
            raise FitError(f"phase at {start * 1e9:.1f} ns does not settle")
        slopes.append(slope)
        delays.append(intercept / -slope)
    if not slopes:
        raise FitError("no amplify phase with a step large enough to fit settling")
    tau_ns = -1e9 / float(numpy.mean(slopes))
    # a phase whose first points already lie inside the window gives a dead time below zero
    delay_ns = max(0.0, 1e9 * float(numpy.mean(delays)))
    return {"DELAY_NS": delay_ns, "TAU_NS": tau_ns}


def settling_of(table, first, count):
    time = table["time"]
    output = [p - n for p, n in zip(table["v(voutp)"], table["v(voutn)"])]
    starts = [(cycle * measure.PERIOD_S) + AMPLIFY_S for cycle in range(first, first + count)]
    reads = [(cycle * measure.PERIOD_S) + SETTLE_END_S for cycle in range(first, first + count)]
    return fit_settling(time, output, starts, reads)


# THRESHOLDS AND NOISE

def thresholds(found):
    try:
        high, low = found["threshold_hi_mv"], found["threshold_lo_mv"]
    except KeyError as error:
        raise FitError(f"comparator run printed no {error.args[0]}") from error
    if not (0 < high < 300 and -300 < low < 0):
        raise FitError(f"comparator thresholds {high} and {low} mV are not near +-150 mV")
    return {"THRESHOLD_HI": high * 1e-3, "THRESHOLD_LO": low * 1e-3}


def noise(found):
    try:
        sample, output = found["sample_uv"], found["amp_output_uv"]
    except KeyError as error:
        raise FitError(f"noise run printed no {error.args[0]}") from error
    if not (0 < sample < 1e4 and 0 < output < 1e4):
        raise FitError(f"noise of {sample} and {output} uV is out of range")
    return {"SAMPLE_NOISE": sample * 1e-6, "AMP_NOISE": output * 1e-6}


# BLOCK SIMULATIONS

def characterize(workdir, with_noise=False):
    """Runs the block simulations at the signoff corner and returns the model parameters."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise FitError("SIGNOFF_VDD unset")
    parameters = {"VREF": VREF_V, "SAMPLE_NOISE": 0.0, "AMP_NOISE": 0.0}

    deck = spice.build("model/transfer.sp", workdir, "mdac_stage transfer for the model fit")
    spice.run(deck, workdir)
    table = measure.read_table(os.path.join(workdir, "transfer.dat"))
    transfer, worst = fit_transfer(transfer_points(table, vdd))
    parameters.update(transfer)
    parameters.update(settling_of(table, *TRANSFER_CYCLES))

    deck = spice.build("benches/comparator.sp", workdir, "cdcomp thresholds for the model fit")
    parameters.update(thresholds(spice.figures(spice.run(deck, workdir))))

    if with_noise:
        deck = spice.build("benches/noise.sp", workdir, "stage noise for the model")
        parameters.update(noise(spice.figures(spice.run(deck, workdir))))
    return parameters, worst


def main():
    _, _, workdir = spice.environment()
    parameters, _ = characterize(workdir, with_noise="--noise" in sys.argv)
    with open(os.path.join(workdir, "parameters.json"), "w") as handle:
        json.dump(check_parameters(parameters), handle, indent=1)


if __name__ == "__main__":
    main()
