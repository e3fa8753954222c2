import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402
import fit  # noqa: E402
import pipeline_bench  # noqa: E402
import spice  # noqa: E402

IDEAL = {"VREF": 0.6, "GAIN": 2.0, "DAC_GAIN": 1.0, "OFFSET": 0.0, "THRESHOLD_HI": 0.15,
         "THRESHOLD_LO": -0.15, "DELAY_NS": 0.0, "TAU_NS": 5.0, "SAMPLE_NOISE": 0.0, "AMP_NOISE": 0.0}


def transfer(gain, dac_gain, offset, inputs=(-0.55, -0.2, -0.12, 0.0, 0.12, 0.2, 0.55)):
    points = []
    for vin in inputs:
        code = 1 if vin > 0.15 else (-1 if vin < -0.15 else 0)
        points.append((vin, code, gain * vin - dac_gain * code * 0.6 + offset))
    return points


# TRANSFER

def test_transfer_fit_recovers_known_parameters():
    found, worst = fit.fit_transfer(transfer(2.004, 0.997, -0.4e-3))
    assert found["GAIN"] == pytest.approx(2.004, abs=1e-9)
    assert found["DAC_GAIN"] == pytest.approx(0.997, abs=1e-9)
    assert found["OFFSET"] == pytest.approx(-0.4e-3, abs=1e-9)
    assert worst < 1e-9


def test_transfer_fit_keeps_the_sign_of_the_dac_term():
    found, _ = fit.fit_transfer(transfer(2.0, -1.0, 0.0))
    assert found["DAC_GAIN"] == pytest.approx(-1.0, abs=1e-9)


def test_transfer_fit_needs_every_code():
    with pytest.raises(fit.FitError):
        fit.fit_transfer(transfer(2.0, 1.0, 0.0, inputs=(-0.1, 0.0, 0.1, 0.3)))


def test_transfer_fit_needs_points():
    with pytest.raises(fit.FitError):
        fit.fit_transfer([])


# SETTLING

def settling_wave(delay_ns, tau_ns, final, starts):
    time, output = [], []
    for start in starts:
        for step in range(0, 990):
            moment = start + step * 0.1e-9
            elapsed = moment - start - delay_ns * 1e-9
            value = 0.0 if elapsed <= 0 else final * (1 - math.exp(-elapsed / (tau_ns * 1e-9)))
            time.append(moment)
            output.append(value)
    return time, output


def test_settling_fit_recovers_delay_and_time_constant():
    starts = [99e-9, 299e-9]
    time, output = settling_wave(3.0, 5.0, 0.4, starts)
    found = fit.fit_settling(time, output, starts, [start + 98.8e-9 for start in starts])
    assert found["TAU_NS"] == pytest.approx(5.0, rel=0.01)
    assert found["DELAY_NS"] == pytest.approx(3.0, abs=0.1)


def test_settling_fit_follows_a_negative_step():
    starts = [99e-9]
    time, output = settling_wave(1.0, 10.0, -0.3, starts)
    found = fit.fit_settling(time, output, starts, [start + 98.8e-9 for start in starts])
    assert found["TAU_NS"] == pytest.approx(10.0, rel=0.01)
    assert found["DELAY_NS"] == pytest.approx(1.0, abs=0.2)


def test_settling_fit_fails_without_a_large_step():
    starts = [99e-9]
    time, output = settling_wave(1.0, 5.0, 0.01, starts)
    with pytest.raises(fit.FitError):
        fit.fit_settling(time, output, starts, [start + 98.8e-9 for start in starts])


def test_settling_is_fitted_before_the_next_stage_samples():
    # the next stage's sampling switch kicks the output by 50 mV from 198.0 ns of the cycle
    time, output = [], []
    for start in (299e-9, 499e-9):
        wave_time, wave_output = settling_wave(2.0, 5.0, 0.4, [start])
        time += wave_time + [start + 99e-9 + step * 0.1e-9 for step in range(5)]
        output += wave_output + [0.45] * 5
    table = {"time": time, "v(voutp)": [0.9 + value / 2 for value in output],
             "v(voutn)": [0.9 - value / 2 for value in output]}
    found = fit.settling_of(table, 1, 2)
    assert found["TAU_NS"] == pytest.approx(5.0, rel=0.01)
    assert found["DELAY_NS"] == pytest.approx(2.0, abs=0.1)


# THRESHOLDS AND NOISE

def test_thresholds_in_volts():
    found = fit.thresholds({"threshold_hi_mv": 152.5, "threshold_lo_mv": -148.5})
    assert found == {"THRESHOLD_HI": pytest.approx(0.1525), "THRESHOLD_LO": pytest.approx(-0.1485)}


