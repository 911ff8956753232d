#!/usr/bin/env python3
# ==============================================================================
# ramp_settle.py    output settling and in-sequence comparator threshold
# ==============================================================================
"""Characterises the loaded outputs' step response and the comparator's
threshold in the search sequence for the model of the running circuit."""

import math
import os
from dataclasses import dataclass

import numpy as np

import ramp_cells

UNITS = 64
PERIOD = 50e-9
EDGE = 100e-12
HOST_LOAD = 1e-12

# Read times after the falling clock edge. The host samples a unit step 25 ns
# after the edge that makes it, and level 0 of a pass 75 ns after the
# full-scale fall, with level 1 a period later.
UNIT_READS = (20e-9, 25e-9, 30e-9)
FALL_READS = (75e-9, 125e-9)

# A slow residue below this share of the full-scale step (0.001 LSB) is
# taken as none.
SLOW_FLOOR = 1.5e-5


class SettleError(Exception):
    """A settling or comparator run failed, or its response fits no model."""


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
@dataclass
class Settling:
    tau_fast: float
    step_delay: float
    unit_residue: float
    tau_slow: float
    slow_share: float
    tau_hold: float
    tau_float: float

    def parameters(self):
        return {"tau_fast": self.tau_fast, "step_delay": self.step_delay,
                "tau_slow": self.tau_slow, "slow_share": self.slow_share,
                "tau_hold": self.tau_hold, "tau_float": self.tau_float}


def fit_fast(times, residues):
    """Time constant and delay of exp(-(t - delay) / tau) through three residues.

    The outer two set tau and the middle one, the host's sampling instant,
    sets the delay, so the model gives that residue exactly.
    """
    early, middle, late = times
    r_early, r_middle, r_late = residues
    if not (early < middle < late):
        raise SettleError("read times out of order")
    if not (1.0 > r_early > r_middle > r_late > 0.0):
        raise SettleError(f"unit step residues {r_early:.4g}, {r_middle:.4g}, {r_late:.4g} "
                          "do not decay as one mode")
    tau = (late - early) / math.log(r_early / r_late)
    return tau, middle + tau * math.log(r_middle)


def fit_slow(times, residues, tau, delay):
    """Share and time constant of the slow mode left after the fast one.

    Returns (0, 0) when the residue at the first read is below SLOW_FLOOR.
    """
    fast = [math.exp(-(time - delay) / tau) for time in times]
    first, second = (residue - part for residue, part in zip(residues, fast))
    if abs(first) < SLOW_FLOOR:
        return 0.0, 0.0
    if first * second <= 0 or abs(second) >= abs(first):
        raise SettleError(f"full-scale residues {first:.4g}, {second:.4g} do not decay as one mode")
    tau_slow = (times[1] - times[0]) / math.log(first / second)
    return first * math.exp((times[0] - delay) / tau_slow), tau_slow


def fit_search_tau(time, residue, share, tau_slow, delay, tau_floor):
    """Fast time constant that leaves residue at time, beside the slow mode.

    The comparator can only add load, so a residue at or below what the
    pass's own time constant leaves gives that time constant.
    """
    slow = share * math.exp(-(time - delay) / tau_slow) if tau_slow > 0 else 0.0
    fast = (residue - slow) / (1.0 - share)
    if not fast < 1.0 or not math.isfinite(fast):
        raise SettleError(f"search residue {residue:.4g} is no settling")
    if fast <= math.exp(-(time - delay) / tau_floor):
        return tau_floor
    return (time - delay) / math.log(1.0 / fast)


def residues(time, value, edge, reads, before, after):
    """Share of the step from before to after still to go at edge + each read."""
    step = after - before
    if step == 0:
        raise SettleError("the step has no height")
    return [float((after - np.interp(edge + read, time, value)) / step) for read in reads]


