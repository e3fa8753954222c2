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


def holding(phase):
    """Whether the next stage holds the residue at this time into the cycle."""
    return 198.15e-9 <= phase <= 198.55e-9


def stage_waveforms(cycles, first=1, lines=None):
    """Waveforms of a stage run, each cycle given as (vin, dhi, dlo, residue, common mode).

    Each quantity holds its value only in a window around the moment at which it must be read, and
    something else outside it: the decisions sit at mid rail, which no sample accepts. The next
    stage's capacitors hold the residue only around 198.35 ns, and the outputs carry one that is
    100 mV off."""
    period = measure.PERIOD_S
    time = [0.0]
    for cycle in range(first, first + len(cycles)):
        start = cycle * period
        for offset in (90e-9, 96.6e-9, 97.4e-9, 196.6e-9, 197.4e-9, 197.6e-9, 198.2e-9, 198.5e-9, 198.7e-9,
                       199e-9):
            time.append(start + offset)
    time.append((first + len(cycles)) * period + 50e-9)
    table = {name: [] for name in measure.STAGE_COLUMNS + measure.NEXT_STAGE_COLUMNS}
    for name in lines or {}:
        table[name] = []
    for t in time:
        cycle = min(max(int(t // period), first), first + len(cycles) - 1)
        vin, dhi, dlo, residue, common = cycles[cycle - first]
        phase = t - cycle * period
        sampling = 96e-9 <= phase <= 98e-9
        deciding = 196e-9 <= phase <= 197.5e-9
        held = holding(phase)
        table["time"].append(t)
        table["v(vinp)"].append(0.9 + (vin / 2 if sampling else 0.3))
        table["v(vinn)"].append(0.9 - (vin / 2 if sampling else 0.3))
        table["v(dhi)"].append(1.8 * dhi if deciding else 0.9)
        table["v(dlo)"].append(1.8 * dlo if deciding else 0.9)
        table["v(voutp)"].append((common + (residue + 0.1) / 2) if held else 1.5)
        table["v(voutn)"].append((common - (residue + 0.1) / 2) if held else 0.2)

        # top plates apart by 30 mV, and each side's Cs and Cf apart by 40 or 20 mV
        top_p, top_n = (0.61, 0.58) if held else (0.9, 0.9)
        bottom_p, bottom_n = (top_p + residue / 2 + 0.3, top_n - residue / 2 + 0.3) if held else (1.7, 0.1)
        table["v(nsump)"].append(top_p)
        table["v(nsumn)"].append(top_n)
        table["v(xnnet.samplep)"].append(bottom_p + 0.02)
        table["v(xnnet.feedbackp)"].append(bottom_p - 0.02)
        table["v(xnnet.samplen)"].append(bottom_n + 0.01)
        table["v(xnnet.feedbackn)"].append(bottom_n - 0.01)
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


def test_residue_is_the_voltage_across_the_next_stage_capacitors():
    # 0.30 V across the positive side and 0.20 V across the negative side give 0.10 V
    table = stage_waveforms([(0.1, 0, 1, 0.2, 0.9)])
    plates = {"v(nsump)": 0.70, "v(xnnet.samplep)": 1.10, "v(xnnet.feedbackp)": 0.90,
              "v(nsumn)": 0.50, "v(xnnet.samplen)": 0.60, "v(xnnet.feedbackn)": 0.80}
    for index, t in enumerate(table["time"]):
        if holding(t - measure.PERIOD_S):
            for name, level in plates.items():
                table[name][index] = level
    (vin, dhi, dlo, residue, common), = measure.sample_cycles(table, 1.8, 1, 1)
    assert residue == pytest.approx(0.10, abs=1e-9)
    assert common == pytest.approx(0.9, abs=1e-9)


def test_sampling_a_cycle_early_fails():
    table = stage_waveforms([(0.1, 0, 1, 0.2, 0.9)], first=5)
    with pytest.raises(measure.MeasureError):
        measure.sample_cycles(table, 1.8, 4, 1)


def test_sampling_past_the_run_fails():
    table = stage_waveforms([(0.1, 0, 1, 0.2, 0.9)] * 2, first=1)
    with pytest.raises(measure.MeasureError):
        measure.sample_cycles(table, 1.8, 1, 3)


@pytest.mark.parametrize("column", measure.STAGE_COLUMNS + measure.NEXT_STAGE_COLUMNS)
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


def test_lines_leave_out_the_stage_and_next_stage_waveforms():
    table = stage_waveforms([(0.1, 0, 1, 0.2, 0.9)], lines={"v(xdut.hcm)": [0.61]})
    assert [name for name, _ in measure.line_levels(table, 1, 1)] == ["hcm_v"]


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


def test_settle_time_interpolates_the_entry_into_the_band():
    # an error falling linearly from 50 mV at 0 to zero at 10 ns enters a 5 mV band at 9 ns
    for step in (0.1e-9, 2e-9, 3e-9):
        time = [i * step for i in range(int(12e-9 / step) + 1)]
        values = [0.9 + 0.05 * max(0.0, 1 - t / 10e-9) for t in time]
        assert measure.settle_time(time, values, 0.0, 12e-9, 0.9, 5e-3) == pytest.approx(9e-9, abs=1e-13)


def test_settle_time_reads_a_line_from_below_alike():
    time = [i * 2e-9 for i in range(7)]
    values = [0.9 - 0.05 * max(0.0, 1 - t / 10e-9) for t in time]
    assert measure.settle_time(time, values, 0.0, 12e-9, 0.9, 5e-3) == pytest.approx(9e-9, abs=1e-13)


def test_settle_time_of_a_line_always_inside_is_zero():
    assert measure.settle_time([0.0, 1e-9, 2e-9], [0.9, 0.901, 0.9], 0.0, 2e-9, 0.9, 5e-3) == 0.0


def test_settle_time_keeps_the_last_point_when_the_window_ends_outside():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    values = [0.95, 0.95, 0.95, 0.9]
    assert measure.settle_time(time, values, 0.0, 2e-9, 0.9, 5e-3) == pytest.approx(2e-9)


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


def phase_table(settle_ns, edge_levels, line="v(xamp.cmc)"):
    """On-phases of 99 ns from 100 ns every 200 ns with the hold released 2 ns after the enable.

    The line sits at the phase's edge level from the end of the previous phase to 0.5 ns after the
    enable, then 20 mV above 0.8 V until settle_ns into the phase, then at 0.8 V."""
    time, enable, hold, current, levels = [], [], [], [], []
    step = 0.1e-9
    for i in range(int(len(settle_ns) * 200e-9 / step) + 1):
        t = i * step
        index = min(int(t // 200e-9), len(settle_ns) - 1)
        since = t - index * 200e-9 - 100e-9
        on = 0 <= since < 99e-9
        time.append(t)
        enable.append(1.8 if on else 0.0)
        hold.append(0.0 if on and since >= 2e-9 else 1.8)
        current.append(400e-6 if on else 1e-6)
        if since < 0.5e-9:
            levels.append(edge_levels[index])
        else:
            levels.append(0.82 if since < settle_ns[index] * 1e-9 else 0.8)
    return {"time": time, "v(en)": enable, "v(hold)": hold, "idd": current, line: levels}


def gap_table(first_gap, second_gap):
    """The release table's line with a hold level that ends each phase the given gap below it."""
    table = release_table(0.0, 0.0)
    table["v(hgn)"] = [0.8 - (first_gap if t < 300e-9 else second_gap) for t in table["time"]]
    return table


def test_gap_is_the_worst_phase_in_either_order_with_its_sign():
    for first, second in ((0.003, -0.007), (-0.007, 0.003)):
        gaps = measure.hold_gaps(gap_table(first, second), 1.8, [("v(ngp)", "v(hgn)")])
        assert gaps["v(ngp)"] == pytest.approx(-0.007, abs=1e-9)
    gaps = measure.hold_gaps(gap_table(0.002, 0.005), 1.8, [("v(ngp)", "v(hgn)")])
    assert gaps["v(ngp)"] == pytest.approx(0.005, abs=1e-9)


def test_gap_reads_the_end_of_the_phase():
    # a hold level that steps 10 mV only 1 ns before the enable falls is read 2.5 ns before it
    table = gap_table(0.004, 0.004)
    table["v(hgn)"] = [level - (0.01 if 198e-9 <= t < 199e-9 else 0.0) for t, level in zip(table["time"], table["v(hgn)"])]
    assert measure.hold_gaps(table, 1.8, [("v(ngp)", "v(hgn)")])["v(ngp)"] == pytest.approx(0.004, abs=1e-9)


def test_gap_needs_its_columns():
    table = gap_table(0.004, 0.004)
    with pytest.raises(measure.MeasureError):
        measure.hold_gaps(table, 1.8, [("v(ngp)", "v(absent)")])
    del table["v(en)"]
    with pytest.raises(measure.MeasureError):
        measure.hold_gaps(table, 1.8, [("v(ngp)", "v(hgn)")])


def test_drift_is_the_worst_change_at_the_enable_edge_in_either_order():
    # the first phase starts 300 mV away, which no drift may count
    for levels in ([0.5, 0.800, 0.803, 0.796], [0.5, 0.796, 0.803, 0.800]):
        table = phase_table([4.0] * 4, levels)
        drifts = measure.edge_drifts(table, 1.8, ["v(xamp.cmc)"])
        assert drifts["v(xamp.cmc)"] == pytest.approx(0.007, abs=1e-9)


def test_drift_of_three_phases_is_their_one_pair():
    table = phase_table([4.0] * 3, [0.5, 0.800, 0.8025])
    assert measure.edge_drifts(table, 1.8, ["v(xamp.cmc)"])["v(xamp.cmc)"] == pytest.approx(0.0025, abs=1e-9)


def test_drift_is_read_before_the_kick_of_the_edge():
    table = phase_table([4.0] * 3, [0.5, 0.800, 0.802])
    for index, t in enumerate(table["time"]):
        if 299.7e-9 <= t <= 300.5e-9:
            table["v(xamp.cmc)"][index] += 0.03
    assert measure.edge_drifts(table, 1.8, ["v(xamp.cmc)"])["v(xamp.cmc)"] == pytest.approx(0.002, abs=1e-9)


def test_drift_needs_three_phases():
    with pytest.raises(measure.MeasureError):
        measure.edge_drifts(phase_table([4.0] * 2, [0.5, 0.8]), 1.8, ["v(xamp.cmc)"])


def test_drift_needs_its_columns():
    table = phase_table([4.0] * 3, [0.5, 0.8, 0.8])
    with pytest.raises(measure.MeasureError):
        measure.edge_drifts(table, 1.8, ["v(absent)"])
    del table["v(en)"]
    with pytest.raises(measure.MeasureError):
        measure.edge_drifts(table, 1.8, ["v(xamp.cmc)"])


def test_labels_are_the_last_part_of_the_node():
    assert measure.line_labels(["v(hcm)", "v(xamp.vbn)"]) == {"v(hcm)": "hcm", "v(xamp.vbn)": "vbn"}
    with pytest.raises(measure.MeasureError):
        measure.line_labels(["v(hcm)", "v(xamp.hcm)"])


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


def test_main_prints_the_wake_figures(monkeypatch, tmp_path, capsys):
    table = phase_table([4.0, 9.0, 6.0, 5.0], [0.5, 0.800, 0.803, 0.796])
    table["v(hcm)"] = [0.6] * len(table["time"])
    write_waveforms(tmp_path, "wake.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure.py", "wake"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"time_ns", "first_time_ns", "release_cmc_mv", "release_hcm_mv", "drift_cmc_mv",
                            "drift_hcm_mv", "gap_cmc_mv"}
    assert float(figures["gap_cmc_mv"]) == pytest.approx(200.0, abs=0.01)
    assert float(figures["time_ns"]) == pytest.approx(9.0, abs=0.15)
    assert float(figures["first_time_ns"]) == pytest.approx(4.0, abs=0.15)
    assert float(figures["release_cmc_mv"]) == pytest.approx(20.0, abs=0.01)
    assert float(figures["drift_cmc_mv"]) == pytest.approx(7.0, abs=0.001)
    assert float(figures["drift_hcm_mv"]) == pytest.approx(0.0, abs=0.001)


def test_main_judges_no_booster_hold_level(monkeypatch, tmp_path, capsys):
    table = phase_table([4.0, 9.0, 6.0, 5.0], [0.5, 0.800, 0.803, 0.796], line="v(xamp.ngp)")
    table["v(xamp.hgn)"] = [0.9 if 1e-9 * 100 <= t < 1e-9 * 130 else 0.79 for t in table["time"]]
    write_waveforms(tmp_path, "wake.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure.py", "wake"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["time_ns"]) == pytest.approx(9.0, abs=0.15)
    assert float(figures["gap_ngp_mv"]) == pytest.approx(10.0, abs=0.01)
    assert "release_hgn_mv" not in figures


def test_main_fails_on_a_held_line_without_its_hold_level(monkeypatch, tmp_path):
    write_waveforms(tmp_path, "wake.dat", phase_table([4.0] * 3, [0.5, 0.8, 0.8]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "wake"])


def test_main_fails_on_wake_lines_with_one_label(monkeypatch, tmp_path):
    table = phase_table([4.0] * 3, [0.5, 0.8, 0.8])
    table["v(cmc)"] = table["v(xamp.cmc)"]
    write_waveforms(tmp_path, "wake.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "wake"])
