# ==============================================================================
# test_host_adc.py    known-answer tests of the code-density INL
# ==============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import host_adc as ha  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ------------------------------------------------------------------------------
# Synthetic ramps
# ------------------------------------------------------------------------------
def dense_ramp(bow_lsb=0.0, points=256 * 200, over=0.04):
    """Uniform ramp over the ADC range and a little beyond, bowed by bow_lsb at mid-range."""
    span = ha.FULL_SCALE * (1 + over)
    x = (np.arange(points) + 0.5) / points
    return span * (x - 0.5) + bow_lsb * ha.LSB * 4 * x * (1 - x)


def cell_ramps(currents, p):
    """Ramps of p index points spaced 64 / p apart, in units of the mean step."""
    q = ha.UNITS // p
    ramps = []
    for index in range(0, ha.UNITS, q):
        order = np.roll(currents, -index)
        ramps.append(np.concatenate(([0.0], np.cumsum(order))) / np.mean(currents))
    return np.array(ramps)


# ------------------------------------------------------------------------------
# Histogram INL
# ------------------------------------------------------------------------------
def test_ideal_adc_has_no_inl():
    adc = ha.FlashAdc.ideal()
    assert np.max(np.abs(adc.inl())) < 1e-9
    error, _ = ha.estimate_error(adc, dense_ramp())
    assert error < 0.02


def test_known_bow_is_returned():
    # A ramp bowed up by 2 LSB reaches each threshold early, so an ideal ADC
    # reads a negative INL. The expected curve is the bow against the chord
    # through the first and last transitions, found by inverting the ramp.
    adc = ha.FlashAdc.ideal()
    estimate = ha.histogram_inl(ha.histogram(adc.convert(dense_ramp(bow_lsb=2.0))))
    fine = np.linspace(0, 1, 200001)
    span = ha.FULL_SCALE * 1.04
    ramp = span * (fine - 0.5) + 2.0 * ha.LSB * 4 * fine * (1 - fine)
    expected = ha.end_point_inl(np.interp(adc.thresholds, ramp, fine))
    assert expected[127] == pytest.approx(-1.82, abs=0.01)
    assert np.max(np.abs(estimate - expected)) < 0.02
    assert abs(estimate[0]) < 1e-12 and abs(estimate[-1]) < 1e-12


def test_adc_inl_is_recovered():
    rng = np.random.default_rng(5)
    adc = ha.FlashAdc(rng, resistor_sigma=0.05, offset_sigma_lsb=0.3)
    assert np.max(np.abs(adc.inl())) > 0.5
    error, _ = ha.estimate_error(adc, dense_ramp())
    assert error < 0.05


def test_flash_adc_is_seeded():
    first = ha.FlashAdc(np.random.default_rng(3)).thresholds
    second = ha.FlashAdc(np.random.default_rng(3)).thresholds
    assert np.array_equal(first, second)
    assert np.all(np.diff(first) > 0)


def test_end_point_inl_of_known_transitions():
    transitions = np.array([0.0, 1.0, 2.5, 3.0, 4.0])
    assert ha.end_point_inl(transitions) == pytest.approx([0, 0, 0.5, 0, 0])


@pytest.mark.parametrize("errors, expected", [
    ([0.1, -0.7, 0.3, 0.5], (0.7, 1)),
    ([0.1, 0.5, 0.3, -0.7], (0.7, 3)),
    ([0.7, -0.5, 0.3], (0.7, 0)),
    ([-0.5, 0.3, 0.7], (0.7, 2)),
])
def test_worst_picks_largest_magnitude_in_either_order(errors, expected):
    value, position = ha.worst(errors)
    assert value == pytest.approx(expected[0])
    assert position == expected[1]


def test_missing_code_reads_as_no_width():
    counts = np.full(ha.CODES, 10)
    counts[100] = 0
    counts[101] = 20
    estimate = ha.histogram_inl(counts)
    assert estimate[99] == pytest.approx(0.0)
    assert estimate[100] == pytest.approx(-1.0)
    assert estimate[101] == pytest.approx(0.0)


def test_truncated_histogram_fails():
    counts = ha.histogram(ha.FlashAdc.ideal().convert(dense_ramp()))
    with pytest.raises(ha.LevelError):
        ha.histogram_inl(counts[:200])


def test_garbled_histogram_fails():
    counts = ha.histogram(ha.FlashAdc.ideal().convert(dense_ramp())).astype(float)
    counts[40] = np.nan
    with pytest.raises(ha.LevelError):
        ha.histogram_inl(counts)
    counts[40] = -3
    with pytest.raises(ha.LevelError):
        ha.histogram_inl(counts)


def test_ramp_short_of_the_range_fails():
    with pytest.raises(ha.LevelError):
        ha.histogram_inl(ha.histogram(ha.FlashAdc.ideal().convert(0.9 * dense_ramp(over=0.0))))


