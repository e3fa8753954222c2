import math
import os
import subprocess
import sys

import numpy as np
import pytest

MODEL = os.path.join(os.path.dirname(__file__), "..", "model")
sys.path.insert(0, MODEL)
import spectrum  # noqa: E402

POINTS = 4096
CYCLES = 2039


def tone(cycles=CYCLES, points=POINTS, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)


def quantized(bits, cycles=CYCLES):
    return np.round((2 ** bits - 1) / 2 * (1 + tone(cycles)))


# KNOWN ANSWERS

@pytest.mark.parametrize("bits", [6, 8, 10, 12])
def test_quantized_sine_gives_ideal_sndr(bits):
    figures = spectrum.analyze(quantized(bits), CYCLES, bits)
    assert figures["sndr_db"] == pytest.approx(6.02 * bits + 1.76, abs=0.2)
    assert figures["enob_bits"] == pytest.approx(bits, abs=0.04)


@pytest.mark.parametrize("amplitude, sigma", [(1.0, 0.01), (0.5, 0.05)])
def test_noise_power_gives_known_sndr(amplitude, sigma):
    noise = sigma * np.random.default_rng(7).standard_normal(POINTS)
    figures = spectrum.analyze(tone(amplitude=amplitude) + noise, CYCLES)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(amplitude ** 2 / 2 / sigma ** 2), abs=0.25)


def test_largest_spur_sets_sfdr_in_either_order():
    noise = 1e-6 * np.random.default_rng(3).standard_normal(POINTS)
    third = tone(3 * CYCLES % POINTS, phase=0.0)
    fifth = tone(5 * CYCLES % POINTS, phase=1.0)
    for levels in ((1e-3, 10 ** (-70 / 20)), (10 ** (-70 / 20), 1e-3)):
        record = tone() + levels[0] * third + levels[1] * fifth + noise
        assert spectrum.analyze(record, CYCLES)["sfdr_db"] == pytest.approx(60.0, abs=0.05)


def test_dc_is_left_out():
    noise = 0.01 * np.random.default_rng(7).standard_normal(POINTS)
    plain = spectrum.analyze(tone() + noise, CYCLES)["sndr_db"]
    shifted = spectrum.analyze(tone() + noise + 500.0, CYCLES)["sndr_db"]
    assert shifted == pytest.approx(plain, abs=1e-6)


# RECORDS THAT MUST FAIL

@pytest.mark.parametrize("cycles", [2027, 2041, 2040, 0, 2048, 3000])
def test_wrong_cycle_count_fails(cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyze(quantized(10), cycles, 10)


@pytest.mark.parametrize("offset", [0.5, 0.1, 0.01])
def test_record_that_is_not_coherent_fails(offset):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyze(quantized(10, CYCLES + offset), CYCLES, 10)


def test_flat_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyze(np.full(POINTS, 512), CYCLES, 10)


def test_codes_out_of_range_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyze(quantized(10) + 1, CYCLES, 10)


# CODE FILES

def write(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    return str(path)


def test_code_file_reads_back(tmp_path):
    assert list(spectrum.read_codes(write(tmp_path, "3\n1023\n0\n"))) == [3, 1023, 0]


@pytest.mark.parametrize("text", ["", "\n", "12\n1x\n", "12\n\n13\n", "1.5\n", "12 13\n"])
def test_garbled_code_file_fails(tmp_path, text):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(write(tmp_path, text))


def test_missing_code_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(str(tmp_path / "absent.txt"))


def run_cli(*arguments):
    return subprocess.run([sys.executable, os.path.join(MODEL, "spectrum.py"), *arguments],
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    path = write(tmp_path, "\n".join(str(int(code)) for code in quantized(10)) + "\n")
    result = run_cli(path, "--cycles", str(CYCLES), "--bits", "10")
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert sorted(figures) == ["enob_bits", "sfdr_db", "sndr_db"]
    assert float(figures["sndr_db"]) == pytest.approx(61.96, abs=0.2)


@pytest.mark.parametrize("text", ["", "12\nabc\n"])
def test_cli_fails_on_garbled_file(tmp_path, text):
    result = run_cli(write(tmp_path, text), "--cycles", str(CYCLES))
    assert result.returncode != 0
    assert result.stdout == ""
