# ==============================================================================
# test_agree.py    known-answer tests of the agreement figures
# ==============================================================================
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import agree  # noqa: E402
import model  # noqa: E402
import ramp_cells  # noqa: E402
import ramp_levels as rl  # noqa: E402
import ramp_settle as rs  # noqa: E402
from test_ramp_levels import PERIOD, VDD, ideal_levels, synthetic_run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TAU = 6.5e-9
DELAY = 1.5e-9


# ------------------------------------------------------------------------------
# Settling fits
# ------------------------------------------------------------------------------
def first_order(times, tau=TAU, delay=DELAY):
    return [math.exp(-(time - delay) / tau) for time in times]


@pytest.mark.parametrize("tau, delay", [(6.5e-9, 1.5e-9), (13e-9, 3e-9), (4e-9, 0.0)])
def test_fast_fit_known_answer(tau, delay):
    fitted_tau, fitted_delay = rs.fit_fast(rs.UNIT_READS, first_order(rs.UNIT_READS, tau, delay))
    assert fitted_tau == pytest.approx(tau, rel=1e-9)
    assert fitted_delay == pytest.approx(delay, abs=1e-15)


def test_fast_fit_gives_the_sampled_residue():
    values = [0.08, 0.03, 0.012]
    tau, delay = rs.fit_fast(rs.UNIT_READS, values)
    assert math.exp(-(rs.UNIT_READS[1] - delay) / tau) == pytest.approx(0.03, rel=1e-12)


@pytest.mark.parametrize("values", [[0.01, 0.03, 0.08], [0.05, 0.05, 0.05], [1.2, 0.5, 0.1],
                                    [0.08, 0.03, -0.01], [0.08, 0.09, 0.01]])
def test_fast_fit_refuses_a_response_that_is_not_one_decay(values):
    with pytest.raises(rs.SettleError):
        rs.fit_fast(rs.UNIT_READS, values)


def test_fast_fit_refuses_times_out_of_order():
    with pytest.raises(rs.SettleError):
        rs.fit_fast((30e-9, 25e-9, 20e-9), [0.08, 0.03, 0.012])


@pytest.mark.parametrize("share, tau_slow", [(0.006, 20e-9), (0.002, 60e-9), (-0.004, 30e-9)])
def test_slow_fit_known_answer(share, tau_slow):
    values = [fast + share * math.exp(-(time - DELAY) / tau_slow)
              for time, fast in zip(rs.FALL_READS, first_order(rs.FALL_READS))]
    fitted_share, fitted_tau = rs.fit_slow(rs.FALL_READS, values, TAU, DELAY)
    assert fitted_share == pytest.approx(share, rel=1e-9)
    assert fitted_tau == pytest.approx(tau_slow, rel=1e-9)


def test_slow_fit_below_the_floor_is_none():
    values = [fast + 1e-6 for fast in first_order(rs.FALL_READS)]
    assert rs.fit_slow(rs.FALL_READS, values, TAU, DELAY) == (0.0, 0.0)


@pytest.mark.parametrize("slow", [(1e-3, -1e-3, 0.0), (1e-4, 2e-4, 0.0)])
def test_slow_fit_refuses_a_tail_that_does_not_decay(slow):
    values = [fast + part for fast, part in zip(first_order(rs.FALL_READS), slow)]
    with pytest.raises(rs.SettleError):
        rs.fit_slow(rs.FALL_READS, values, TAU, DELAY)


@pytest.mark.parametrize("tau", [9e-9, 12e-9, 20e-9])
def test_search_tau_known_answer(tau):
    time, share, tau_slow = 75e-9, 0.006, 20e-9
    residue = (1 - share) * math.exp(-(time - DELAY) / tau) + share * math.exp(-(time - DELAY) / tau_slow)
    assert rs.fit_search_tau(time, residue, share, tau_slow, DELAY, TAU) == pytest.approx(tau, rel=1e-9)


def test_search_tau_is_never_below_the_pass():
    assert rs.fit_search_tau(75e-9, -1e-4, 0.006, 20e-9, DELAY, TAU) == TAU
    assert rs.fit_search_tau(75e-9, 0.0, 0.0, 0.0, DELAY, TAU) == TAU


@pytest.mark.parametrize("residue", [1.2, float("nan")])
def test_search_tau_refuses_no_settling(residue):
    with pytest.raises(rs.SettleError):
        rs.fit_search_tau(75e-9, residue, 0.006, 20e-9, DELAY, TAU)


def test_residues_of_a_falling_step():
    time = np.linspace(0, 200e-9, 2001)
    value = np.where(time < 10e-9, 1.0, np.exp(-(time - 10e-9) / 10e-9))
    got = rs.residues(time, value, 10e-9, (10e-9, 20e-9), before=1.0, after=0.0)
    assert got == pytest.approx([math.exp(-1), math.exp(-2)], rel=1e-3)


