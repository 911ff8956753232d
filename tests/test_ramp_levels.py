# ==============================================================================
# test_ramp_levels.py    known-answer tests of the ramp figures
# ==============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ramp_levels as rl  # noqa: E402

VDD = 1.8
PERIOD = 50e-9
FIRST_RISE = 200e-9
RELEASE = 277e-9
STEP_DELAY = 2e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------
def logic(time, intervals):
    return np.where(np.any([(time >= a) & (time < b) for a, b in intervals], axis=0), VDD, 0.0)


def synthetic_run(levels, search=((0.05, 1.12), (0.0, 1.03)), code=13, fault=0,
                  step_delay=STEP_DELAY, late_move=None):
    """A run with the controller's timing: HOLD, six decisions, one 66-cycle pass."""
    time = np.arange(0, 5.3e-6, 0.05e-9)
    rise = lambda cycle: FIRST_RISE + cycle * PERIOD  # noqa: E731
    clk = np.where(((time - FIRST_RISE) % PERIOD < PERIOD / 2) & (time >= FIRST_RISE), VDD, 0.0)

    # Cycle 0 of the search is the rising edge at 300 ns
    decisions = []
    for number in range(6):
        start = rise(4 + 5 * number)
        decisions.append((start, start + 2 * PERIOD, start + 4 * PERIOD))
    pass_start = rise(4 + 30)
    sample = logic(time, [(pass_start + PERIOD + 0.3e-9, pass_start + 66 * PERIOD + 0.3e-9)])
    cmp_sample = logic(time, [(a + 0.3e-9, b + 0.3e-9) for a, b, _ in decisions])
    cmp_strobe = logic(time, [(c + 0.3e-9, c + PERIOD + 0.3e-9) for _, _, c in decisions])
    valid = logic(time, [(pass_start + 0.3e-9, 1)])
    rst_n = logic(time, [(RELEASE, 1)])

    # Differential output: decision levels, then the pass levels after falling edges
    vd = np.zeros_like(time)
    offs = np.linspace(search[0][0], search[1][0], 6)
    ons = np.linspace(search[0][1], search[1][1], 6)
    for (start, release, strobe), off, on in zip(decisions, offs, ons):
        vd[(time >= start) & (time < release + PERIOD / 2)] = off
        vd[(time >= release + PERIOD / 2) & (time < start + 5 * PERIOD)] = on
    for k, level in enumerate(levels):
        begin = pass_start + (k + 1) * PERIOD + PERIOD / 2 + step_delay
        vd[time >= begin] = level
    if late_move is not None:
        vd[time >= late_move[0]] += late_move[1]
    outp = 1.5 + vd / 2
    outn = 1.5 - vd / 2

    waves = {"time": time, "v(outp)": outp, "v(outn)": outn, "v(clk)": clk,
             "v(rst_n)": rst_n, "v(sample)": sample, "v(trim_valid)": valid,
             "v(cmp_sample)": cmp_sample, "v(cmp_strobe)": cmp_strobe,
             "v(fault)": np.full_like(time, VDD * fault),
             "v(refp)": np.full_like(time, 1.3), "v(refn)": np.full_like(time, 0.3),
             "i(vsup)": np.full_like(time, -100e-6)}
    for bit in range(5):
        waves[f"v(tc{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    return waves


def ideal_levels(step=0.016, first=-0.52):
    return first + step * np.arange(rl.LEVELS)


def write_waves(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]),
               header=" ".join(names), comments="")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_equal_steps_give_one_lsb_and_full_scale():
    figures = rl.run_figures(synthetic_run(ideal_levels()), VDD)
    assert figures["step_min_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["step_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["fs_excess_pct"] == pytest.approx(2.4, abs=1e-6)
    assert figures["level0_v"] == pytest.approx(-0.52, abs=1e-9)


def test_double_full_scale_is_seen():
    figures = rl.run_figures(synthetic_run(ideal_levels(step=0.032, first=-1.0)), VDD)
    assert figures["fs_excess_pct"] == pytest.approx(104.8, abs=1e-6)
    assert figures["step_max_lsb"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("wide, narrow", [(10, 50), (50, 10)])
def test_unequal_steps_in_both_orders(wide, narrow):
    steps = np.full(rl.UNITS, 0.016)
    steps[wide] += 0.004
    steps[narrow] -= 0.008
    levels = np.concatenate(([-0.52], -0.52 + np.cumsum(steps)))
    lsb = (levels[-1] - levels[0]) / rl.UNITS
    figures = rl.run_figures(synthetic_run(levels), VDD)
    assert figures["step_max_lsb"] == pytest.approx(0.020 / lsb, abs=1e-6)
    assert figures["step_min_lsb"] == pytest.approx(0.008 / lsb, abs=1e-6)


def test_step_delay_counts_from_the_falling_edge():
    figures = rl.run_figures(synthetic_run(ideal_levels(), step_delay=3e-9), VDD)
    assert figures["step_delay_ns"] == pytest.approx(3.0, abs=0.1)


def test_search_figures():
    waves = synthetic_run(ideal_levels(), search=((0.02, 1.11), (0.01, 1.045)), code=21, fault=1)
    figures = rl.run_figures(waves, VDD)
    assert figures["fs_error_untrimmed_pct"] == pytest.approx(9.0, abs=1e-6)
    assert figures["trim_code"] == 21
    assert figures["range_fault"] == 1
    # Edges from 300 ns to the one at 1.9 us that raises trim_valid
    assert figures["trim_cycles"] == 33
    trim = rl.trim_figures(waves, VDD)
    assert trim["fs_excess_pct"] == pytest.approx(3.5, abs=1e-6)
    assert trim["level_off_v"] == pytest.approx(0.01, abs=1e-9)


def test_power_from_supply_current():
    figures = rl.run_figures(synthetic_run(ideal_levels()), VDD)
    assert figures["power_mw"] == pytest.approx(0.18, rel=1e-6)


def test_level_moving_after_its_sampling_edge():
    waves = synthetic_run(ideal_levels())
    last = rl.sampling_edges(waves, VDD)[-1]
    moved = synthetic_run(ideal_levels(), late_move=(last + 1e-9, -0.008))
    assert rl.run_figures(waves, VDD)["hold_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert rl.run_figures(moved, VDD)["hold_error_lsb"] == pytest.approx(0.5, abs=0.01)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_truncated_run_fails():
    waves = synthetic_run(ideal_levels())
    cut = waves["time"] < rl.sampling_edges(waves, VDD)[-1] - 1e-9
    with pytest.raises(rl.WaveError):
        rl.run_figures({name: value[cut] for name, value in waves.items()}, VDD)


def test_falling_ramp_fails():
    with pytest.raises(rl.WaveError):
        rl.step_figures(ideal_levels()[::-1])


def test_garbled_file_fails():
    with pytest.raises(rl.WaveError):
        rl.read_waves(os.path.join(CASES, "garbled_wave.txt"))


def test_missing_column_fails(tmp_path):
    waves = synthetic_run(ideal_levels())
    del waves["v(sample)"]
    write_waves(tmp_path / "wave.txt", waves)
    with pytest.raises(rl.WaveError):
        rl.read_waves(str(tmp_path / "wave.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(rl.WaveError):
        rl.read_waves(str(tmp_path / "none.txt"))


def test_file_round_trip(tmp_path):
    write_waves(tmp_path / "wave.txt", synthetic_run(ideal_levels()))
    waves = rl.read_waves(str(tmp_path / "wave.txt"))
    assert rl.run_figures(waves, VDD)["step_min_lsb"] == pytest.approx(1.0, abs=1e-6)