# ------------------------------------------------------------------------------
# Settling deck
# ------------------------------------------------------------------------------
# Clock rises at 25 ns + k 50 ns. One cell is driven by a real ring unit from
# the clock generator, so that its step carries the ring's own delay, and the
# others by inverters from 100 ps edges. A unit step at mid-scale comes first.
# The full-scale fall then follows the end of a search as the pass sees it
# (all on, 100 ns off, 100 ns on, then off). Two decisions of a search close
# the run, with the comparator connected: a rise read at its strobe, while
# the top plates float, and a fall read at its release, while they are held.
UNIT_EDGE = 200.05e-9
REST_EDGE = 400.05e-9
FALL_EDGE = 700.05e-9
SEARCH_START = 1325.05e-9
RUN_END = SEARCH_START + 625e-9
GROUP_DELAY = 1.45e-9
CONTROL_DELAY = 0.4e-9


def settle_deck(header, netlist, vdd, trim_code, fraction, first_cell):
    unit_cell = (first_cell + UNITS // 2) % UNITS
    low = [(first_cell + position) % UNITS for position in range(UNITS // 2)]

    def pwl(start, edges):
        """Level from start, toggled after each edge."""
        points, level = [f"0 {start}"], start
        for edge in edges:
            level = vdd - level
            points.append(f"{edge:.5e} {vdd - level} {edge + EDGE:.5e} {level}")
        return "pwl(" + " ".join(points) + ")"

    show_off, show_on = FALL_EDGE - 4 * PERIOD, FALL_EDGE - 2 * PERIOD
    start = SEARCH_START
    rise, fall, again = start + 2.5 * PERIOD, start + 5.5 * PERIOD, start + 7.5 * PERIOD
    groups = [show_off, show_on, FALL_EDGE, rise, fall, again]
    groups = [edge + GROUP_DELAY for edge in groups]
    resets = [30e-9, show_off - 23e-9, show_off + 27e-9, FALL_EDGE - 23e-9,
              start + 52e-9, fall - 23e-9, fall + 27e-9]
    data = [160e-9, show_off - 40e-9, show_on - 40e-9, FALL_EDGE - 40e-9,
            rise - 40e-9, fall - 40e-9, again - 40e-9]
    control = [start + CONTROL_DELAY + PERIOD * cycles for cycles in (0, 2, 5, 7)]
    strobes = [start + CONTROL_DELAY + PERIOD * cycles for cycles in (4, 5, 9, 10)]
    lines = ramp_cells.deck_head("ramp settle: unit step and full-scale fall of the loaded outputs",
                                 header, netlist, vdd) + ["* trim and fraction codes"]
    for bit in range(5):
        lines.append(f"rt{bit}    t{bit}    {'vdd' if trim_code >> bit & 1 else '0'}   1k")
    for bit in range(3):
        lines.append(f"rf{bit}    f{bit}    {'vdd' if fraction >> bit & 1 else '0'}   1k")
    lines += [
        "xbias  iref  t0    t1    t2    t3    t4    vbn   vbc   vbd   vdd   0     ramp_bias",
        "",
        "* clock and one ring unit, reset and set as the ring is",
        f"vclk   clk_s 0     pulse(0 {vdd} 25n {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "rclk   clk_s clk   50",
        "xclock clk   ph1b  ph2   vdd   0     ramp_clock",
        f"vrail  rail  0     {pwl(vdd, resets)}",
        f"vrstb  rstb  0     {pwl(0, resets)}",
        f"vd     d     0     {pwl(0, data)}",
        f"vpreb  preb  0     {vdd}",
        "xunit  ring_q d 0 rail rstb 0 preb ph1b ph2 vdd 0 ramp_shift_unit",
        "",
        "* selects of the other cells, high for off",
        f"vlow   sel_low  0  {pwl(0, groups)}",
        f"vrest  sel_rest 0  {pwl(vdd, [REST_EDGE + GROUP_DELAY] + groups)}",
        "",
        "* comparator controls, connected for the two decisions at the end",
        f"venable enable 0   {pwl(0, control[:1])}",
        f"vsample sample 0   {pwl(0, control)}",
        f"vstrobe strobe 0   {pwl(0, strobes)}",
    ]
    inputs = []
    for cell in range(UNITS):
        if cell == unit_cell:
            inputs.append("ring_q")
            continue
        select = "sel_low" if cell in low else "sel_rest"
        lines.append(f"xdp{cell}  on{cell}  {select}  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15"
                     "  ad=0.2436  as=0.2436  pd=2.26  ps=2.26")
        lines.append(f"xdn{cell}  on{cell}  {select}  0    0    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15"
                     "  ad=0.1218  as=0.1218  pd=1.42  ps=1.42")
        inputs.append(f"on{cell}")
    lines += [
        "",
        "* array, loads, host load and the comparator",
        "xarray outp outn " + " ".join(inputs) + " f0 f1 f2 vbn vbc vbd vdd 0 ramp_array",
        "xload  outp  outn  vdd   0     ramp_load",
        f"cloadp outp  0     {HOST_LOAD}",
        f"cloadn outn  0     {HOST_LOAD}",
        "vrefp  refp  0     1.3",
        "vrefn  refn  0     0.3",
        "xcmp   outp  outn  refp  refn  sample strobe enable cmp_out vdd 0 ramp_comparator",
        "",
        ".option klu",
        ".save v(outp) v(outn) v(clk)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        # Against a 0.5 ns ceiling, 1 ns moved the unit residue by 1e-4 LSB and
        # the slow share by 0.4 % at tt_1v80_27C, for a fifth less CPU.
        f"tran 0.1n {RUN_END * 1e9:g}n 0 1n",
        "wrdata settle.txt v(outp) v(outn) v(clk)",
        "echo settle_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    """Columns of a wrdata file with a header line, as arrays."""
    if not os.path.isfile(path):
        raise SettleError(f"no result file {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SettleError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < 100 or not np.all(np.isfinite(data)):
        raise SettleError(f"{path}: shape {data.shape}, expected {columns} columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SettleError(f"{path}: time runs backwards")
    return data


def falling_edge(time, clock, vdd, after):
    """First falling crossing of half supply after a time."""
    above = clock > vdd / 2
    index = np.nonzero(above[:-1] & ~above[1:] & (time[1:] > after))[0]
    if len(index) == 0:
        raise SettleError(f"no falling clock edge after {after * 1e9:.1f} ns")
    i = index[0]
    return time[i] + (vdd / 2 - clock[i]) * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i])


def characterise(directory, header, netlist, vdd, trim_code, fraction, first_cell=0):
    """Fast and slow settling modes of the loaded outputs at one code."""
    ramp_cells.run_deck(directory, "settle",
                        settle_deck(header, netlist, vdd, trim_code, fraction, first_cell))
    data = read_table(os.path.join(directory, "settle.txt"), 4)
    time, vd, clock = data[:, 0], data[:, 1] - data[:, 2], data[:, 3]

    unit_edge = falling_edge(time, clock, vdd, UNIT_EDGE - 5e-9)
    before = np.interp(unit_edge - 5e-9, time, vd)
    after = np.interp(REST_EDGE - 5e-9, time, vd)
    unit = residues(time, vd, unit_edge, UNIT_READS, before, after)
    tau, delay = fit_fast(UNIT_READS, unit)

    fall_edge = falling_edge(time, clock, vdd, FALL_EDGE - 5e-9)
    top = np.interp(fall_edge - 1e-9, time, vd)
    bottom = np.interp(SEARCH_START - 26e-9, time, vd)
    fall = residues(time, vd, fall_edge, FALL_READS, top, bottom)
    share, tau_slow = fit_slow(FALL_READS, fall, tau, delay)

    # Search: a rise read at its strobe, a fall read at its release
    rise_edge = falling_edge(time, clock, vdd, SEARCH_START + 2.5 * PERIOD - 5e-9)
    strobe = SEARCH_START + 4 * PERIOD + CONTROL_DELAY - rise_edge
    on = np.interp(RUN_END - 1e-9, time, vd)
    floating = residues(time, vd, rise_edge, (strobe,), bottom, on)[0]
    hold_edge = falling_edge(time, clock, vdd, SEARCH_START + 5.5 * PERIOD - 5e-9)
    release = SEARCH_START + 7 * PERIOD + CONTROL_DELAY - hold_edge
    held = residues(time, vd, hold_edge, (release,), np.interp(hold_edge - 1e-9, time, vd), bottom)[0]
    tau_float = fit_search_tau(strobe, floating, share, tau_slow, delay, tau)
    tau_hold = fit_search_tau(release, held, share, tau_slow, delay, tau)
    return Settling(tau, delay, unit[1], tau_slow, share, tau_hold, tau_float)


# ------------------------------------------------------------------------------
# Comparator in the search sequence
# ------------------------------------------------------------------------------
@dataclass
class Threshold:
    offset: float
    slope: float
    uncertainty: float
    thresholds: tuple


def staircase_threshold(deltas, decisions, step):
    """Threshold error and its half-width from decisions at rising full-scale deltas.

    A monotonic staircase gives the midpoint between the last 0 and the first
    1. Decisions that cross back widen the half-width to cover every crossing.
    """
    deltas = np.asarray(deltas, dtype=float)
    decisions = np.asarray(decisions)
    if len(deltas) != len(decisions) or len(deltas) < 2 or np.any(np.diff(deltas) <= 0):
        raise SettleError("staircase of the wrong shape")
    if not set(decisions.tolist()) <= {0, 1}:
        raise SettleError("a decision is neither 0 nor 1")
    if np.all(decisions == 1) or np.all(decisions == 0):
        raise SettleError(f"threshold outside the staircase ({deltas[0] * 1e3:.1f} mV to "
                          f"{deltas[-1] * 1e3:.1f} mV)")
    first_high = deltas[decisions == 1].min()
    last_low = deltas[decisions == 0].max()
    centre = (first_high + last_low) / 2
    if last_low < first_high:
        return centre, (first_high - last_low) / 2
    return centre, (last_low - first_high) / 2 + step / 2


def threshold_line(pairs, swing):
    """Threshold error against the full scale of the decision before.

    pairs holds (centre, half-width) of the staircases after a decision at
    the threshold, 15 % above it and 15 % below it; swing is that 15 % in
    volts. The line passes through the mean at the threshold, and the
    uncertainty covers every staircase around the line.
    """
    if len(pairs) != 3 or not swing > 0:
        raise SettleError("three staircases and a swing are needed")
    (row, _), (high, _), (low, _) = pairs
    slope = (high - low) / (2 * swing)
    offset = float(np.mean([row, high, low]))
    uncertainty = max(abs(centre - (offset + slope * position)) + width
                      for (centre, width), position in zip(pairs, (0.0, swing, -swing)))
    return Threshold(offset, float(slope), float(uncertainty), (row, high, low))


CMP_STEP = 1e-3
CMP_SPAN = 15e-3
CMP_SWING = 0.15
CMP_START = 200e-9
CMP_OUTPUT_DELAY = 2.5e-9
CMP_CONTROL_DELAY = 0.4e-9
DECISION_CYCLES = 5


def decision_plan(threshold):
    """Full scale of every decision and whether it is a staircase step.

    Three staircases: decisions in a row, and decisions each after one at a
    full scale 15 % above or below the threshold, the swings that a search
    presents before its later decisions.
    """
    deltas = np.arange(-CMP_SPAN, CMP_SPAN + CMP_STEP / 2, CMP_STEP)
    plan = [(threshold, None)]
    plan += [(threshold + delta, ("row", delta)) for delta in deltas]
    for name, swing in (("after_high", 1 + CMP_SWING), ("after_low", 1 - CMP_SWING)):
        for delta in deltas:
            plan.append((threshold * swing, None))
            plan.append((threshold + delta, (name, delta)))
    return plan


def comparator_deck(header, netlist, vdd, vrefn, vref, r_p, r_n, plan):
    """Comparator alone, its outputs from the loads' Thevenin sources."""
    def pwl(points):
        return " ".join(f"{time:.5e} {value:.6f}" for time, value in points)

    outp, outn, sample, strobe = [(0, vdd - plan[0][0] / 2)], [(0, vdd)], [(0, 0)], [(0, 0)]
    for number, (full_scale, _) in enumerate(plan):
        start = CMP_START + number * DECISION_CYCLES * PERIOD
        half = full_scale / 2
        # Units off from the first falling edge, on from the third
        for when, p_level, n_level in ((start + PERIOD / 2, vdd - half, vdd),
                                       (start + 2.5 * PERIOD, vdd, vdd - half)):
            at = when + CMP_OUTPUT_DELAY
            outp += [(at, outp[-1][1]), (at + EDGE, p_level)]
            outn += [(at, outn[-1][1]), (at + EDGE, n_level)]
        for wave, rise, fall in ((sample, start, start + 2 * PERIOD),
                                 (strobe, start + 4 * PERIOD, start + 5 * PERIOD)):
            for when, level in ((rise, vdd), (fall, 0)):
                at = when + CMP_CONTROL_DELAY
                wave += [(at, wave[-1][1]), (at + EDGE, level)]
    end = CMP_START + len(plan) * DECISION_CYCLES * PERIOD
    lines = [
        "ramp comparator: threshold in the search sequence",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd    vdd   0     {vdd}",
        f"vrefp  refp_s 0    {vrefn + vref}",
        "rrefp  refp_s refp 200",
        f"vrefn  refn_s 0    {vrefn}",
        "rrefn  refn_s refn 200",
        "",
        "* outputs behind the loads, with the host load and the array's own",
        f"voutp  outp_s 0    pwl({pwl(outp)})",
        f"routp  outp_s outp {r_p:.2f}",
        f"coutp  outp  0     {HOST_LOAD + 0.15e-12}",
        f"voutn  outn_s 0    pwl({pwl(outn)})",
        f"routn  outn_s outn {r_n:.2f}",
        f"coutn  outn  0     {HOST_LOAD + 0.15e-12}",
        "",
        f"vsample sample 0   pwl({pwl(sample)})",
        f"vstrobe strobe 0   pwl({pwl(strobe)})",
        f"venable enable 0   {vdd}",
        "xcmp   outp  outn  refp  refn  sample strobe enable cmp_out vdd 0 ramp_comparator",
        "",
        ".option klu",
        ".save v(cmp_out)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        # A 2 ns ceiling widened the uncertainty from 0.5 mV to 5.2 mV at
        # ff_1v98_85C, and 0.5 ns gave the thresholds of 1 ns at ss_1v62_m40C.
        f"tran 0.1n {end * 1e9:g}n 0 1n",
        "wrdata comparator.txt v(cmp_out)",
        "echo comparator_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_error(directory, header, netlist, vdd, vrefn, vref, r_p, r_n, threshold=1.031):
    """Threshold error referred to full scale, its slope against the full scale
    of the decision before, and its uncertainty."""
    target = threshold * vref
    plan = decision_plan(target)
    ramp_cells.run_deck(directory, "comparator",
                        comparator_deck(header, netlist, vdd, vrefn, vref, r_p, r_n, plan))
    data = read_table(os.path.join(directory, "comparator.txt"), 2)
    staircases = {}
    for number, (_, step) in enumerate(plan):
        if step is None:
            continue
        # Read just before the next decision's first edge
        when = CMP_START + (number + 1) * DECISION_CYCLES * PERIOD - 1e-9
        decision = int(np.interp(when, data[:, 0], data[:, 1]) > vdd / 2)
        staircases.setdefault(step[0], []).append((step[1], decision))
    pairs = []
    for name in ("row", "after_high", "after_low"):
        deltas, decisions = zip(*staircases[name])
        pairs.append(staircase_threshold(deltas, decisions, CMP_STEP))
    return threshold_line(pairs, CMP_SWING * target)