def test_residues_of_a_rising_step_are_positive():
    time = np.linspace(0, 200e-9, 2001)
    value = np.where(time < 10e-9, 0.2, 0.5 - 0.3 * np.exp(-(time - 10e-9) / 10e-9))
    got = rs.residues(time, value, 10e-9, (10e-9,), before=0.2, after=0.5)
    assert got[0] == pytest.approx(math.exp(-1), rel=1e-3)


def test_residues_of_no_step_fail():
    time = np.linspace(0, 1e-7, 11)
    with pytest.raises(rs.SettleError):
        rs.residues(time, np.ones(11), 0.0, (1e-8,), before=1.0, after=1.0)


def test_falling_edge_interpolated():
    time = np.linspace(0, 100e-9, 1001)
    clock = np.where((time > 25e-9) & (time < 50e-9), VDD, 0.0)
    assert rs.falling_edge(time, clock, VDD, 30e-9) == pytest.approx(49.95e-9, abs=0.06e-9)
    with pytest.raises(rs.SettleError):
        rs.falling_edge(time, clock, VDD, 60e-9)


def test_settle_table_must_be_whole(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("time v(outp)\n0 1\n1e-9 x\n")
    with pytest.raises(rs.SettleError):
        rs.read_table(str(path), 2)
    with pytest.raises(rs.SettleError):
        rs.read_table(str(tmp_path / "missing.txt"), 2)


# ------------------------------------------------------------------------------
# Comparator threshold
# ------------------------------------------------------------------------------
DELTAS = np.arange(-5, 6) * 1e-3


def test_monotonic_staircase_threshold():
    decisions = (DELTAS >= 2e-3).astype(int)
    centre, width = rs.staircase_threshold(DELTAS, decisions, 1e-3)
    assert centre == pytest.approx(1.5e-3, abs=1e-12)
    assert width == pytest.approx(0.5e-3, abs=1e-12)


def test_negative_threshold_keeps_its_sign():
    decisions = (DELTAS >= -3e-3).astype(int)
    centre, _ = rs.staircase_threshold(DELTAS, decisions, 1e-3)
    assert centre == pytest.approx(-3.5e-3, abs=1e-12)


def test_staircase_that_crosses_back_widens():
    decisions = (DELTAS >= 0).astype(int)
    decisions[DELTAS == 2e-3] = 0
    centre, width = rs.staircase_threshold(DELTAS, decisions, 1e-3)
    assert centre == pytest.approx(1e-3, abs=1e-12)
    assert width == pytest.approx(1.5e-3, abs=1e-12)


@pytest.mark.parametrize("value", [0, 1])
def test_threshold_outside_the_staircase_fails(value):
    with pytest.raises(rs.SettleError):
        rs.staircase_threshold(DELTAS, np.full(len(DELTAS), value), 1e-3)


def test_garbled_staircase_fails():
    with pytest.raises(rs.SettleError):
        rs.staircase_threshold(DELTAS, [0, 1], 1e-3)
    with pytest.raises(rs.SettleError):
        rs.staircase_threshold(DELTAS[::-1], (DELTAS >= 0).astype(int), 1e-3)
    with pytest.raises(rs.SettleError):
        rs.staircase_threshold(DELTAS, np.full(len(DELTAS), 2), 1e-3)


def test_threshold_line_known_answer():
    line = rs.threshold_line([(7.5e-3, 0.5e-3), (9.5e-3, 0.5e-3), (5.5e-3, 0.5e-3)], 0.155)
    assert line.offset == pytest.approx(7.5e-3, abs=1e-12)
    assert line.slope == pytest.approx(4e-3 / 0.31, rel=1e-9)
    assert line.uncertainty == pytest.approx(0.5e-3, abs=1e-12)


@pytest.mark.parametrize("high, low", [(3e-3, -1e-3), (-1e-3, 3e-3)])
def test_threshold_slope_keeps_its_sign(high, low):
    line = rs.threshold_line([(1e-3, 0.5e-3), (high, 0.5e-3), (low, 0.5e-3)], 0.1)
    assert line.slope == pytest.approx((high - low) / 0.2, rel=1e-9)
    assert line.offset == pytest.approx(1e-3, abs=1e-12)


def test_row_off_the_line_widens_the_uncertainty():
    line = rs.threshold_line([(3e-3, 0.5e-3), (0.0, 0.5e-3), (0.0, 0.5e-3)], 0.1)
    assert line.offset == pytest.approx(1e-3, abs=1e-12)
    assert line.uncertainty == pytest.approx(2.5e-3, abs=1e-12)


def test_threshold_line_needs_three_staircases():
    with pytest.raises(rs.SettleError):
        rs.threshold_line([(1e-3, 0.5e-3), (2e-3, 0.5e-3)], 0.1)
    with pytest.raises(rs.SettleError):
        rs.threshold_line([(1e-3, 0.5e-3)] * 3, 0.0)


def test_decision_plan_shape():
    plan = rs.decision_plan(1.031)
    steps = [step for _, step in plan if step is not None]
    per_staircase = len(np.arange(-rs.CMP_SPAN, rs.CMP_SPAN + rs.CMP_STEP / 2, rs.CMP_STEP))
    assert len(steps) == 3 * per_staircase
    assert len(plan) == 1 + 5 * per_staircase
    row = [delta for name, delta in steps if name == "row"]
    assert row[0] == pytest.approx(-rs.CMP_SPAN) and row[-1] == pytest.approx(rs.CMP_SPAN)
    swings = [level for level, step in plan[1 + per_staircase:] if step is None]
    assert max(swings) == pytest.approx(1.031 * 1.15) and min(swings) == pytest.approx(1.031 * 0.85)


def test_comparator_deck_strobes_once_a_decision():
    plan = rs.decision_plan(1.031)[:4]
    deck = rs.comparator_deck("h.spice", "n.spice", VDD, 0.3, 1.0, 5000.0, 5000.0, plan)
    line = next(text for text in deck.splitlines() if text.startswith("vstrobe"))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) >= 0)
    assert np.count_nonzero(np.diff(levels) > 0) == len(plan)


