#!/usr/bin/env python3
# ==============================================================================
# host_adc.py    host flash ADC and code-density INL
# ==============================================================================
"""Host side of a code-density test: a flash ADC model and the INL estimate."""

import numpy as np

BITS = 8
CODES = 2 ** BITS
FULL_SCALE = 1.0
LSB = FULL_SCALE / CODES

# Resistor-string elements and comparator offsets of the host ADC
RESISTOR_SIGMA = 0.02
OFFSET_SIGMA_LSB = 0.2

UNITS = 64
FRACTIONS = 8
LEVELS = UNITS + 1


class LevelError(Exception):
    """A level record or histogram is missing, truncated or garbled."""


# ------------------------------------------------------------------------------
# Flash ADC
# ------------------------------------------------------------------------------
class FlashAdc:
    """Resistor-string flash ADC, differential range -FS/2 to +FS/2."""

    def __init__(self, rng, resistor_sigma=RESISTOR_SIGMA, offset_sigma_lsb=OFFSET_SIGMA_LSB):
        resistors = 1.0 + resistor_sigma * rng.standard_normal(CODES)
        taps = np.cumsum(resistors)[:-1] / np.sum(resistors)
        offsets = offset_sigma_lsb * LSB * rng.standard_normal(CODES - 1)
        # A ones-counting encoder makes the transitions the sorted thresholds
        self.thresholds = np.sort(FULL_SCALE * (taps - 0.5) + offsets)

    @classmethod
    def ideal(cls):
        adc = cls.__new__(cls)
        adc.thresholds = FULL_SCALE * (np.arange(1, CODES) / CODES - 0.5)
        return adc

    def convert(self, levels):
        return np.searchsorted(self.thresholds, levels, side="right")

    def inl(self):
        """End-point INL at every transition 1 to 255, in LSB."""
        return end_point_inl(self.thresholds)


def end_point_inl(transitions):
    steps = np.arange(len(transitions))
    width = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    return (transitions - transitions[0]) / width - steps


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------
def histogram(codes):
    counts = np.bincount(np.asarray(codes), minlength=CODES)
    if len(counts) != CODES:
        raise LevelError(f"code {len(counts) - 1} outside the ADC's {CODES} codes")
    return counts


def histogram_inl(counts):
    """End-point INL estimate at transitions 1 to 255 from a code histogram, in LSB.

    The end codes 0 and 255 hold the over-range and are left out, so the
    inner codes 1 to 254 each give a width. A ramp that does not over-range
    both ends gives no end-point INL and fails. An empty inner code is a
    missing code and reads as a width of zero.
    """
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (CODES,) or not np.all(np.isfinite(counts)) or np.any(counts < 0):
        raise LevelError(f"histogram of shape {counts.shape} is not {CODES} counts")
    if counts[0] == 0 or counts[-1] == 0:
        raise LevelError("the levels do not over-range both ends of the ADC")
    inner = counts[1:-1]
    transitions = np.concatenate(([0.0], np.cumsum(inner)))
    return end_point_inl(transitions)


def worst(errors):
    """Largest absolute value and its position."""
    errors = np.asarray(errors)
    position = int(np.argmax(np.abs(errors)))
    return float(abs(errors[position])), position


def estimate_error(adc, levels):
    """Largest INL estimate error of one ADC, in LSB, and its transition."""
    estimate = histogram_inl(histogram(adc.convert(levels)))
    error, position = worst(estimate - adc.inl())
    return error, position + 1


# ------------------------------------------------------------------------------
# Level records
# ------------------------------------------------------------------------------
def read_levels(path, indices=UNITS):
    """Levels of a full test as an array [index, fraction, count] in volts."""
    levels = np.full((indices, FRACTIONS, LEVELS), np.nan)
    try:
        with open(path, "rb") as handle:
            for number, raw in enumerate(handle, start=1):
                # A record cut inside its last number still parses, so every
                # line must be whole
                if not raw.endswith(b"\n"):
                    raise LevelError(f"{path}:{number}: line cut short")
                try:
                    line = raw.decode("ascii")
                except UnicodeDecodeError:
                    raise LevelError(f"{path}:{number}: not text") from None
                fields = line.split()
                if len(fields) != 4:
                    raise LevelError(f"{path}:{number}: {len(fields)} fields, expected 4")
                try:
                    index, fraction, count = (int(field) for field in fields[:3])
                    value = float(fields[3])
                except ValueError:
                    raise LevelError(f"{path}:{number}: unreadable field") from None
                if not (0 <= index < indices and 0 <= fraction < FRACTIONS and 0 <= count < LEVELS):
                    raise LevelError(f"{path}:{number}: index, fraction or count out of range")
                if not np.isfinite(value) or not np.isnan(levels[index, fraction, count]):
                    raise LevelError(f"{path}:{number}: repeated or non-finite level")
                levels[index, fraction, count] = value
    except OSError as error:
        raise LevelError(f"{path}: {error}") from None
    if np.any(np.isnan(levels)):
        raise LevelError(f"{path}: {int(np.sum(np.isnan(levels)))} levels missing")
    return levels


# ------------------------------------------------------------------------------
# Averaged-output spread
# ------------------------------------------------------------------------------
def closed_form_sigma(s, p, q):
    """Standard deviation of the averaged output at k = tq + s, in cell sigmas."""
    return np.sqrt(s * (q - s) / (p * q))


def averaged_deviation(ramps, q):
    """Deviation of the averaged ramp at k = tq + s for every s, in steps.

    ramps holds one ramp a row (counts 0 to 64). The deviation is read
    against the line through k = tq and k = tq + q, where mismatch leaves the
    averaged ramp exactly on its end-point line, so a smooth bow from the
    output conductance drops out. The result is averaged over t.
    """
    average = np.mean(ramps, axis=0)
    step = (average[-1] - average[0]) / UNITS
    deviation = np.zeros(q)
    blocks = UNITS // q
    for s in range(1, q):
        total = 0.0
        for t in range(blocks):
            low, high = average[t * q], average[t * q + q]
            total += average[t * q + s] - (low + (high - low) * s / q)
        deviation[s] = total / blocks / step
    return deviation


def spread_ratio(levels, currents, p=16, s=2):
    """Averaged-output deviation at s over its closed-form sigma, one sample.

    levels is [index, fraction, count]; p index points spaced q = 64 / p
    apart are averaged at fraction code 0.
    """
    q = UNITS // p
    ramps = levels[::q, 0, :]
    currents = np.asarray(currents)
    relative_sigma = np.std(currents) / np.mean(currents)
    return averaged_deviation(ramps, q)[s] / (closed_form_sigma(s, p, q) * relative_sigma)
