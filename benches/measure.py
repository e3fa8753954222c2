"""Figures that the stage benches compute from ngspice data files."""

import bisect
import math
import os
import sys

LSB_V = 1.2 / 1024
VREF_V = 0.6
VCM_V = 0.9
UNMEASURED = 1e8  # no waveform of these benches comes near it

# CYCLE TIMING
PERIOD_S = 200e-9
SAMPLE_S = 97e-9  # phi1e falls
DECIDE_S = 197e-9
# The residue is read across the next stage's capacitors, after their top plates opened at 198.0 ns
# and before their bottom plates open at 198.5 ns. That is the charge the next stage converts.
RESIDUE_S = 198.35e-9

# First converted cycle and number of cycles, as each deck lays out its input
WINDOWS = {
    "stage": (1, 24),
    "supply": (1, 24),
    "startup_stage": (11, 3),
    "startup_stage_slow": (55, 3),
}

STAGE_COLUMNS = ("time", "v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)", "v(dhi)", "v(dlo)")

# Top plates of the next stage, then the bottom plates of its Cs and Cf on each side
NEXT_STAGE_COLUMNS = ("v(nsump)", "v(nsumn)", "v(xnnet.samplep)", "v(xnnet.samplen)",
                      "v(xnnet.feedbackp)", "v(xnnet.feedbackn)")


class MeasureError(Exception):
    pass


def read_table(path, unmeasured=UNMEASURED):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A value at or beyond unmeasured counts as not measured; None takes every finite value."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        for name, value in zip(names, values):
            if not math.isfinite(value) or (unmeasured is not None and abs(value) >= unmeasured):
                raise MeasureError(f"{path}:{number}: {name} was not measured")
            columns[name].append(value)
    return columns


# RESIDUE

def code_of(dhi, dlo):
    return int(dhi) + int(dlo) - 1


def residue_errors(cycles):
    """Per cycle: (reconstruction error in LSB, residue error in mV).

    Each cycle is (vin, dhi, dlo, residue) with differential volts.  The residue error is taken
    against 2*vin - D*Vref; the reconstruction error is the input rebuilt from code and residue
    against the sampled input."""
    if not cycles:
        raise MeasureError("no cycles")
    results = []
    for vin, dhi, dlo, residue in cycles:
        if dhi not in (0, 1) or dlo not in (0, 1):
            raise MeasureError(f"decision not a logic level: {dhi}, {dlo}")
        code = code_of(dhi, dlo)
        rebuilt = (residue + code * VREF_V) / 2
        results.append((abs(rebuilt - vin) / LSB_V, abs(residue - (2 * vin - code * VREF_V)) * 1e3))
    return results


def logic_level(value, vdd):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise MeasureError(f"decision at {value:.3f} V is no logic level")


def value_at(time, values, moment):
    """values at moment, interpolated linearly between the two points around it."""
    if not time or moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment * 1e9:.1f} ns is outside the simulated time")
    index = bisect.bisect_left(time, moment)
    if time[index] == moment:
        return values[index]
    before, after = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - before) / (after - before)


def check_time(time):
    for earlier, later in zip(time, time[1:]):
        if later <= earlier:
            raise MeasureError(f"time does not increase after {earlier * 1e9:.3f} ns")


def sample_cycles(table, vdd, first, count):
    """Per converted cycle: (vin, dhi, dlo, residue, output common mode) from the stage waveforms.

    vin is taken as phi1e falls and the decisions 1 ns before phi2e falls. The residue is the
    differential voltage held across the next stage's capacitors, and the output common mode is
    read at the same moment."""
    for name in STAGE_COLUMNS + NEXT_STAGE_COLUMNS:
        if name not in table:
            raise MeasureError(f"column {name} missing")
    if count < 1:
        raise MeasureError("no cycles")
    time = table["time"]
    check_time(time)

    def at(name, moment):
        return value_at(time, table[name], moment)

    cycles = []
    for cycle in range(first, first + count):
        start = cycle * PERIOD_S
        sample, decide, read = start + SAMPLE_S, start + DECIDE_S, start + RESIDUE_S
        vin = at("v(vinp)", sample) - at("v(vinn)", sample)
        dhi = logic_level(at("v(dhi)", decide), vdd)
        dlo = logic_level(at("v(dlo)", decide), vdd)

        # Cs equals Cf, so the mean of their bottom plates stands for both
        positive = (at("v(xnnet.samplep)", read) + at("v(xnnet.feedbackp)", read)) / 2 - at("v(nsump)", read)
        negative = (at("v(xnnet.samplen)", read) + at("v(xnnet.feedbackn)", read)) / 2 - at("v(nsumn)", read)
        common = (at("v(voutp)", read) + at("v(voutn)", read)) / 2
        cycles.append((vin, dhi, dlo, positive - negative, common))
    return cycles


