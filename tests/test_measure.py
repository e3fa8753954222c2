import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

LSB = 1.2 / 1024


# RESIDUE

def test_ideal_cycles_give_zero_error():
    cycles = [(0.4, 1, 1, 2 * 0.4 - 0.6), (0.0, 0, 1, 0.0), (-0.4, 0, 0, 2 * -0.4 + 0.6)]
    for recon, residue in measure.residue_errors(cycles):
        assert recon == pytest.approx(0, abs=1e-12)
        assert residue == pytest.approx(0, abs=1e-9)


def test_known_residue_error_scales_right():
    # 2 mV too much residue is 1 mV at the input, 0.853 LSB
    recon, residue = measure.residue_errors([(0.1, 0, 1, 0.2 + 0.002)])[0]
    assert residue == pytest.approx(2.0, rel=1e-6)
    assert recon == pytest.approx(0.001 / LSB, rel=1e-6)


def test_code_sign_matters():
    # the residue of +1 taken as -1 is off by 2 Vref at the output, 0.6 V at the input
    recon, _ = measure.residue_errors([(0.4, 0, 0, 2 * 0.4 - 0.6)])[0]
    assert recon == pytest.approx(0.6 / LSB, rel=1e-6)


def test_worst_is_found_in_either_order():
    small = (0.1, 0, 1, 0.2 + 0.0005)
    large = (0.2, 1, 1, 2 * 0.2 - 0.6 - 0.003)
    for cycles in ([small, large], [large, small]):
        assert max(e[1] for e in measure.residue_errors(cycles)) == pytest.approx(3.0, rel=1e-6)


def test_illegal_decision_fails():
    with pytest.raises(measure.MeasureError):
        measure.residue_errors([(0.1, 2, 1, 0.2)])


def test_no_cycles_fail():
    with pytest.raises(measure.MeasureError):
        measure.residue_errors([])


def test_logic_level_refuses_midrail():
    assert measure.logic_level(1.7, 1.8) == 1
    assert measure.logic_level(0.1, 1.8) == 0
    with pytest.raises(measure.MeasureError):
        measure.logic_level(0.9, 1.8)


# DATA FILES

def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return str(path)


def test_table_reads_columns(tmp_path):
    table = measure.read_table(write(tmp_path, " cycle vin res\n 0 0.1 0.2\n 1 -0.1 -0.2\n"))
    assert table["vin"] == [0.1, -0.1]
    assert table["res"] == [0.2, -0.2]


@pytest.mark.parametrize("text", [
    "",
    " cycle vin\n",
    " cycle vin\n 0 0.1 0.3\n",
    " cycle vin\n 0 abc\n",
    " cycle vin\n 0 1e9\n",
    " cycle vin vin\n 0 0.1 0.1\n",
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.dat"))


def test_table_without_bound_takes_large_values_but_not_nan(tmp_path):
    table = measure.read_table(write(tmp_path, " frequency mag\n 1e9 0.5\n 1e10 0.1\n"), unmeasured=None)
    assert table["frequency"] == [1e9, 1e10]
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path, " frequency mag\n 1e9 nan\n"), unmeasured=None)


# SAMPLING

def test_value_at_interpolates_between_points():
    time = [0.0, 1.0, 3.0]
    values = [1.0, 3.0, -1.0]
    assert measure.value_at(time, values, 0.25) == pytest.approx(1.5)
    assert measure.value_at(time, values, 2.0) == pytest.approx(1.0)
    assert measure.value_at(time, values, 1.0) == 3.0
    assert measure.value_at(time, values, 3.0) == -1.0


@pytest.mark.parametrize("moment", [-0.1, 3.1])
def test_value_outside_the_run_fails(moment):
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1.0, 3.0], [1.0, 3.0, -1.0], moment)