# ------------------------------------------------------------------------------
# Level records
# ------------------------------------------------------------------------------
def write_levels(path, indices, skip=None, extra=None):
    with open(path, "w") as handle:
        for index in range(indices):
            for fraction in range(ha.FRACTIONS):
                for count in range(ha.LEVELS):
                    if (index, fraction, count) == skip:
                        continue
                    handle.write(f"{index} {fraction} {count} {0.01 * count - 0.32:.9e}\n")
        if extra:
            handle.write(extra)


def test_level_record_reads(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, 2)
    levels = ha.read_levels(path, indices=2)
    assert levels.shape == (2, 8, 65)
    assert levels[1, 7, 64] == pytest.approx(0.32)


def test_truncated_level_record_fails(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, 2, skip=(1, 3, 40))
    with pytest.raises(ha.LevelError):
        ha.read_levels(path, indices=2)


def test_repeated_level_fails(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, 2, extra="0 0 0 -3.2e-01\n")
    with pytest.raises(ha.LevelError):
        ha.read_levels(path, indices=2)


def test_garbled_level_record_fails():
    with pytest.raises(ha.LevelError):
        ha.read_levels(os.path.join(CASES, "garbled_levels.txt"), indices=1)


def test_missing_level_record_fails(tmp_path):
    with pytest.raises(ha.LevelError):
        ha.read_levels(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Averaged-output spread
# ------------------------------------------------------------------------------
def test_closed_form_values():
    assert ha.closed_form_sigma(2, 16, 4) == pytest.approx(0.25)
    assert ha.closed_form_sigma(1, 16, 4) == pytest.approx(np.sqrt(3 / 64))
    assert ha.closed_form_sigma(1, 64, 1) == 0


def test_averaged_deviation_of_known_cells():
    # Residue classes 0 and 1 carry +1 % and 0 %, classes 2 and 3 carry -1 %
    # and 0 %, so at s = 2 the averaged ramp lies 0.01 steps above its line.
    pattern = np.array([1.01, 1.0, 0.99, 1.0])
    ramps = cell_ramps(np.tile(pattern, 16), 16)
    deviation = ha.averaged_deviation(ramps, 4)
    assert deviation[2] == pytest.approx(0.01, rel=1e-6)
    assert deviation[1] == pytest.approx(0.01, rel=1e-6)
    assert deviation[3] == pytest.approx(0.0, abs=1e-9)


def test_full_ddem_has_no_deviation():
    rng = np.random.default_rng(9)
    ramps = cell_ramps(1 + 0.05 * rng.standard_normal(64), 64)
    assert np.max(np.abs(ha.averaged_deviation(ramps, 1))) < 1e-12


def test_spread_matches_closed_form_on_synthetic_draws():
    # 4,000 draws of 64 cells: the ratio's standard deviation is 1 within
    # its sampling error, and the printed form q (q - s) / (4pq) would give 1.41.
    rng = np.random.default_rng(11)
    ratios = []
    for _ in range(4000):
        currents = 1.69e-6 * (1 + 0.05 * rng.standard_normal(64))
        levels = np.zeros((64, ha.FRACTIONS, ha.LEVELS))
        levels[:, 0, :] = cell_ramps(currents, 64)
        ratios.append(ha.spread_ratio(levels, currents))
    assert np.std(ratios) == pytest.approx(1.0, abs=0.05)
    assert abs(np.mean(ratios)) < 0.05


@pytest.mark.parametrize("pattern, sign", [([1.02, 1.0, 0.98, 1.0], 1), ([0.98, 1.0, 1.02, 1.0], -1)])
@pytest.mark.parametrize("polarity", [1, -1])
def test_spread_ratio_sign_and_scale(pattern, sign, polarity):
    # The deviation is counted in steps, so a falling ramp gives the same ratio
    currents = np.tile(pattern, 16)
    levels = np.zeros((64, ha.FRACTIONS, ha.LEVELS))
    levels[:, 0, :] = polarity * cell_ramps(currents, 64)
    sigma = np.std(currents) / np.mean(currents)
    assert ha.spread_ratio(levels, currents) == pytest.approx(sign * 0.02 / (0.25 * sigma), rel=1e-6)


def test_level_record_cut_in_its_last_number_fails(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, 1)
    text = path.read_text()
    path.write_text(text[:text.rindex("e") + 3])
    assert path.read_text().endswith("e-0")
    with pytest.raises(ha.LevelError, match=r"levels.txt:520: line cut short"):
        ha.read_levels(path, indices=1)


def test_level_record_with_binary_bytes_fails(tmp_path):
    path = tmp_path / "levels.txt"
    write_levels(path, 1)
    lines = path.read_bytes().splitlines(keepends=True)
    lines[6] = b"0 0 6 \xff\xfe\x00\x93\n"
    path.write_bytes(b"".join(lines))
    with pytest.raises(ha.LevelError, match=r"levels.txt:7: not text"):
        ha.read_levels(path, indices=1)
