"""Figures that the stage benches compute from ngspice data files."""

import math
import os
import sys

LSB_V = 1.2 / 1024
VREF_V = 0.6
UNMEASURED = 1e8  # the decks fill a vector with 1e9 before measuring into it


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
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
            if not math.isfinite(value) or abs(value) >= UNMEASURED:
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


def stage_cycles(table, vdd):
    """Cycles from the stage data file: one row a cycle with vin, dhi, dlo and the residue."""
    for name in ("vin", "dhi", "dlo", "res"):
        if name not in table:
            raise MeasureError(f"column {name} missing")
    return [(vin, logic_level(hi, vdd), logic_level(lo, vdd), res)
            for vin, hi, lo, res in zip(table["vin"], table["dhi"], table["dlo"], table["res"])]


# WAKE

def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, interpolated."""
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1] - level, values[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    return found


def settle_time(time, values, start, stop, level, band):
    """Time from start until values stay within level +- band up to stop."""
    last = start
    for t, v in zip(time, values):
        if start <= t <= stop and abs(v - level) > band:
            last = t
    return last - start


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


def value_at(time, values, moment):
    for i in range(1, len(time)):
        if time[i] >= moment:
            share = (moment - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    raise MeasureError("moment past the end of the run")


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


def main(argv):
    if len(argv) < 2 or argv[1] not in ("stage", "supply", "startup_stage", "wake"):
        raise MeasureError("usage: measure.py stage|supply|startup_stage|wake")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"SIGNOFF_VDD is missing or garbled: {error}") from error
    if argv[1] in ("stage", "supply", "startup_stage"):
        errors = residue_errors(stage_cycles(read_table(os.path.join(folder, argv[1] + ".dat")), vdd))
        print(f"recon_error_lsb = {max(e[0] for e in errors):.4f}")
        print(f"error_mv = {max(e[1] for e in errors):.4f}")
        print(f"cycles = {len(errors)}")
    else:
        table = read_table(os.path.join(folder, "wake.dat"))
        lines = [name for name in table if name not in ("time", "idd", "v(en)", "v(hold)")]
        times = wake_times(table, vdd, lines)
        print(f"time_ns = {max(times) * 1e9:.3f}")
        errors = release_errors(table, vdd, lines)
        for name, error in errors.items():
            label = name.replace("v(", "").replace(")", "").split(".")[-1]
            print(f"release_{label}_mv = {error * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
