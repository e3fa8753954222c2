import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet  # noqa: E402

CASES = os.path.join(HERE, "cases", "datasheet")
RUN = os.path.join(CASES, "run")


@pytest.fixture
def config():
    return datasheet.load_config(os.path.join(CASES, "config.toml"))


def row_named(config, name):
    return next(row for row in config["rows"] if row["name"] == name)


# Netlist headers as signoff writes them into each run's cells.spice
EXTRACTED = "* prop_amp, extracted by Magic\n.subckt prop_amp vip vin\n.ends prop_amp\n"
CELLS = {
    "stage/tt": EXTRACTED + "* cdcomp\n.subckt cdcomp inp inn q\n.ends cdcomp\n",
    "stage/ss_hot": EXTRACTED + "* cdcomp\n.subckt cdcomp inp inn q\n.ends cdcomp\n",
    "loop/tt": EXTRACTED + "* mdac_net\n.subckt mdac_net top sample\n.ends mdac_net\n",
    "noise/tt_temp_105": EXTRACTED,
    "boost/tt": "* prop_fc\n.subckt prop_fc a b\n.ends prop_fc\n* boost_n\n.subckt boost_n a b\n.ends boost_n\n",
    "comparator/tt_sample_1": "* cdcomp\n.subckt cdcomp inp inn q\n.ends cdcomp\n",
}


def copy_run(tmp_path):
    """The run of tests/cases/datasheet with the cells of each bench's runs."""
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    for place, text in CELLS.items():
        (folder / "spec" / place).mkdir(parents=True)
        bench = place.split("/")[0]
        (folder / "spec" / place / "cells.spice").write_text(f"* The cells of bench {bench}\n" + text)
    return folder


@pytest.fixture
def run(tmp_path):
    return str(copy_run(tmp_path))


# CONFIGURATION

def test_rows_of_the_include_come_first_and_own_rows_last(config):
    names = [row["name"] for row in config["rows"]]
    assert names[0] == "function_typical" and names[-1] == "boost_margin"
    assert [row["name"] for row in config["rows"] if row["own"]] == ["boost_margin"]
    assert config["drawn"]["prop_amp"]["children"] == ["prop_fc", "boost_n"]


def test_pending_rows_and_items():
    entries = datasheet.read_pending(os.path.join(CASES, "pending"))
    assert [datasheet.pending_row(key) for key, _ in entries] == ["pipeline_sndr", None]
    assert entries[1] == ("fault_logic", "planted logic fault: not written yet")