def common_mode_error_mv(cycles):
    """Worst distance of the output common mode from vcm, in mV."""
    if not cycles:
        raise MeasureError("no cycles")
    return max(abs(cycle[4] - VCM_V) for cycle in cycles) * 1e3


# HELD LINES

def line_label(column):
    """Label of a saved node: v(xdut.xamp.hgn) gives hgn."""
    if not (column.startswith("v(") and column.endswith(")")) or len(column) < 4:
        raise MeasureError(f"column {column} is no node voltage")
    return column[2:-1].split(".")[-1]


def line_labels(columns):
    """Label of each column, which no two columns may share."""
    labels = {column: line_label(column) for column in columns}
    if len(set(labels.values())) != len(labels):
        raise MeasureError("two saved lines give the same label")
    return labels


def line_name(column):
    """Figure name of a saved node: v(xdut.xamp.hgn) gives hgn_v."""
    return line_label(column) + "_v"


def line_levels(table, first, count):
    """Every column beyond the stage and next-stage waveforms, as (figure name, value at each
    sampling moment)."""
    time = table.get("time")
    if time is None:
        raise MeasureError("time column missing")
    check_time(time)
    moments = [cycle * PERIOD_S + SAMPLE_S for cycle in range(first, first + count)]
    levels = []
    for column in table:
        if column in STAGE_COLUMNS or column in NEXT_STAGE_COLUMNS:
            continue
        levels.append((line_name(column), [value_at(time, table[column], moment) for moment in moments]))
    names = [name for name, _ in levels]
    if len(set(names)) != len(names):
        raise MeasureError("two saved lines give the same figure name")
    return levels


# WAKE

# Each held line and the replica level that holds it while the opamp is off
HOLDS = {"pgp": "hgp", "pgn": "hgp", "ngp": "hgn", "ngn": "hgn", "cmc": "hcm"}
# hold levels saved for the gaps alone: the wake judges the booster outputs that they hold
GAP_ONLY = ("hgp", "hgn")


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, interpolated."""
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1] - level, values[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    return found


def settle_time(time, values, start, stop, level, band):
    """Time from start until values stay within level +- band up to stop.

    The entry into the band is interpolated between the last point outside it and the next one, so
    the figure does not move with the simulator's step."""
    last = None
    for index, (t, v) in enumerate(zip(time, values)):
        if start <= t <= stop and abs(v - level) > band:
            last = index
    if last is None:
        return 0.0
    following = last + 1
    if following >= len(time) or time[following] > stop:
        return time[last] - start
    outside = abs(values[last] - level) - band
    inside = abs(values[following] - level) - band
    share = outside / (outside - inside)
    return time[last] + (time[following] - time[last]) * share - start


def wake_times(table, vdd, lines, current="idd", enable="v(en)", settle_window=20e-9,
               current_share=0.05, line_band=5e-3, end_margin=2.5e-9):
    """Worst wake time of each on-phase: the later of the supply current within its share of the
    on value and every held line within its band, each held to the end of the phase."""
    time = table.get("time")
    if time is None or current not in table or enable not in table:
        raise MeasureError("time, current or enable column missing")
    for name in lines:
        if name not in table:
            raise MeasureError(f"column {name} missing")
    results = []
    for rise, fall in on_phases(time, table[enable], vdd):
        # the outputs are reset 1.5 ns before the enable falls, so each phase is judged up to
        # end_margin before that edge
        stop = fall - end_margin
        window = [i for i, t in enumerate(time) if stop - settle_window <= t <= stop]
        if len(window) < 2:
            raise MeasureError("on-phase too short to settle")
        on_current = sum(table[current][i] for i in window) / len(window)
        worst = settle_time(time, table[current], rise, stop, on_current, abs(on_current) * current_share)
        for name in lines:
            final = table[name][window[-1]]
            worst = max(worst, settle_time(time, table[name], rise, stop, final, line_band))
        results.append(worst)
    return results


def on_phases(time, enable, vdd):
    rises = crossings(time, enable, vdd / 2, rising=True)
    falls = crossings(time, enable, vdd / 2, rising=False)
    phases = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after:
            phases.append((rise, after[0]))
    if not phases:
        raise MeasureError("no complete on-phase")
    return phases