def stage_waveforms(cycles, first=1, lines=None):
    """Waveforms of a stage run, each cycle given as (vin, dhi, dlo, residue, common mode).

    Each quantity holds its value only in a window of 1 ns around the moment at which it must be
    read, and something else outside it: the decisions sit at mid rail, which no sample accepts."""
    period = measure.PERIOD_S
    time = [0.0]
    for cycle in range(first, first + len(cycles)):
        start = cycle * period
        for offset in (90e-9, 96.6e-9, 97.4e-9, 196.6e-9, 197.4e-9, 197.6e-9, 198.4e-9, 199e-9):
            time.append(start + offset)
    time.append((first + len(cycles)) * period + 50e-9)
    table = {name: [] for name in measure.STAGE_COLUMNS}
    for name in lines or {}:
        table[name] = []
    for t in time:
        cycle = min(max(int(t // period), first), first + len(cycles) - 1)
        vin, dhi, dlo, residue, common = cycles[cycle - first]
        phase = t - cycle * period
        sampling = 96e-9 <= phase <= 98e-9
        deciding = 196e-9 <= phase <= 197.5e-9
        reading = 197.5e-9 <= phase <= 198.5e-9
        table["time"].append(t)
        table["v(vinp)"].append(0.9 + (vin / 2 if sampling else 0.3))
        table["v(vinn)"].append(0.9 - (vin / 2 if sampling else 0.3))
        table["v(dhi)"].append(1.8 * dhi if deciding else 0.9)
        table["v(dlo)"].append(1.8 * dlo if deciding else 0.9)
        table["v(voutp)"].append((common + residue / 2) if reading else 1.5)
        table["v(voutn)"].append((common - residue / 2) if reading else 0.2)
        for name, levels in (lines or {}).items():
            table[name].append(levels[cycle - first] if sampling else 0.0)
    return table


def test_sampling_reads_each_quantity_at_its_moment():
    cycles = [(0.45, 1, 1, 0.3003, 0.902), (-0.25, 0, 1, 0.1, 0.897)]
    sampled = measure.sample_cycles(stage_waveforms(cycles, first=11), 1.8, 11, 2)
    assert len(sampled) == 2
    for (vin, dhi, dlo, residue, common), got in zip(cycles, sampled):
        assert got[0] == pytest.approx(vin, abs=1e-9)
        assert got[1:3] == (dhi, dlo)
        assert got[3] == pytest.approx(residue, abs=1e-9)
        assert got[4] == pytest.approx(common, abs=1e-9)


def test_sampling_a_cycle_early_fails():
    table = stage_waveforms([(0.1, 0, 1, 0.2, 0.9)], first=5)
    with pytest.raises(measure.MeasureError):
        measure.sample_cycles(table, 1.8, 4, 1)


def test_sampling_past_the_run_fails():
    table = stage_waveforms([(0.1, 0, 1, 0.2, 0.9)] * 2, first=1)
    with pytest.raises(measure.MeasureError):
        measure.sample_cycles(table, 1.8, 1, 3)


@pytest.mark.parametrize("column", measure.STAGE_COLUMNS)
def test_sampling_needs_every_column(column):
    table = stage_waveforms([(0.1, 0, 1, 0.2, 0.9)])
    del table[column]
    with pytest.raises(measure.MeasureError):
        measure.sample_cycles(table, 1.8, 1, 1)


def test_sampling_needs_increasing_time():
    table = stage_waveforms([(0.1, 0, 1, 0.2, 0.9)])
    table["time"][3] = table["time"][2]
    with pytest.raises(measure.MeasureError):
        measure.sample_cycles(table, 1.8, 1, 1)


def test_common_mode_error_takes_the_worst_of_either_sign():
    high = (0.1, 0, 1, 0.2, 0.903)
    low = (0.1, 0, 1, 0.2, 0.895)
    for cycles in ([high, low], [low, high]):
        assert measure.common_mode_error_mv(cycles) == pytest.approx(5.0, rel=1e-6)
    assert measure.common_mode_error_mv([high]) == pytest.approx(3.0, rel=1e-6)


def test_common_mode_without_cycles_fails():
    with pytest.raises(measure.MeasureError):
        measure.common_mode_error_mv([])


# HELD LINES

def test_lines_are_read_at_the_sampling_moments():
    table = stage_waveforms([(0.1, 0, 1, 0.2, 0.9)] * 2, first=3,
                            lines={"v(xdut.hcm)": [0.61, 0.62], "v(xdut.xamp.hgn)": [1.1, 1.2]})
    levels = dict(measure.line_levels(table, 3, 2))
    assert levels["hcm_v"] == pytest.approx([0.61, 0.62], abs=1e-9)
    assert levels["hgn_v"] == pytest.approx([1.1, 1.2], abs=1e-9)


def test_lines_with_one_name_fail():
    table = stage_waveforms([(0.1, 0, 1, 0.2, 0.9)],
                            lines={"v(xdut.hcm)": [0.6], "v(xdut.xamp.hcm)": [0.6]})
    with pytest.raises(measure.MeasureError):
        measure.line_levels(table, 1, 1)


@pytest.mark.parametrize("column", ["i(vdd0)", "v()", "xdut.hcm"])
def test_line_that_is_no_node_voltage_fails(column):
    with pytest.raises(measure.MeasureError):
        measure.line_name(column)


# WAKE

def wake_table(delay_current, delay_line, line_offset=0.05):
    """Two on-phases of 100 ns from 100 ns and 300 ns; current and one line settle exponentially
    with the given delays to a 1 mV and 0.1% residual."""
    time, enable, current, line = [], [], [], []
    step = 0.1e-9
    for i in range(int(400e-9 / step) + 1):
        t = i * step
        on = (100e-9 <= t < 200e-9) or (300e-9 <= t < 400e-9 - 1e-9)
        start = 100e-9 if t < 300e-9 else 300e-9
        time.append(t)
        enable.append(1.8 if on else 0.0)
        if on:
            settled_i = t - start >= delay_current
            settled_l = t - start >= delay_line
            current.append(400e-6 * (1.0 if settled_i else 0.5))
            line.append(0.9 + (0.0 if settled_l else line_offset))
        else:
            current.append(50e-6)
            line.append(0.9 + line_offset)
    return {"time": time, "v(en)": enable, "idd": current, "v(cmc)": line}


def test_wake_takes_the_later_of_current_and_line():
    for current_delay, line_delay in ((3e-9, 6e-9), (6e-9, 3e-9)):
        times = measure.wake_times(wake_table(current_delay, line_delay), 1.8, ["v(cmc)"])
        assert max(times) == pytest.approx(6e-9, abs=0.15e-9)


def test_wake_ignores_a_line_within_its_band():
    times = measure.wake_times(wake_table(2e-9, 8e-9, line_offset=0.004), 1.8, ["v(cmc)"])
    assert max(times) == pytest.approx(2e-9, abs=0.15e-9)


def test_wake_without_an_on_phase_fails():
    table = wake_table(2e-9, 2e-9)
    table["v(en)"] = [0.0] * len(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.wake_times(table, 1.8, ["v(cmc)"])


def test_wake_with_a_missing_line_fails():
    with pytest.raises(measure.MeasureError):
        measure.wake_times(wake_table(2e-9, 2e-9), 1.8, ["v(absent)"])


def release_table(first_error, second_error):
    """Two on-phases with the hold released 2 ns after the enable; the line sits off its final
    level by the given error until 10 ns after the release."""
    time, enable, hold, line = [], [], [], []
    step = 0.1e-9
    for i in range(int(400e-9 / step) + 1):
        t = i * step
        start = 100e-9 if t < 300e-9 else 300e-9
        error = first_error if t < 300e-9 else second_error
        on = (100e-9 <= t < 200e-9) or (300e-9 <= t < 399e-9)
        time.append(t)
        enable.append(1.8 if on else 0.0)
        hold.append(0.0 if on and t >= start + 2e-9 else 1.8)
        line.append(0.8 + (error if t < start + 12e-9 else 0.0))
    return {"time": time, "v(en)": enable, "v(hold)": hold, "v(ngp)": line}


def test_release_error_is_the_worst_phase_in_either_order():
    for first, second in ((0.003, -0.007), (-0.007, 0.003)):
        errors = measure.release_errors(release_table(first, second), 1.8, ["v(ngp)"])
        assert errors["v(ngp)"] == pytest.approx(0.007, abs=1e-5)


def test_release_error_reads_the_release_edge():
    table = release_table(0.004, 0.004)
    table["v(hold)"] = [1.8 - level for level in table["v(hold)"]]
    with pytest.raises(measure.MeasureError):
        measure.release_errors(table, 1.8, ["v(ngp)"])


def test_release_error_needs_its_columns():
    table = release_table(0.004, 0.004)
    with pytest.raises(measure.MeasureError):
        measure.release_errors(table, 1.8, ["v(absent)"])
    del table["v(hold)"]
    with pytest.raises(measure.MeasureError):
        measure.release_errors(table, 1.8, ["v(ngp)"])


def test_crossings_keep_direction():
    time = [0, 1, 2, 3]
    values = [0, 2, 0, 2]
    assert measure.crossings(time, values, 1, rising=True) == [0.5, 2.5]
    assert measure.crossings(time, values, 1, rising=False) == [1.5]


# COMMAND LINE

def test_main_needs_a_known_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "nokit"])


def test_main_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "stage"])