# ------------------------------------------------------------------------------
# Search decisions
# ------------------------------------------------------------------------------
def with_decisions(waves, decisions):
    """cmp_out latched 2 ns after each strobe."""
    strobes = rl.crossings(waves["time"], waves["v(cmp_strobe)"], VDD / 2, rising=True)
    out = np.zeros_like(waves["time"])
    for strobe, decision in zip(strobes, decisions):
        out[waves["time"] >= strobe + 2e-9] = VDD * decision
    waves["v(cmp_out)"] = out
    return waves


def test_circuit_strobes_known_answer():
    decisions = (1, 0, 0, 1, 1, 1)
    waves = with_decisions(synthetic_run(ideal_levels()), decisions)
    strobes = agree.circuit_strobes(waves, VDD)
    full_scales = np.linspace(1.07, 1.03, 6)
    assert [trial for trial, _, _ in strobes] == [16, 8, 12, 14, 13, 13]
    assert [decision for _, _, decision in strobes] == list(decisions)
    for (_, margin, _), full_scale in zip(strobes, full_scales):
        assert margin == pytest.approx(full_scale - 1.031, abs=1e-9)


def test_circuit_strobes_take_the_decision_of_their_own_strobe():
    decisions = (0, 1, 0, 1, 0, 1)
    waves = with_decisions(synthetic_run(ideal_levels()), decisions)
    assert [decision for _, _, decision in agree.circuit_strobes(waves, VDD)] == list(decisions)


def test_decision_wave_must_match_the_run(tmp_path):
    time = np.linspace(0, 1e-6, 200)
    path = tmp_path / "cmp.txt"
    np.savetxt(path, np.column_stack((time, np.zeros(200))), header="time v(cmp_out)", comments="")
    assert len(agree.read_decision_wave(str(path), time)) == 200
    with pytest.raises(rl.WaveError):
        agree.read_decision_wave(str(path), time[:-1])
    with pytest.raises(rl.WaveError):
        agree.read_decision_wave(str(path), time * 1.01)
    with pytest.raises(rl.WaveError):
        agree.read_decision_wave(str(tmp_path / "missing.txt"), time)


STROBE_LOG = """trim_code = 13
strobe 1 16 6.1e-02 1
strobe 2 8 -7.8e-02 0
strobe 3 12 -8.4e-03 0
strobe 4 14 2.6e-02 1
strobe 5 13 9.1e-03 1
strobe 6 13 9.1e-03 1
"""


def test_model_strobes_known_answer(tmp_path):
    path = tmp_path / "model.log"
    path.write_text(STROBE_LOG)
    strobes = agree.model_strobes(str(path))
    assert strobes[1] == (8, pytest.approx(-0.078), 0)
    assert [trial for trial, _, _ in strobes] == [16, 8, 12, 14, 13, 13]


@pytest.mark.parametrize("text", [
    STROBE_LOG.replace("strobe 6 13 9.1e-03 1\n", ""),
    STROBE_LOG.replace("strobe 3 12 -8.4e-03 0", "strobe 3 12 nan 0"),
    STROBE_LOG.replace("strobe 4 14 2.6e-02 1", "strobe 4 14 2.6e-02"),
    STROBE_LOG.replace("strobe 5 13 9.1e-03 1", "strobe 5 13 9.1e-03 2"),
    STROBE_LOG.replace("strobe 2 8", "strobe 3 8"),
])
def test_garbled_model_strobes_fail(tmp_path, text):
    path = tmp_path / "model.log"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        agree.model_strobes(str(path))