def test_pending_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("nyapipe:spec:wake   too slow\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(str(path))


def test_pins_cover_every_port_of_the_stage():
    ports = datasheet.stage_ports(os.path.join(ROOT, "circuits", "mdac_stage.sp"))
    assert ports[:2] == ["vinp", "vinn"] and ports[-2:] == ["vdd", "vss"]
    pins = datasheet.pin_table(ports)
    assert ", ".join(pin for pin, _, _ in pins).split(", ") == ports


def test_pin_table_refuses_an_unknown_port():
    ports = datasheet.stage_ports(os.path.join(ROOT, "circuits", "mdac_stage.sp"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pin_table(ports + ["trim"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pin_table([port for port in ports if port != "pd"])


# VALUES

def test_corner_table_from_values(config):
    records = datasheet.read_values(RUN)
    corners = config["corners"]
    function = datasheet.corner_figures(row_named(config, "function"), records, corners)
    assert function["tt"][0]["value"] == 0.238 and function["ss_hot"][0]["value"] == 0.278
    assert function["ff_cold"] == "not run"
    typical = datasheet.corner_figures(row_named(config, "function_typical"), records, corners)
    assert typical["ss_hot"] is None and typical["tt"][0]["value"] == 0.238
    margin = datasheet.corner_figures(row_named(config, "amp_phase_margin"), records, corners)
    assert margin["ff_cold"][0]["value"] == 90.5 and margin["ss_hot"] == "not run"


def test_samples_give_their_worst_and_count(config):
    records = datasheet.read_values(RUN)
    row = row_named(config, "comparator_threshold")
    figures = datasheet.corner_figures(row, records, config["corners"])
    assert figures["tt"][0]["value"] == 24.5 and figures["tt"][1] == 3
    assert datasheet.figure_cell(figures["tt"], row) == "24.5 (sample 2, worst of 3 of 30 samples)"


def test_condition_of_a_row_is_shown(config):
    records = datasheet.read_values(RUN)
    row = row_named(config, "noise")
    figures = datasheet.corner_figures(row, records, config["corners"])
    assert datasheet.figure_cell(figures["tt"], row) == "123 (105 C)"


def record(value, where="tt"):
    return {"row": "x", "where": where, "corner": "tt", "qualifier": "", "value": value}


def test_worst_of_a_max_row_is_the_largest_in_either_order():
    small, large = record(0.5), record(2.0)
    for records in ([small, large], [large, small]):
        assert datasheet.worst_record(records, {"max": 1})["value"] == 2.0


def test_worst_of_a_min_row_is_the_smallest_in_either_order():
    small, large = record(45.0), record(91.0)
    for records in ([small, large], [large, small]):
        assert datasheet.worst_record(records, {"min": 60})["value"] == 45.0


def test_negative_figures_keep_their_sign():
    records = [record(-3.0), record(1.0)]
    assert datasheet.worst_record(records, {"min": 0})["value"] == -3.0
    assert datasheet.worst_record(records, {"max": 0})["value"] == 1.0


def test_numbers_keep_three_digits():
    assert datasheet.three_digits(0.55812) == "0.558"
    assert datasheet.three_digits(91.8168) == "91.8"
    assert datasheet.three_digits(123.303) == "123"
    assert datasheet.three_digits(4410.2) == "4410"
    assert datasheet.three_digits(-0.2) == "-0.2"


def test_limits_read_as_words(config):
    assert datasheet.limit_text(row_named(config, "function")) == "at most 1 LSB"
    assert datasheet.limit_text(row_named(config, "pipeline_sndr")) == "at least 58 dB (stretch)"


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nfunction,tt,0.2x,LSB,schematic\n",
    "row,where,value,unit,netlist\nfunction,tt,nan,LSB,schematic\n",
    "row,where,value,unit,netlist\nfunction,tt,0.2,LSB\n",
    "row,where,value\nfunction,tt,0.2\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path))


def test_two_folders_must_agree():
    one = [dict(record(1.0), folder="a")]
    same = [dict(record(1.0), folder="b")]
    other = [dict(record(1.5), folder="b")]
    assert len(datasheet.merge_records([one, same])) == 1
    with pytest.raises(datasheet.DatasheetError):
        datasheet.merge_records([one, other])


# STATUS AND VIEWS

def test_statuses_follow_the_configuration_order(config):
    statuses = datasheet.read_statuses(RUN, config["rows"])
    assert statuses["function_typical"]["where"] == "tt"
    assert statuses["function"]["where"] == "ss_hot"
    assert statuses["amp_phase_margin"]["status"] == "met on the schematic"


def test_status_disagreeing_with_the_values_fails(config):
    records = datasheet.read_values(RUN)
    statuses = datasheet.read_statuses(RUN, config["rows"])
    row = row_named(config, "amp_phase_margin")
    worst = datasheet.worst_record([one for one in records if one["row"] == row["name"]], row)
    datasheet.check_status(statuses[row["name"]], worst, RUN)
    wrong = datasheet.worst_record([one for one in records if one["row"] == row["name"]], {"max": 1})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_status(statuses[row["name"]], wrong, RUN)


def test_table_row_of_no_configured_row_fails(tmp_path, config):
    folder = copy_run(tmp_path)
    path = folder / "spec" / "table.md"
    path.write_text(path.read_text() + "| something else | at most 1 | 1 | V | tt | 1 | 1 | met |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_statuses(str(folder), config["rows"])


def test_views_come_from_the_simulated_cells(config, run):
    runs = datasheet.run_folders(run)
    assert datasheet.view_of("loop", runs["loop"], config) == "extracted prop_amp"
    assert datasheet.view_of("boost", runs["boost"], config) == "schematic, drawn wiring estimated"
    assert datasheet.view_of("comparator", runs["comparator"], config) == "schematic"
    assert datasheet.view_of("pipeline", {}, config) == "model"


def test_parts_inlined_in_the_deck_count_as_drawn_parts(tmp_path, config):
    folder = tmp_path / "replica" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench replica\n* bias_gen\n.subckt bias_gen a\n.ends\n")
    (folder / "run.sp").write_text("replica loops\n.subckt boost_n a b\n.ends boost_n\n")
    assert datasheet.view_of("replica", {"tt": str(folder)}, config) == "schematic, drawn wiring estimated"
    (folder / "run.sp").write_text("replica loops\n.subckt helper a b\n.ends helper\n")
    assert datasheet.view_of("replica", {"tt": str(folder)}, config) == "schematic"


def test_rtl_bench_needs_no_cells(tmp_path, config):
    folder = tmp_path / "sequencer" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench sequencer")
    assert datasheet.view_of("sequencer", {"tt": str(folder)}, config) == "RTL, with the model"


def test_run_without_cells_fails(tmp_path, config):
    folder = tmp_path / "loop" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.view_of("loop", {"tt": str(folder)}, config)


# RESIDUE RAMP

def write_ramp(folder, cycles):
    """A ramp table that holds each cycle's input, decisions and outputs flat over the whole period.

    The outputs carry a residue 0.1 V off. The next stage's capacitors hold the residue only at
    198.2 and 198.5 ns of the cycle and 1 V elsewhere."""
    lines = ["time v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo) v(nsump) v(nsumn) v(xnnet.samplep) "
             "v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)"]
    for index, (vin, dhi, dlo, residue) in enumerate(cycles, 1):
        for offset in (0.0, 198.2e-9, 198.5e-9, 199.9e-9):
            held = residue if 198e-9 < offset < 199e-9 else 1.0
            lines.append(f"{index * 200e-9 + offset:.6e} {0.9 + vin / 2} {0.9 - vin / 2} "
                         f"{0.9 + (residue + 0.1) / 2} {0.9 - (residue + 0.1) / 2} {1.8 * dhi} {1.8 * dlo} "
                         f"0.62 0.58 {0.92 + held / 2} {0.88 - held / 2} {0.92 + held / 2} {0.88 - held / 2}")
    (folder / "ramp.dat").write_text("\n".join(lines) + "\n")


def test_residue_error_has_its_sign():
    assert datasheet.residue_error(0.4, 1, 1, 0.2 + 0.001) == pytest.approx(0.001, abs=1e-12)
    assert datasheet.residue_error(-0.4, 0, 0, -0.2 - 0.002) == pytest.approx(-0.002, abs=1e-12)
    assert datasheet.residue_error(0.1, 0, 1, 0.2) == pytest.approx(0, abs=1e-12)


def test_ramp_pairs_transistor_and_model(tmp_path):
    cycles = [(-0.4, 0, 0, -0.2 + 0.001), (0.0, 0, 1, 0.0005), (0.4, 1, 1, 0.2)]
    write_ramp(tmp_path, cycles)
    (tmp_path / "model_inputs.txt").write_text("".join(f"{cycle[0]}\n" for cycle in cycles))
    (tmp_path / "model_outputs.txt").write_text("".join(f"{v} {h} {l} {r}\n" for v, h, l, r in cycles))
    transistor, model = datasheet.ramp_curves(str(tmp_path), 1.8)
    assert [cycle[0] for cycle in transistor] == pytest.approx([-0.4, 0.0, 0.4], abs=1e-9)
    assert datasheet.residue_error(*transistor[0]) == pytest.approx(0.001, abs=1e-9)
    assert model[2] == (0.4, 1, 1, 0.2)


def test_ramp_with_other_inputs_fails(tmp_path):
    cycles = [(-0.4, 0, 0, -0.2), (0.0, 0, 1, 0.0)]
    write_ramp(tmp_path, cycles)
    (tmp_path / "model_inputs.txt").write_text("-0.4\n0.1\n")
    (tmp_path / "model_outputs.txt").write_text("-0.4 0 0 -0.2\n0.1 0 1 0.2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.ramp_curves(str(tmp_path), 1.8)


def test_ramp_without_model_outputs_fails(tmp_path):
    write_ramp(tmp_path, [(0.0, 0, 1, 0.0)])
    (tmp_path / "model_inputs.txt").write_text("0.0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.ramp_curves(str(tmp_path), 1.8)


def test_garbled_model_outputs_fail(tmp_path):
    path = tmp_path / "model_outputs.txt"
    path.write_text("0.1 0 1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model_cycles(str(path))
    path.write_text("0.1 0 one 0.2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model_cycles(str(path))


# WAKE AND LOOP

def test_phase_that_wakes_last_in_either_order():
    assert datasheet.worst_phase([3e-9, 12e-9, 5e-9]) == 1
    assert datasheet.worst_phase([12e-9, 3e-9]) == 0
    assert datasheet.worst_phase([3e-9, 12e-9]) == 1
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_phase([])


def write_wake(folder, settle_ns):
    """Two on-phases whose supply current steps up at the enable and whose one held line starts
    20 mV off and returns to its level after settle_ns of each phase."""
    lines = ["time v(en) v(hold) idd v(cmc)"]
    for step in range(0, 4001):
        time = step * 0.1e-9
        phase = time % 200e-9
        on = 100e-9 <= phase < 200e-9
        since = phase - 100e-9
        line = 0.9 + (0.02 if on and since < settle_ns[int(time // 200e-9)] * 1e-9 else 0.0)
        lines.append(f"{time:.6e} {1.8 if on else 0.0} {1.8 if on and since < 2e-9 else 0.0} "
                     f"{400e-6 if on else 1e-6} {line}")
    (folder / "wake.dat").write_text("\n".join(lines) + "\n")


def test_wake_trace_takes_the_slow_phase(tmp_path):
    write_wake(tmp_path, [4.0, 9.0])
    trace = datasheet.wake_trace(str(tmp_path), 1.8)
    assert trace["wake_ns"] == pytest.approx(9.0, abs=0.15)
    assert trace["time_ns"][0] == pytest.approx(-3.0, abs=0.15)
    assert max(trace["lines"]["cmc"]) == pytest.approx(20.0, abs=0.01)
    assert trace["on_ua"] == pytest.approx(400.0, rel=1e-6)
    write_wake(tmp_path, [9.0, 4.0])
    assert datasheet.wake_trace(str(tmp_path), 1.8)["wake_ns"] == pytest.approx(9.0, abs=0.15)


def test_wake_without_held_lines_fails(tmp_path):
    (tmp_path / "wake.dat").write_text("time v(en) v(hold) idd\n0 0 0 0\n1e-9 1.8 0 1e-4\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wake_trace(str(tmp_path), 1.8)


def test_loop_table_needs_its_columns(tmp_path):
    (tmp_path / "loop.dat").write_text("frequency mag phase\n1e3 80 -1\n1e4 79 -5\n")
    assert datasheet.loop_trace(str(tmp_path))["mag"] == [80.0, 79.0]
    (tmp_path / "loop.dat").write_text("frequency mag\n1e3 80\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.loop_trace(str(tmp_path))


@pytest.mark.parametrize("text", [
    "frequency mag phase\n1e3 80 -1\n1e10 nan -170\n",
    "frequency mag phase\n1e3 80\n",
    "frequency mag phase\n1e3 8O -1\n",
    "frequency mag phase\n",
])
def test_garbled_loop_table_fails(tmp_path, text):
    (tmp_path / "loop.dat").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.loop_trace(str(tmp_path))


def test_loop_table_reaches_ten_gigahertz(tmp_path):
    (tmp_path / "loop.dat").write_text("frequency mag phase\n1e3 80 -1\n1e10 -60 -170\n")
    assert datasheet.loop_trace(str(tmp_path))["frequency"][-1] == 1e10


# SPECTRUM

def sine_codes(amplitude, cycles=2047, points=4096):
    phase = 2 * math.pi * cycles * np.arange(points) / points
    return np.round(512 + amplitude * np.sin(phase + 0.3)).astype(np.int64)


def test_full_scale_sine_reads_near_zero_dbfs_in_its_bin():
    fractions, levels = datasheet.spectrum_dbfs(sine_codes(500))
    peak = int(np.argmax(levels))
    assert fractions[peak] == pytest.approx(2047 / 4096)
    assert levels[peak] == pytest.approx(20 * math.log10(500 / 512), abs=0.02)


def test_half_amplitude_reads_six_db_lower():
    _, full = datasheet.spectrum_dbfs(sine_codes(500))
    _, half = datasheet.spectrum_dbfs(sine_codes(250))
    assert full.max() - half.max() == pytest.approx(6.02, abs=0.05)


def test_codes_outside_ten_bits_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(str(code) for code in [0, 1024] * 16) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_codes(str(path))


def test_garbled_codes_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(["512"] * 20 + ["5x2"]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_codes(str(path))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_codes(str(tmp_path / "none.txt"))


# WHOLE DOCUMENT

def arguments(folder, doc):
    return [str(folder), "--config", os.path.join(CASES, "config.toml"),
            "--pending", os.path.join(CASES, "pending"), "--doc", str(doc)]


def test_datasheet_from_a_small_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet.shutil, "which", lambda name: None)
    folder = copy_run(tmp_path)
    (folder / "spec" / "loop" / "tt" / "loop.dat").write_text("frequency mag phase\n1e3 80 -1\n1e8 -10 -95\n")
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "prop_amp_layout.png").write_bytes(b"")
    assert datasheet.main(arguments(folder, doc)) == 0
    text = (doc / "datasheet.md").read_text()
    assert text.splitlines()[0] == datasheet.GENERATED_LINE
    assert "| `function` | input rebuilt from code and residue | at most 1 LSB | extracted prop_amp | " \
           "0.238 | 0.278 | not run | met on the schematic |" in text
    assert "| `pipeline_sndr` | model SNDR near Nyquist | at least 58 dB (stretch) |  | not run |  |  | " \
           "not run, pending |" in text
    assert "The pipeline bench has not run" in text
    assert "klayout is not installed" in text
    assert "![Amplify loop](datasheet_loop.png)" in text and (doc / "datasheet_loop.png").exists()


def test_datasheet_without_the_loop_data_fails(tmp_path, monkeypatch, capsys, run):
    monkeypatch.setattr(datasheet.shutil, "which", lambda name: None)
    (tmp_path / "prop_amp_layout.png").write_bytes(b"")
    assert datasheet.main(arguments(run, tmp_path)) == 1
    assert "loop.dat" in capsys.readouterr().err


def test_datasheet_of_a_missing_folder_fails(tmp_path):
    assert datasheet.main(arguments(tmp_path / "absent", tmp_path)) == 1


def test_datasheet_with_a_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet.shutil, "which", lambda name: None)
    folder = copy_run(tmp_path)
    os.remove(folder / "spec" / "table.md")
    (tmp_path / "prop_amp_layout.png").write_bytes(b"")
    assert datasheet.main(arguments(folder, tmp_path)) == 1
    assert "table.md" in capsys.readouterr().err


def test_datasheet_with_klayout_and_no_layout_fails(tmp_path, monkeypatch, capsys, run):
    monkeypatch.setattr(datasheet.shutil, "which", lambda name: "/bin/klayout")
    config = tmp_path / "config.toml"
    text = open(os.path.join(CASES, "config.toml")).read()
    config.write_text(text.replace("build/layout/prop_amp.gds", "build/layout/absent.gds"))
    (tmp_path / "run" / "spec" / "loop" / "tt" / "loop.dat").write_text("frequency mag phase\n1e3 80 -1\n")
    options = arguments(run, tmp_path / "doc")
    options[options.index("--config") + 1] = str(config)
    assert datasheet.main(options) == 1
    assert "make layout" in capsys.readouterr().err


def test_plots_of_benches_not_run_lose_their_old_images(tmp_path, monkeypatch, run):
    monkeypatch.setattr(datasheet.shutil, "which", lambda name: None)
    (tmp_path / "run" / "spec" / "loop" / "tt" / "loop.dat").write_text("frequency mag phase\n1e3 80 -1\n")
    doc = tmp_path / "doc"
    doc.mkdir()
    for name in ("prop_amp_layout.png", "datasheet_wake.png"):
        (doc / name).write_bytes(b"")
    assert datasheet.main(arguments(run, doc)) == 0
    assert not (doc / "datasheet_wake.png").exists()
    assert "![Wake]" not in (doc / "datasheet.md").read_text()


def test_tree_state_ignores_the_datasheet_outputs(tmp_path):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *words],
                       cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / "notes.txt").write_text("first\n")
    git("add", "notes.txt")
    git("commit", "-q", "-m", "first")
    assert datasheet.git_state(str(tmp_path))[1]
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet.md").write_text("generated\n")
    (tmp_path / "doc" / "datasheet_wake.png").write_bytes(b"")
    assert datasheet.git_state(str(tmp_path))[1]
    (tmp_path / "notes.txt").write_text("second\n")
    assert not datasheet.git_state(str(tmp_path))[1]


def test_tree_state_outside_a_repository_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.git_state(str(tmp_path))


def test_mismatch_row_covers_the_typical_corner_alone(config):
    corners = config["corners"]
    assert datasheet.row_corners({"name": "spread", "samples": 30}, corners) == ["tt"]
    assert datasheet.row_corners({"name": "spread", "samples": 30, "corners": ["ss_hot"]}, corners) == ["ss_hot"]
    assert datasheet.row_corners({"name": "plain"}, corners) == [corner["name"] for corner in corners]