def write_waveforms(folder, name, table):
    columns = list(table)
    rows = [" ".join(columns)]
    for index in range(len(table["time"])):
        rows.append(" ".join(f"{table[column][index]:.12e}" for column in columns))
    (folder / name).write_text("\n".join(rows) + "\n")


def test_main_prints_the_worst_cycle(monkeypatch, tmp_path, capsys):
    cycles = [(0.45, 1, 1, 0.3012, 0.9004), (-0.25, 0, 1, -0.5, 0.8979), (0.05, 0, 1, 0.1, 0.9)]
    write_waveforms(tmp_path, "startup_stage.dat",
                    stage_waveforms(cycles, first=11, lines={"v(xdut.nbias)": [0.71, 0.72, 0.73]}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure.py", "startup_stage"]) == 0
    printed = capsys.readouterr().out
    assert "error_mv = 1.2000" in printed
    assert "out_cm_mv = 2.100" in printed
    assert "cycles = 3" in printed
    assert printed.count("nbias_v = ") == 3
    assert "nbias_v = 0.72000" in printed


def test_main_fails_on_a_short_run(monkeypatch, tmp_path):
    write_waveforms(tmp_path, "startup_stage.dat", stage_waveforms([(0.1, 0, 1, 0.2, 0.9)] * 2, first=11))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "startup_stage"])


def test_main_fails_without_its_data_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "startup_stage_slow"])
