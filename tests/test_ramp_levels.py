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
OUTPUT_DELAY = 0.3e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")

# Search trials and the delivered code of a search that lands at 13
TRIALS = (16, 8, 12, 14, 13, 13)


# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------
def logic(time, intervals):
    high = np.zeros(time.shape, dtype=bool)
    for begin, end in intervals:
        high |= (time >= begin) & (time < end)
    return np.where(high, VDD, 0.0)


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def synthetic_run(levels, search=((0.05, 1.12), (0.0, 1.03)), shown=None, code=13,
                  trials=TRIALS, fault=0, step_delay=STEP_DELAY, late_move=None,
                  decisions=6, release=True, valid=True, current=None, common=1.5):
    """A run with the controller's timing: hold, decisions, shown code, one 66-cycle pass.

    The first edge after the reset release (300 ns) is cycle 2. step_delay may be
    one delay for every step or one a step; current maps a time window to the
    supply current, which is -100 uA elsewhere.
    """
    time = np.arange(0, 5.5e-6, 0.05e-9)
    clk = np.where(((time - FIRST_RISE) % PERIOD < PERIOD / 2) & (time >= FIRST_RISE), VDD, 0.0)
    windows = [(rise(4 + 5 * n), rise(6 + 5 * n), rise(8 + 5 * n)) for n in range(decisions)]
    show = rise(4 + 5 * decisions)
    pass_start = show + 4 * PERIOD
    late = lambda t: t + OUTPUT_DELAY  # noqa: E731

    sample = logic(time, [(late(pass_start + PERIOD), late(pass_start + 66 * PERIOD))])
    cmp_sample = logic(time, [(late(a), late(b)) for a, b, _ in windows])
    cmp_strobe = logic(time, [(late(c), late(c + PERIOD)) for _, _, c in windows])
    trim_valid = logic(time, [(late(pass_start), 1)] if valid else [])
    rst_n = logic(time, [(RELEASE, 1)] if release else [(0, 1)])

    # Differential output: decision levels, the shown code, then the pass levels
    vd = np.zeros_like(time)
    offs = np.linspace(search[0][0], search[1][0], decisions)
    ons = np.linspace(search[0][1], search[1][1], decisions)
    for (start, release_time, _), off, on in zip(windows, offs, ons):
        vd[(time >= start) & (time < release_time + PERIOD / 2)] = off
        vd[(time >= release_time + PERIOD / 2) & (time < start + 5 * PERIOD)] = on
    shown = shown if shown is not None else search[1]
    vd[(time >= show) & (time < show + 2.5 * PERIOD)] = shown[0]
    vd[time >= show + 2.5 * PERIOD] = shown[1]
    delays = np.broadcast_to(step_delay, (rl.LEVELS,))
    for k, level in enumerate(levels):
        vd[time >= pass_start + (k + 1.5) * PERIOD + delays[k]] = level
    if late_move is not None:
        vd[time >= late_move[0]] += late_move[1]
    outp = common + vd / 2
    outn = common - vd / 2

    # Trim inputs carry each trial, then the delivered code
    trim = np.full_like(time, float(16))
    for (start, _, _), trial in zip(windows, trials):
        trim[time >= late(start)] = trial
    trim[time >= late(show)] = code

    supply = np.full_like(time, -100e-6)
    for (begin, end), value in (current or {}).items():
        supply[(time >= begin) & (time < end)] = value

    waves = {"time": time, "v(outp)": outp, "v(outn)": outn, "v(clk)": clk,
             "v(rst_n)": rst_n, "v(sample)": sample, "v(trim_valid)": trim_valid,
             "v(cmp_sample)": cmp_sample, "v(cmp_strobe)": cmp_strobe,
             "v(fault)": np.full_like(time, VDD * fault),
             "v(refp)": np.full_like(time, 1.3), "v(refn)": np.full_like(time, 0.3),
             "i(vsup)": supply}
    for bit in range(5):
        waves[f"v(tc{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1)) * (trim_valid > 0)
        waves[f"v(t{bit})"] = VDD * ((trim.astype(int) >> bit) & 1)
    return waves


def ideal_levels(step=0.016, first=-0.52):
    return first + step * np.arange(rl.LEVELS)


def write_waves(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]),
               header=" ".join(names), comments="")


