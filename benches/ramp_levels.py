#!/usr/bin/env python3
# ==============================================================================
# ramp_levels.py    ramp and range-search figures from bench waveforms
# ==============================================================================
"""Reads the waveforms that the run and trim decks write and prints figures."""

import os
import sys

import numpy as np

LEVELS = 65
UNITS = 64
WAVE_FILE = "ramp_wave.txt"
COLUMNS = ("time", "v(outp)", "v(outn)", "v(clk)", "v(rst_n)", "v(sample)",
           "v(trim_valid)", "v(cmp_sample)", "v(cmp_strobe)", "v(fault)",
           "v(tc4)", "v(tc3)", "v(tc2)", "v(tc1)", "v(tc0)", "v(refp)",
           "v(refn)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)", "i(vsup)")

# Settled levels are read this long before the edge that ends them
READ_BEFORE = 0.5e-9
# The host's sampling aperture that the hold error covers
HOLD_AFTER = 3e-9
SEARCH_DECISIONS = 6
MIN_REFERENCE = 0.1
STEP_START = 0.1


class WaveError(Exception):
    """The waveform file is missing, garbled or does not show a whole run."""


# ------------------------------------------------------------------------------
# Waveform access
# ------------------------------------------------------------------------------
def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveError(f"no waveform file {path}")
    with open(path, "rb") as handle:
        raw = handle.read()
    lines = raw.split(b"\n")
    # A file cut inside its last number still parses, so it must end whole
    if lines.pop():
        raise WaveError(f"{path}:{len(lines) + 1}: line cut short")
    header, rows = [], []
    for number, line in enumerate(lines, start=1):
        try:
            fields = line.decode("ascii").split()
        except UnicodeDecodeError:
            raise WaveError(f"{path}:{number}: not text") from None
        if number == 1:
            header = fields
            continue
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: unreadable number") from None
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise WaveError(f"{path}: missing columns {' '.join(missing)}")
    data = np.array(rows)
    if len(rows) < 100 or not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: too few or non-finite samples")
    waves = {name: data[:, column] for column, name in enumerate(header)}
    if np.any(np.diff(waves["time"]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return waves


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(waves, name, times):
    return np.interp(times, waves["time"], waves[name])


def differential(waves, times):
    return at(waves, "v(outp)", times) - at(waves, "v(outn)", times)


# ------------------------------------------------------------------------------
# Pass levels
# ------------------------------------------------------------------------------
def sampling_edges(waves, vdd):
    """Rising clock edges at which the host converts: sample was high in the cycle before."""
    rising = crossings(waves["time"], waves["v(clk)"], vdd / 2, rising=True)
    before = at(waves, "v(sample)", rising - 2e-9)
    return rising[before > vdd / 2]


def pass_levels(waves, vdd):
    edges = sampling_edges(waves, vdd)
    if len(edges) != LEVELS:
        raise WaveError(f"{len(edges)} sampled levels, expected {LEVELS}")
    return edges, differential(waves, edges)


def step_figures(levels):
    """Smallest and largest step in LSB of the ramp's own end-point line."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) != LEVELS:
        raise WaveError(f"{len(levels)} levels, expected {LEVELS}")
    full_scale = levels[-1] - levels[0]
    if full_scale <= 0:
        raise WaveError("the ramp does not rise")
    lsb = full_scale / UNITS
    steps = np.diff(levels) / lsb
    return float(steps.min()), float(steps.max()), float(full_scale)


def step_delay(waves, vdd, edges, levels):
    """Worst time from a falling clock edge to the output's first tenth of its step."""
    falling = crossings(waves["time"], waves["v(clk)"], vdd / 2, rising=False)
    time = waves["time"]
    vd = waves["v(outp)"] - waves["v(outn)"]
    worst = 0.0
    for k in range(LEVELS - 1):
        edge = falling[(falling > edges[k]) & (falling < edges[k + 1])]
        if len(edge) != 1:
            raise WaveError(f"no single falling edge between levels {k} and {k + 1}")
        # The tenth marks the switching of the cell; the load's RC settling that
        # follows is the settling budget's, not the delay's.
        start = levels[k] + STEP_START * (levels[k + 1] - levels[k])
        window = (time >= edge[0]) & (time <= edges[k + 1])
        cross = crossings(time[window], vd[window], start, rising=True)
        if len(cross) == 0:
            raise WaveError(f"step {k + 1} never reaches a tenth of its height")
        worst = max(worst, cross[0] - edge[0])
    return worst


def hold_error(waves, edges, lsb):
    """Largest movement of a level within the host's aperture after its sampling edge."""
    moved = differential(waves, edges + HOLD_AFTER) - differential(waves, edges)
    return float(np.max(np.abs(moved)) / lsb)


def common_mode(waves, edges):
    """Mean of V(OUTP) and V(OUTN) over the sampled levels."""
    return float(np.mean(at(waves, "v(outp)", edges) + at(waves, "v(outn)", edges)) / 2)


def pass_power(waves, vdd, edges):
    """Mean supply power over the pass, from its first cycle to its last sample."""
    start = edges[0] - 2 * (edges[1] - edges[0])
    window = (waves["time"] >= start) & (waves["time"] <= edges[-1])
    time = waves["time"][window]
    current = -waves["i(vsup)"][window]
    return float(vdd * np.trapezoid(current, time) / (time[-1] - time[0]))


# ------------------------------------------------------------------------------
# Range search
# ------------------------------------------------------------------------------
def decisions(waves, vdd):
    """All-off and all-on levels of each decision, read just before release and strobe."""
    releases = crossings(waves["time"], waves["v(cmp_sample)"], vdd / 2, rising=False)
    strobes = crossings(waves["time"], waves["v(cmp_strobe)"], vdd / 2, rising=True)
    pairs = []
    for release in releases:
        later = strobes[strobes > release]
        if len(later) == 0:
            break
        off = differential(waves, release - READ_BEFORE)
        on = differential(waves, later[0] - READ_BEFORE)
        pairs.append((float(off), float(on)))
    if len(pairs) != SEARCH_DECISIONS:
        raise WaveError(f"{len(pairs)} decisions, expected {SEARCH_DECISIONS}")
    return pairs


def shown_levels(waves, vdd):
    """All-off and all-on levels at the delivered code, shown just before trim_valid."""
    time = waves["time"]
    valid = crossings(time, waves["v(trim_valid)"], vdd / 2, rising=True)
    if len(valid) != 1:
        raise WaveError("no single trim_valid rise")
    rising = crossings(time, waves["v(clk)"], vdd / 2, rising=True)
    before = rising[rising < valid[0]]
    if len(before) < 3:
        raise WaveError("too few clock edges before trim_valid")
    off = differential(waves, before[-3] - READ_BEFORE)
    on = differential(waves, before[-1] - READ_BEFORE)
    return float(off), float(on)


def code_at(waves, vdd, prefix, when):
    bits = [at(waves, f"v({prefix}{bit})", when) > vdd / 2 for bit in range(5)]
    return sum(1 << bit for bit in range(5) if bits[bit])


def confirm_code(waves, vdd):
    """Trial code of the sixth, confirming decision, read at its strobe."""
    strobes = crossings(waves["time"], waves["v(cmp_strobe)"], vdd / 2, rising=True)
    if len(strobes) != SEARCH_DECISIONS:
        raise WaveError(f"{len(strobes)} strobes, expected {SEARCH_DECISIONS}")
    return code_at(waves, vdd, "t", strobes[-1])


def search_result(waves, vdd):
    """Cycles from reset release to a valid code, the code and the fault flag."""
    time = waves["time"]
    release = crossings(time, waves["v(rst_n)"], vdd / 2, rising=True)
    valid = crossings(time, waves["v(trim_valid)"], vdd / 2, rising=True)
    if len(release) != 1 or len(valid) != 1:
        raise WaveError("no single reset release and trim_valid rise")
    rising = crossings(time, waves["v(clk)"], vdd / 2, rising=True)
    cycles = int(np.count_nonzero((rising > release[0]) & (rising < valid[0])))
    end = time[-1]
    code = code_at(waves, vdd, "tc", end)
    fault = int(at(waves, "v(fault)", end) > vdd / 2)
    return cycles, code, fault


def reference(waves):
    end = waves["time"][-1]
    return float(at(waves, "v(refp)", end) - at(waves, "v(refn)", end))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def run_figures(waves, vdd):
    vref = reference(waves)
    cycles, code, fault = search_result(waves, vdd)
    search = decisions(waves, vdd)
    edges, levels = pass_levels(waves, vdd)
    step_min, step_max, full_scale = step_figures(levels)
    lsb = full_scale / UNITS
    untrimmed = search[0][1] - search[0][0]
    off, on = shown_levels(waves, vdd)
    return {
        "step_min_lsb": step_min,
        "step_max_lsb": step_max,
        "fs_excess_pct": 100 * (full_scale / vref - 1),
        "trim_cycles": cycles,
        "power_mw": 1e3 * pass_power(waves, vdd, edges),
        "fs_error_untrimmed_pct": 100 * (untrimmed / vref - 1),
        "trim_code": code,
        "confirm_code": confirm_code(waves, vdd),
        "shown_fs_excess_pct": 100 * ((on - off) / vref - 1),
        "range_fault": fault,
        "step_delay_ns": 1e9 * step_delay(waves, vdd, edges, levels),
        "hold_error_lsb": hold_error(waves, edges, lsb),
        "level0_v": float(levels[0]),
        "level64_v": float(levels[-1]),
        "common_mode_v": common_mode(waves, edges),
    }


def trim_figures(waves, vdd):
    vref = reference(waves)
    cycles, code, fault = search_result(waves, vdd)
    search = decisions(waves, vdd)
    off, on = shown_levels(waves, vdd)
    figures = {
        "level_off_v": off,
        "level_on_v": on,
        "trim_code": code,
        "confirm_code": confirm_code(waves, vdd),
        "trim_cycles": cycles,
        "range_fault": fault,
    }
    # A shorted reference (the range-fault run) has no full-scale error to give.
    if vref > MIN_REFERENCE:
        figures["fs_excess_pct"] = 100 * ((on - off) / vref - 1)
        figures["fs_error_untrimmed_pct"] = 100 * ((search[0][1] - search[0][0]) / vref - 1)
    return figures


BENCHES = {"run": run_figures, "trim": trim_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = os.environ.get("SIGNOFF_DIR", ".")
        waves = read_waves(os.path.join(folder, WAVE_FILE))
        figures = BENCHES[argv[1]](waves, vdd)
    except (KeyError, ValueError) as error:
        print(f"ramp_levels: bad environment: {error}", file=sys.stderr)
        return 1
    except WaveError as error:
        print(f"ramp_levels: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
