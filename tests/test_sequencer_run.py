import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import run_sequencer as run  # noqa: E402


# FIGURES

def test_count_is_read():
    assert run.read_figure("failures = 3\n", "failures") == 3
    assert run.read_figure("failures = 0\n", "failures") == 0


def test_only_the_named_figure_is_taken():
    text = "unknown_outputs = 7\nfailures = 2\n"
    assert run.read_figure(text, "failures") == 2
    assert run.read_figure(text, "unknown_outputs") == 7


def test_figure_inside_a_message_is_not_taken():
    with pytest.raises(run.BenchError):
        run.read_figure("FAIL: step failures = 4 counted\n", "failures")


@pytest.mark.parametrize("text", ["", "failures =\n", "failures = x\n", "failures = -1\n", "failures = 1.5\n",
                                  "failures = 0\nfailures = 0\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(run.BenchError):
        run.read_figure(text, "failures")


# SIMULATION

def write(path, text):
    path.write_text(text)
    return path.name


def test_bench_figure_comes_from_the_simulation(tmp_path):
    source = write(tmp_path / "counting_tb.sv",
                   'module counting_tb; initial begin $display("failures = %0d", 2 + 3); $finish; end endmodule\n')
    assert run.run_bench("counting_tb", [source], "failures", tmp_path / "work", root=tmp_path) == 5


def test_compile_error_fails(tmp_path):
    source = write(tmp_path / "broken_tb.sv", "module broken_tb; initial begin $display(; end endmodule\n")
    with pytest.raises(run.BenchError, match="did not compile"):
        run.run_bench("broken_tb", [source], "failures", tmp_path / "work", root=tmp_path)


def test_fatal_stop_fails(tmp_path):
    source = write(tmp_path / "fatal_tb.sv",
                   'module fatal_tb; initial begin $display("failures = 0"); $fatal(1, "stop"); end endmodule\n')
    with pytest.raises(run.BenchError, match="exit code"):
        run.run_bench("fatal_tb", [source], "failures", tmp_path / "work", root=tmp_path)


def test_silent_bench_fails(tmp_path):
    source = write(tmp_path / "silent_tb.sv", "module silent_tb; initial $finish; endmodule\n")
    with pytest.raises(run.BenchError, match="not printed"):
        run.run_bench("silent_tb", [source], "failures", tmp_path / "work", root=tmp_path)