# ------------------------------------------------------------------------------
# Pass figures
# ------------------------------------------------------------------------------
def test_equal_steps_give_one_lsb_and_full_scale():
    figures = rl.run_figures(synthetic_run(ideal_levels()), VDD)
    assert figures["step_min_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["step_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["fs_excess_pct"] == pytest.approx(2.4, abs=1e-6)
    assert figures["level0_v"] == pytest.approx(-0.52, abs=1e-9)
    assert figures["range_fault"] == 0


@pytest.mark.parametrize("common", [1.2, 1.55])
def test_common_mode(common):
    figures = rl.run_figures(synthetic_run(ideal_levels(), common=common), VDD)
    assert figures["common_mode_v"] == pytest.approx(common, abs=1e-9)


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


@pytest.mark.parametrize("slow, slower", [(10, 50), (50, 10)])
def test_step_delay_is_the_worst_step(slow, slower):
    delays = np.full(rl.LEVELS, 2e-9)
    delays[slow] = 2.8e-9
    delays[slower] = 3.6e-9
    figures = rl.run_figures(synthetic_run(ideal_levels(), step_delay=delays), VDD)
    assert figures["step_delay_ns"] == pytest.approx(3.6, abs=0.1)


def test_power_from_supply_current():
    figures = rl.run_figures(synthetic_run(ideal_levels()), VDD)
    assert figures["power_mw"] == pytest.approx(0.18, rel=1e-6)


def test_power_window_is_the_pass():
    waves = synthetic_run(ideal_levels())
    edges = rl.sampling_edges(waves, VDD)
    start = edges[0] - 2 * PERIOD
    busy = {(0, start): -1e-3, (edges[-1], 1): -1e-3, (start, edges[-1]): -200e-6}
    figures = rl.run_figures(synthetic_run(ideal_levels(), current=busy), VDD)
    assert figures["power_mw"] == pytest.approx(0.36, rel=1e-3)


def test_level_moving_after_its_sampling_edge():
    waves = synthetic_run(ideal_levels())
    last = rl.sampling_edges(waves, VDD)[-1]
    moved = synthetic_run(ideal_levels(), late_move=(last + 1e-9, -0.008))
    assert rl.run_figures(waves, VDD)["hold_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert rl.run_figures(moved, VDD)["hold_error_lsb"] == pytest.approx(0.5, abs=0.01)


def test_hold_error_at_every_edge():
    edge = rl.sampling_edges(synthetic_run(ideal_levels()), VDD)[30]
    moved = synthetic_run(ideal_levels(), late_move=(edge + 1e-9, -0.008))
    assert rl.run_figures(moved, VDD)["hold_error_lsb"] == pytest.approx(0.5, abs=0.01)


def test_move_after_the_aperture_is_not_hold_error():
    edge = rl.sampling_edges(synthetic_run(ideal_levels()), VDD)[30]
    moved = synthetic_run(ideal_levels(), late_move=(edge + 4.5e-9, -0.008))
    assert rl.run_figures(moved, VDD)["hold_error_lsb"] == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Search figures
# ------------------------------------------------------------------------------
def test_search_figures():
    waves = synthetic_run(ideal_levels(), search=((0.02, 1.11), (0.01, 1.045)), code=22,
                          trials=(16, 24, 20, 22, 21, 22), fault=1)
    figures = rl.run_figures(waves, VDD)
    assert figures["fs_error_untrimmed_pct"] == pytest.approx(9.0, abs=1e-6)
    assert figures["trim_code"] == 22
    assert figures["confirm_code"] == 22
    assert figures["range_fault"] == 1
    # Edges from 300 ns to the one at 2.1 us that raises trim_valid
    assert figures["trim_cycles"] == 37
    trim = rl.trim_figures(waves, VDD)
    assert trim["fs_excess_pct"] == pytest.approx(3.5, abs=1e-6)
    assert trim["level_off_v"] == pytest.approx(0.01, abs=1e-9)


@pytest.mark.parametrize("code", [13, 22, 1])
def test_trim_code_bit_order(code):
    waves = synthetic_run(ideal_levels(), code=code, trials=(16, 8, 12, 14, 13, code))
    assert rl.trim_figures(waves, VDD)["trim_code"] == code
    assert rl.trim_figures(waves, VDD)["confirm_code"] == code


def test_failed_confirmation_reads_the_delivered_code():
    # The sixth decision at code 12 falls short (+2.9 %), code 13 is delivered
    # and shown at +5.0 %, which is the figure.
    waves = synthetic_run(ideal_levels(), search=((0.05, 1.12), (0.01, 1.039)),
                          shown=(0.02, 1.07), code=13, trials=(16, 8, 12, 14, 13, 12))
    trim = rl.trim_figures(waves, VDD)
    assert trim["confirm_code"] == 12
    assert trim["trim_code"] == 13
    assert trim["fs_excess_pct"] == pytest.approx(5.0, abs=1e-6)
    assert trim["level_on_v"] == pytest.approx(1.07, abs=1e-9)
    assert rl.run_figures(waves, VDD)["shown_fs_excess_pct"] == pytest.approx(5.0, abs=1e-6)


def test_shorted_reference_gives_no_full_scale_error():
    waves = synthetic_run(ideal_levels(), code=0, fault=1)
    waves["v(refp)"] = waves["v(refn)"].copy()
    trim = rl.trim_figures(waves, VDD)
    assert "fs_excess_pct" not in trim
    assert "fs_error_untrimmed_pct" not in trim
    assert trim["range_fault"] == 1
    assert trim["trim_code"] == 0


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


@pytest.mark.parametrize("count", [5, 7])
def test_wrong_number_of_decisions_fails(count):
    waves = synthetic_run(ideal_levels(), decisions=count)
    with pytest.raises(rl.WaveError, match="decisions|strobes"):
        rl.trim_figures(waves, VDD)


def test_missing_reset_release_fails():
    with pytest.raises(rl.WaveError, match="reset release"):
        rl.trim_figures(synthetic_run(ideal_levels(), release=False), VDD)


def test_missing_trim_valid_fails():
    with pytest.raises(rl.WaveError, match="trim_valid"):
        rl.trim_figures(synthetic_run(ideal_levels(), valid=False), VDD)


def test_garbled_file_fails():
    with pytest.raises(rl.WaveError, match="unreadable number"):
        rl.read_waves(os.path.join(CASES, "garbled_wave.txt"))


def test_garbled_line_inside_a_long_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_waves(path, synthetic_run(ideal_levels()))
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace(" ", " nan-ish ", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rl.WaveError, match=":5001:"):
        rl.read_waves(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_waves(path, synthetic_run(ideal_levels()))
    lines = path.read_text().splitlines()
    lines[5000] = " ".join(lines[5000].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rl.WaveError, match="fields"):
        rl.read_waves(str(path))


def test_time_running_backwards_fails(tmp_path):
    waves = synthetic_run(ideal_levels())
    waves["time"] = waves["time"].copy()
    waves["time"][5000], waves["time"][5001] = waves["time"][5001], waves["time"][5000]
    write_waves(tmp_path / "wave.txt", waves)
    with pytest.raises(rl.WaveError, match="backwards"):
        rl.read_waves(str(tmp_path / "wave.txt"))


def test_too_few_samples_fail(tmp_path):
    waves = synthetic_run(ideal_levels())
    write_waves(tmp_path / "wave.txt", {name: value[:50] for name, value in waves.items()})
    with pytest.raises(rl.WaveError, match="too few"):
        rl.read_waves(str(tmp_path / "wave.txt"))


def test_missing_column_fails(tmp_path):
    waves = synthetic_run(ideal_levels())
    del waves["v(t3)"]
    write_waves(tmp_path / "wave.txt", waves)
    with pytest.raises(rl.WaveError, match="missing columns"):
        rl.read_waves(str(tmp_path / "wave.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(rl.WaveError):
        rl.read_waves(str(tmp_path / "none.txt"))


def test_unset_supply_fails(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / rl.WAVE_FILE, synthetic_run(ideal_levels()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert rl.main(["ramp_levels.py", "trim"]) == 1
    assert "=" not in capsys.readouterr().out


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / rl.WAVE_FILE, synthetic_run(ideal_levels()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert rl.main(["ramp_levels.py", "run"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_min_lsb"]) == pytest.approx(1.0, abs=1e-5)
    assert float(printed["trim_cycles"]) == 37


def test_wave_file_cut_in_its_last_number_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_waves(path, synthetic_run(ideal_levels()))
    text = path.read_text()
    path.write_text(text[:text.rindex("e") + 3])
    lines = text.count("\n")
    with pytest.raises(rl.WaveError, match=rf"wave.txt:{lines}: line cut short"):
        rl.read_waves(str(path))


def test_wave_file_with_binary_bytes_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_waves(path, synthetic_run(ideal_levels()))
    lines = path.read_bytes().splitlines(keepends=True)
    lines[9] = b"\xff\xfe\x00\x93\n"
    path.write_bytes(b"".join(lines))
    with pytest.raises(rl.WaveError, match=r"wave.txt:10: not text"):
        rl.read_waves(str(path))


def test_empty_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_bytes(b"")
    with pytest.raises(rl.WaveError, match="missing columns"):
        rl.read_waves(str(path))