def test_thresholds_missing_or_swapped_fail():
    with pytest.raises(fit.FitError):
        fit.thresholds({"threshold_hi_mv": 150.0})
    with pytest.raises(fit.FitError):
        fit.thresholds({"threshold_hi_mv": -150.0, "threshold_lo_mv": 150.0})


def test_noise_in_volts():
    found = fit.noise({"sample_uv": 78.0, "amp_output_uv": 190.0})
    assert found == {"SAMPLE_NOISE": pytest.approx(78e-6), "AMP_NOISE": pytest.approx(190e-6)}
    with pytest.raises(fit.FitError):
        fit.noise({"sample_uv": 78.0})


# AGREEMENT

def test_agreement_is_the_worst_signed_difference():
    transistor = [(0.1, 0, 1, 0.2 + 0.1e-3, 0.9), (-0.4, 0, 0, -0.2 - 0.2e-3, 0.9)]
    model = [(0.1, 0, 1, 0.2), (-0.4, 0, 0, -0.2 + 0.1e-3)]
    worst, worst_transistor, worst_model = bench.agreement(transistor, model)
    assert worst == pytest.approx(0.3e-3, abs=1e-12)
    assert worst_transistor == pytest.approx(0.2e-3, abs=1e-12)
    assert worst_model == pytest.approx(0.1e-3, abs=1e-12)
    swapped = bench.agreement(transistor[::-1], model[::-1])
    assert swapped[0] == pytest.approx(0.3e-3, abs=1e-12)


def test_agreement_takes_each_ones_own_code():
    # the model decided code 0 where the transistors decided +1: both residues are right for their code
    transistor = [(0.15, 1, 1, -0.3, 0.9)]
    model = [(0.15, 0, 1, 0.3)]
    assert bench.agreement(transistor, model)[0] == pytest.approx(0.0, abs=1e-12)


def test_agreement_fails_on_unequal_records():
    with pytest.raises(bench.BenchError):
        bench.agreement([(0.1, 0, 1, 0.2, 0.9)], [])
    with pytest.raises(bench.BenchError):
        bench.agreement([(0.1, 0, 1, 0.2, 0.9)], [(0.2, 0, 1, 0.4)])


def test_model_outputs_garbled_fail(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0.1 0 1 0.2\n0.2 0 x 0.4\n")
    with pytest.raises(bench.BenchError):
        bench.read_model_outputs(str(path), 2)
    path.write_text("0.1 0 1 0.2\n")
    with pytest.raises(bench.BenchError):
        bench.read_model_outputs(str(path), 2)


# MODEL IN ICARUS

def test_ideal_model_gives_the_ideal_residue(tmp_path):
    inputs = [-0.5, -0.1, 0.1, 0.14, 0.16, 0.5]
    cycles = bench.run_model(dict(IDEAL), inputs, str(tmp_path))
    for vin, dhi, dlo, residue in cycles:
        assert abs(bench.residue_error_v(vin, dhi, dlo, residue)) < 1e-6
    assert [(dhi, dlo) for _, dhi, dlo, _ in cycles] == [(0, 0), (0, 1), (0, 1), (0, 1), (1, 1), (1, 1)]


def test_model_follows_gain_and_offset(tmp_path):
    parameters = dict(IDEAL, GAIN=2.01, OFFSET=1e-3)
    (vin, dhi, dlo, residue), = bench.run_model(parameters, [0.5], str(tmp_path))
    assert residue == pytest.approx(2.01 * 0.5 - 0.6 + 1e-3, abs=1e-6)


def test_model_ramp_error_of_a_known_gain_error(tmp_path):
    # 0.1 % too much gain gives 0.59 mV at the end of the ramp, and an offset shows as itself
    assert pipeline_bench.model_ramp_error_v(dict(IDEAL, GAIN=2.001), str(tmp_path)) == pytest.approx(
        0.59e-3, abs=1e-6)
    assert pipeline_bench.model_ramp_error_v(dict(IDEAL, OFFSET=-0.4e-3), str(tmp_path)) == pytest.approx(
        0.4e-3, abs=1e-6)
    assert pipeline_bench.model_ramp_error_v(dict(IDEAL), str(tmp_path)) < 1e-6


# DECKS

def test_deck_leaves_out_files_that_the_netlist_provides(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt prop_amp a b\n.ends\n.subckt bias_gen a\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = spice.build("benches/stage_fixture.sp", str(tmp_path), "title")
    text = open(deck).read().lower()
    assert ".subckt mdac_stage" in text
    assert ".subckt prop_amp" not in text
    assert ".subckt prop_fc" not in text
    assert text.startswith("title\n")


def test_deck_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.environment()


def test_figures_read_name_equals_number():
    found = spice.figures("threshold_hi_mv = 151.5\nnoise here\nx = abc\nsample_uv = 7.8e+01\n")
    assert found == {"threshold_hi_mv": 151.5, "sample_uv": 78.0}