def release_errors(table, vdd, lines, enable="v(en)", hold="v(hold)", end_margin=2.5e-9):
    """Worst error of each held line at its release against its level at the end of the phase."""
    time = table.get("time")
    if time is None or enable not in table or hold not in table:
        raise MeasureError("time, enable or hold column missing")
    releases = crossings(time, table[hold], vdd / 2, rising=False)
    worst = {}
    for rise, fall in on_phases(time, table[enable], vdd):
        inside = [moment for moment in releases if rise < moment < fall]
        if not inside:
            raise MeasureError("no hold release inside an on-phase")
        for name in lines:
            if name not in table:
                raise MeasureError(f"column {name} missing")
            error = abs(value_at(time, table[name], inside[0])
                        - value_at(time, table[name], fall - end_margin))
            worst[name] = max(worst.get(name, 0.0), error)
    return worst


def hold_gaps(table, vdd, pairs, enable="v(en)", end_margin=2.5e-9):
    """Worst signed gap of each held line to its hold level at the end of each on-phase, as
    {line: line minus hold}, read where release_errors reads the line's final level."""
    time = table.get("time")
    if time is None or enable not in table:
        raise MeasureError("time or enable column missing")
    for line, hold in pairs:
        if line not in table or hold not in table:
            raise MeasureError(f"column {line if line not in table else hold} missing")
    worst = {}
    for _, fall in on_phases(time, table[enable], vdd):
        moment = fall - end_margin
        for line, hold in pairs:
            gap = value_at(time, table[line], moment) - value_at(time, table[hold], moment)
            if line not in worst or abs(gap) > abs(worst[line]):
                worst[line] = gap
    return worst


def edge_drifts(table, vdd, lines, enable="v(en)", before=1e-9):
    """Worst change of each held line's level at the enable's rising edge between consecutive
    on-phases.

    Each level is read before the edge, whose own kick would move with the simulator's step. The
    first on-phase starts from the bench's initial state, so the pairs begin with the second and
    third."""
    time = table.get("time")
    if time is None or enable not in table:
        raise MeasureError("time or enable column missing")
    for name in lines:
        if name not in table:
            raise MeasureError(f"column {name} missing")
    check_time(time)
    rises = [rise for rise, _ in on_phases(time, table[enable], vdd)]
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} on-phases, the drift needs at least 3")
    worst = {}
    for name in lines:
        levels = [value_at(time, table[name], rise - before) for rise in rises[1:]]
        worst[name] = max(abs(later - earlier) for earlier, later in zip(levels, levels[1:]))
    return worst


def main(argv):
    known = list(WINDOWS) + ["wake"]
    if len(argv) < 2 or argv[1] not in known:
        raise MeasureError("usage: measure.py " + "|".join(known))
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"SIGNOFF_VDD is missing or garbled: {error}") from error

    if argv[1] == "wake":
        table = read_table(os.path.join(folder, "wake.dat"))
        saved = [name for name in table if name not in ("time", "idd", "v(en)", "v(hold)")]
        labels = line_labels(saved)
        lines = [name for name in saved if labels[name] not in GAP_ONLY]
        times = wake_times(table, vdd, lines)
        print(f"time_ns = {max(times) * 1e9:.3f}")
        print(f"first_time_ns = {times[0] * 1e9:.3f}")
        for name, error in release_errors(table, vdd, lines).items():
            print(f"release_{labels[name]}_mv = {error * 1e3:.3f}")
        for name, drift in edge_drifts(table, vdd, lines).items():
            print(f"drift_{labels[name]}_mv = {drift * 1e3:.3f}")
        columns = {label: name for name, label in labels.items()}
        pairs = []
        for label, name in columns.items():
            if label in HOLDS:
                if HOLDS[label] not in columns:
                    raise MeasureError(f"{name} is saved without its hold level {HOLDS[label]}")
                pairs.append((name, columns[HOLDS[label]]))
        for name, gap in hold_gaps(table, vdd, pairs).items():
            print(f"gap_{labels[name]}_mv = {gap * 1e3:.3f}")
        return 0

    first, count = WINDOWS[argv[1]]
    table = read_table(os.path.join(folder, argv[1] + ".dat"))
    cycles = sample_cycles(table, vdd, first, count)
    levels = line_levels(table, first, count)
    errors = residue_errors([cycle[:4] for cycle in cycles])
    print(f"recon_error_lsb = {max(e[0] for e in errors):.4f}")
    print(f"error_mv = {max(e[1] for e in errors):.4f}")
    print(f"out_cm_mv = {common_mode_error_mv(cycles):.3f}")
    print(f"cycles = {len(errors)}")
    for name, values in levels:
        for value in values:
            print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