# ------------------------------------------------------------------------------
# Code agreement
# ------------------------------------------------------------------------------
CIRCUIT = [(16, 0.064, 1), (8, -0.077, 0), (12, -0.007, 0), (14, 0.028, 1), (13, 0.011, 1),
           (13, 0.011, 1)]


def split_at(strobes, number, decision):
    changed = list(strobes)
    trial, margin, _ = changed[number - 1]
    changed[number - 1] = (trial, margin, decision)
    return changed


OFFSETS = [0.0] * 6


def test_equal_searches_agree():
    assert agree.code_mismatches(CIRCUIT, CIRCUIT, 13, 13, OFFSETS, 2e-3) == (0, 0)


def test_split_beyond_the_uncertainty_fails():
    predicted = split_at(CIRCUIT, 3, 1)
    assert agree.code_mismatches(CIRCUIT, predicted, 13, 12, OFFSETS, 2e-3) == (1, 3)


def test_split_within_the_uncertainty_is_excused():
    predicted = split_at(CIRCUIT, 3, 1)
    assert agree.code_mismatches(CIRCUIT, predicted, 13, 12, OFFSETS, 8e-3) == (0, 3)


@pytest.mark.parametrize("offset, failures", [(-0.005, 0), (0.005, 1)])
def test_split_is_judged_from_the_threshold_error(offset, failures):
    predicted = split_at(CIRCUIT, 3, 1)
    offsets = [0.0, 0.0, offset, 0.0, 0.0, 0.0]
    assert agree.code_mismatches(CIRCUIT, predicted, 13, 12, offsets, 3e-3) == (failures, 3)


def test_first_split_decides():
    predicted = split_at(split_at(CIRCUIT, 5, 0), 2, 1)
    assert agree.code_mismatches(CIRCUIT, predicted, 13, 12, OFFSETS, 2e-3) == (1, 2)


@pytest.mark.parametrize("predicted, codes, offsets, uncertainty", [
    (CIRCUIT[:5], (13, 13), OFFSETS, 2e-3),
    ([(15, 0.064, 1)] + CIRCUIT[1:], (13, 13), OFFSETS, 2e-3),
    (CIRCUIT, (13, 14), OFFSETS, 2e-3),
    (CIRCUIT, (13, 13), OFFSETS, -1e-3),
    (CIRCUIT, (13, 13), OFFSETS, float("nan")),
    (CIRCUIT, (13, 13), OFFSETS[:5], 2e-3),
    (CIRCUIT, (13, 13), [float("nan")] * 6, 2e-3),
])
def test_inconsistent_searches_fail(predicted, codes, offsets, uncertainty):
    with pytest.raises(ValueError):
        agree.code_mismatches(CIRCUIT, predicted, codes[0], codes[1], offsets, uncertainty)


def test_offsets_follow_the_decision_before():
    line = rs.Threshold(offset=7.5e-3, slope=0.013, uncertainty=0.5e-3, thresholds=())
    offsets = agree.strobe_offsets(CIRCUIT, line)
    assert offsets[0] == pytest.approx(7.5e-3)
    assert offsets[1] == pytest.approx(7.5e-3 + 0.013 * 0.064)
    assert offsets[2] == pytest.approx(7.5e-3 - 0.013 * 0.077)
    assert len(offsets) == len(CIRCUIT)


def test_model_level_record(tmp_path):
    lines = [f"{agree.INDEX} {agree.FRACTION} {count} {0.016 * count - 0.52:.9e}"
             for count in range(65)]
    (tmp_path / "levels.txt").write_text("\n".join(lines) + "\n")
    ramp = agree.model_ramp(str(tmp_path))
    assert ramp[64] - ramp[0] == pytest.approx(1.024)
    (tmp_path / "levels.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model.ModelError):
        agree.model_ramp(str(tmp_path))
    (tmp_path / "levels.txt").write_text("\n".join(lines + lines[-1:]) + "\n")
    with pytest.raises(model.ModelError):
        agree.model_ramp(str(tmp_path))


# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "Error: time reversal (2.0875e-06->2.0874e-06) in Icarus Shim VPI!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "ERROR: no such vector v(outq)",
    "simulation(s) aborted",
])
def test_log_errors_void_a_run(line):
    log = "Note: Starting dynamic gmin stepping\n" + line + "\ncircuit_done\n"
    assert ramp_cells.log_errors(log) == [line.strip()]


def test_clean_log_has_no_errors():
    log = ("Reducing trtol to 1 for xspice 'A' devices\n24: condition met: stop when time > 2e-06\n"
           "run simulation interrupted\nNote: Dynamic gmin stepping completed\nlevel0_error_lsb = 1\n")
    assert ramp_cells.log_errors(log) == []
