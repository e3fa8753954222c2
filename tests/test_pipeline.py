import json
import math
import os
import subprocess
import sys

import pytest

MODEL = os.path.join(os.path.dirname(__file__), "..", "model")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, MODEL)
import pipeline  # noqa: E402

RAMP_POINTS = 16384


def case(name, **changes):
    with open(os.path.join(CASES, f"pipeline_{name}.json")) as handle:
        parameters = json.load(handle)
    parameters.update(changes)
    return parameters


@pytest.fixture(scope="module")
def ideal_sndr(tmp_path_factory):
    return pipeline.measure(case("ideal"), tmp_path_factory.mktemp("ideal"))["sndr_db"]


# SINE RECORDS

def test_ideal_pipeline_is_ten_bits(ideal_sndr):
    # 10-bit quantization at 0.58 V of 0.6 V full scale
    assert ideal_sndr == pytest.approx(61.96 + 20 * math.log10(0.58 / 0.6), abs=0.3)


def test_noise_adds_as_expected(tmp_path):
    # 78 uV sampled, 200 uV at the output over a gain of 2, with 1.172 mV LSB quantization
    noise = math.sqrt(78e-6 ** 2 + 100e-6 ** 2 + (1.2 / 1024) ** 2 / 12)
    expected = 20 * math.log10(0.58 / math.sqrt(2) / noise)
    assert pipeline.measure(case("noise"), tmp_path)["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_correction_absorbs_offsets_and_thresholds(tmp_path, ideal_sndr):
    assert pipeline.measure(case("offsets"), tmp_path)["sndr_db"] == pytest.approx(ideal_sndr, abs=0.3)


def test_thresholds_off_the_other_way_are_absorbed(tmp_path, ideal_sndr):
    parameters = case("ideal", THRESHOLD_HI=0.13, THRESHOLD_LO=-0.13, OFFSET=-0.02)
    assert pipeline.measure(parameters, tmp_path)["sndr_db"] == pytest.approx(ideal_sndr, abs=0.3)


@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_interstage_gain_error_costs_sndr(tmp_path, ideal_sndr, scale):
    parameters = case("ideal", GAIN=2.0 * scale, DAC_GAIN=1.0 * scale)
    assert pipeline.measure(parameters, tmp_path)["sndr_db"] < ideal_sndr - 5.0


def test_gain_alone_scales_the_whole_converter(tmp_path, ideal_sndr):
    # GAIN without DAC_GAIN scales every segment alike, so the correction still lines them up
    parameters = case("ideal", GAIN=1.98)
    assert pipeline.measure(parameters, tmp_path)["sndr_db"] == pytest.approx(ideal_sndr, abs=0.5)


def test_seed_sets_the_noise(tmp_path):
    first = pipeline.measure(case("noise"), tmp_path / "a", seed=3)
    again = pipeline.measure(case("noise"), tmp_path / "b", seed=3)
    other = pipeline.measure(case("noise"), tmp_path / "c", seed=4)
    assert first == again
    assert first != other


# RAMP RECORDS

def test_ideal_ramp_has_no_missing_codes(tmp_path):
    figures = pipeline.measure_linearity(case("ideal"), tmp_path, RAMP_POINTS)
    assert figures["missing_codes"] == 0
    assert max(figures["dnl_max_lsb"], -figures["dnl_min_lsb"]) < 0.1


def test_low_interstage_gain_misses_codes(tmp_path):
    figures = pipeline.measure_linearity(case("ideal", GAIN=1.98, DAC_GAIN=0.99), tmp_path, RAMP_POINTS)
    assert figures["missing_codes"] >= 3


def test_high_interstage_gain_doubles_codes(tmp_path):
    figures = pipeline.measure_linearity(case("ideal", GAIN=2.02, DAC_GAIN=1.01), tmp_path, RAMP_POINTS)
    assert figures["missing_codes"] == 0
    assert figures["dnl_max_lsb"] > 1.0


# PARAMETERS AND RUNS THAT MUST FAIL

def test_missing_key_fails():
    parameters = case("ideal")
    del parameters["TAU_NS"]
    with pytest.raises(pipeline.PipelineError, match="TAU_NS"):
        pipeline.check_parameters(parameters)


def test_unknown_key_fails():
    with pytest.raises(pipeline.PipelineError, match="GAIN_ERROR"):
        pipeline.check_parameters(case("ideal", GAIN_ERROR=0.01))


@pytest.mark.parametrize("value", ["2.0", None, True, float("nan"), [2.0]])
def test_garbled_value_fails(value):
    with pytest.raises(pipeline.PipelineError, match="GAIN"):
        pipeline.check_parameters(case("ideal", GAIN=value))


@pytest.mark.parametrize("name, value", [("VREF", 0.0), ("TAU_NS", -1.0), ("AMP_NOISE", -1e-6)])
def test_impossible_value_fails(name, value):
    with pytest.raises(pipeline.PipelineError, match=name):
        pipeline.check_parameters(case("ideal", **{name: value}))


@pytest.mark.parametrize("text", ["", "{", "[1, 2]"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(pipeline.PipelineError):
        pipeline.read_parameters(path)


@pytest.mark.parametrize("points", [1000, 32, 4095])
def test_record_length_must_be_a_power_of_two(points):
    with pytest.raises(pipeline.PipelineError):
        pipeline.coherent_cycles(points)


def test_cycles_are_prime_and_near_half():
    assert pipeline.coherent_cycles(4096) == 2039
    assert pipeline.coherent_cycles(65536) == 32749


def fake_testbench(tmp_path, body):
    """A stand-in testbench that takes every override that the real one takes."""
    names = list(pipeline.PARAMETER_NAMES) + ["POINTS", "CYCLES", "AMPLITUDE", "RAMP", "NOISE", "SEED"]
    declarations = "".join(f"  parameter {name} = 0;\n" for name in names)
    path = tmp_path / "fake_tb.sv"
    path.write_text("module pipeline_tb;\n" + declarations + '  parameter CODE_FILE = "codes.txt";\n'
                    + body + "\nendmodule\n")
    return path


def test_short_record_fails(tmp_path, monkeypatch):
    body = """
      integer file;
      initial begin
        file = $fopen(CODE_FILE, "w");
        repeat (10) $fdisplay(file, "512");
        $fclose(file);
      end
    """
    monkeypatch.setattr(pipeline, "SOURCES", [fake_testbench(tmp_path, body)])
    with pytest.raises(pipeline.PipelineError, match="short"):
        pipeline.simulate(case("ideal"), tmp_path / "work")


def test_compile_failure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pipeline, "SOURCES", [fake_testbench(tmp_path, "initial begin x = ; end")])
    with pytest.raises(pipeline.PipelineError, match="iverilog"):
        pipeline.simulate(case("ideal"), tmp_path / "work")


def test_run_failure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pipeline, "SOURCES", [fake_testbench(tmp_path, 'initial $fatal(1, "stop");')])
    with pytest.raises(pipeline.PipelineError, match="vvp"):
        pipeline.simulate(case("ideal"), tmp_path / "work")


# COMMAND LINE

def run_cli(*arguments, work):
    return subprocess.run([sys.executable, os.path.join(MODEL, "pipeline.py"), *arguments, "--work", str(work)],
                          capture_output=True, text=True)


def test_cli_prints_only_figures(tmp_path):
    result = run_cli(os.path.join(CASES, "pipeline_ideal.json"), work=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["sndr_db", "sfdr_db", "enob_bits"]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_cli_fails_on_missing_key(tmp_path):
    parameters = case("ideal")
    del parameters["AMP_NOISE"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    result = run_cli(str(path), work=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "AMP_NOISE" in result.stderr
