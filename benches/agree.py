#!/usr/bin/env python3
# ==============================================================================
# agree.py    model against the running circuit
# ==============================================================================
"""Runs the whole circuit through reset, the search and one pass, runs the
model through the same controller held at the circuit's code, and compares
every sampled level and every search decision."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import host_adc  # noqa: E402
import model  # noqa: E402
import ramp_cells  # noqa: E402
import ramp_levels  # noqa: E402
import ramp_settle  # noqa: E402

# Another pass than the run bench's, which also wraps past unit 63
INDEX = 17
FRACTION = 2
VREFN = 0.3
VREF = 1.0
THRESHOLD = 1.031

# Reset, search and pass as in the run deck, but the pass stays at trtol 7.
# Only the run bench's step delay needs trtol 1, and the sampled levels moved
# by under 0.001 LSB between the two in the run deck.
RESET_RELEASE = 277e-9
RUN_END = 5.46e-6
CMP_FILE = "agree_cmp.txt"


# ------------------------------------------------------------------------------
# Running circuit
# ------------------------------------------------------------------------------
def circuit_deck(header, netlist, directory):
    """Whole-circuit deck of the run bench's shape at this pass."""
    with open(os.path.join(ROOT, "benches", "ramp_host.inc")) as handle:
        host = handle.read().replace("$ROOT", ROOT)
    host_path = os.path.join(directory, "agree_host.inc")
    with open(host_path, "w") as handle:
        handle.write(host)

    def bits(name, value, width):
        return " ".join(f"{name}_b{bit}={value >> bit & 1}" for bit in reversed(range(width)))

    lines = [
        f"ramp agree: reset, range search and one pass at index {INDEX}, fraction {FRACTION}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* host settings, one-pass mode",
        ".param mode_b1=1 mode_b0=0",
        f".param {bits('index', INDEX, 6)}",
        f".param {bits('fraction', FRACTION, 3)}",
        f".param vrefn={VREFN} vref={VREF}",
        f".param t_release={RESET_RELEASE * 1e9:g}n",
        "",
        f".include {ROOT}/blocks/ramp_shift_register.spice",
        f".include {ROOT}/blocks/ramp_top.spice",
        f".include {host_path}",
        "",
        "* decisions for the search figures",
        ".save v(cmp_out)",
        "",
        "* solver settings of the run deck",
        ".option klu chgtol=1e-12",
        f".tran 0.2n {RUN_END * 1e6:g}u 0 2n",
        "",
        ".control",
        f"wrdata {CMP_FILE} v(cmp_out)",
        "echo circuit_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_circuit(directory, header, netlist):
    ramp_cells.run_deck(directory, "circuit", circuit_deck(header, netlist, directory))
    waves = ramp_levels.read_waves(os.path.join(directory, ramp_levels.WAVE_FILE))
    path = os.path.join(directory, CMP_FILE)
    waves["v(cmp_out)"] = read_decision_wave(path, waves["time"])
    return waves


def read_decision_wave(path, time):
    """cmp_out on the time points of the main waveform file."""
    if not os.path.isfile(path):
        raise ramp_levels.WaveError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ramp_levels.WaveError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) != len(time) or not np.all(np.isfinite(data)):
        raise ramp_levels.WaveError(f"{path}: shape {data.shape} does not match the run")
    if np.max(np.abs(data[:, 0] - time)) > 1e-15:
        raise ramp_levels.WaveError(f"{path}: time points differ from the run's")
    return data[:, 1]


# ------------------------------------------------------------------------------
# Search decisions
# ------------------------------------------------------------------------------
def circuit_strobes(waves, vdd):
    """Trial code, margin (full scale less the nominal threshold) and decision at each strobe."""
    vref = ramp_levels.reference(waves)
    pairs = ramp_levels.decisions(waves, vdd)
    time = waves["time"]
    strobes = ramp_levels.crossings(time, waves["v(cmp_strobe)"], vdd / 2, rising=True)
    rising = ramp_levels.crossings(time, waves["v(clk)"], vdd / 2, rising=True)
    if len(strobes) != len(pairs):
        raise ramp_levels.WaveError(f"{len(strobes)} strobes for {len(pairs)} decisions")
    result = []
    for strobe, (off, on) in zip(strobes, pairs):
        # The controller takes cmp_out at the rising edge after the strobe's
        later = rising[rising > strobe + 1e-9]
        if len(later) == 0:
            raise ramp_levels.WaveError("no clock edge after a strobe")
        decision = int(ramp_levels.at(waves, "v(cmp_out)", later[0] - 1e-9) > vdd / 2)
        trial = ramp_levels.code_at(waves, vdd, "t", strobe)
        result.append((trial, on - off - THRESHOLD * vref, decision))
    return result


def model_strobes(log_path):
    """Trial code, margin and decision at each strobe of the model run."""
    result = []
    with open(log_path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0] != "strobe":
                continue
            if len(fields) != 5:
                raise model.ModelError(f"unreadable strobe line: {line.strip()}")
            try:
                number, trial, decision = int(fields[1]), int(fields[2]), int(fields[4])
                margin = float(fields[3])
            except ValueError:
                raise model.ModelError(f"unreadable strobe line: {line.strip()}") from None
            if number != len(result) + 1 or decision not in (0, 1) or not np.isfinite(margin):
                raise model.ModelError(f"unexpected strobe line: {line.strip()}")
            result.append((trial, margin, decision))
    if len(result) != ramp_levels.SEARCH_DECISIONS:
        raise model.ModelError(f"the model printed {len(result)} strobes, "
                               f"expected {ramp_levels.SEARCH_DECISIONS}")
    return result


def strobe_offsets(circuit, threshold):
    """Characterised threshold error at each strobe of the circuit's search.

    It follows the full scale of the decision before; the first decision has
    none and takes the error at the threshold.
    """
    offsets = [threshold.offset]
    for _, margin, _ in circuit[:-1]:
        offsets.append(threshold.offset + threshold.slope * margin)
    return offsets


def code_mismatches(circuit, predicted, circuit_code, model_code, offsets, uncertainty):
    """Code differences that the comparator's characterised uncertainty does not cover.

    The searches follow the same trial codes up to the first decision on
    which they differ. A different code counts as a failure when the
    circuit's margin there lies further from the characterised threshold
    error at that strobe (offsets) than its uncertainty, so that the
    circuit's comparator was expected to decide as it did and the model
    decided otherwise. Returns the count (0 or 1) and the strobe number of
    the split, 0 when the decisions never split.
    """
    if len(circuit) != len(predicted) or len(offsets) != len(circuit) or not circuit:
        raise ValueError("the searches differ in their number of strobes")
    if not uncertainty >= 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("no comparator uncertainty")
    for number, (mine, theirs, offset) in enumerate(zip(circuit, predicted, offsets), start=1):
        if mine[0] != theirs[0]:
            raise ValueError(f"trial codes differ at strobe {number} before any decision did")
        if mine[2] != theirs[2]:
            excused = abs(mine[1] - offset) <= uncertainty
            return (0 if excused else 1), number
    if circuit_code != model_code:
        raise ValueError("equal decisions gave different codes")
    return 0, 0


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def model_ramp(directory):
    """The model's 65 levels of the pass, by count."""
    ramp = np.full(host_adc.LEVELS, np.nan)
    with open(os.path.join(directory, "levels.txt")) as handle:
        for line in handle:
            index, fraction, count, value = line.split()
            if (int(index), int(fraction)) != (INDEX, FRACTION) or not np.isnan(ramp[int(count)]):
                raise model.ModelError(f"unexpected model level: {line.strip()}")
            ramp[int(count)] = float(value)
    if np.any(np.isnan(ramp)):
        raise model.ModelError("the model gave too few levels")
    return ramp


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def main():
    directory, header, netlist, vdd = model.environment()

    # The running circuit and the two small characterisations that do not
    # need its code run side by side, one ngspice each. Settling is
    # characterised afterwards at the circuit's code, alone, because two runs
    # of the array's size side by side slow each other down (design notes,
    # 4.5).
    with ThreadPoolExecutor(max_workers=2) as pool:
        running = pool.submit(run_circuit, directory, header, netlist)
        parameters = ramp_cells.characterise(directory, header, netlist, vdd)
        comparator = ramp_settle.comparator_error(directory, header, netlist, vdd, VREFN, VREF,
                                                  parameters["r_p"], parameters["r_n"],
                                                  THRESHOLD)
        waves = running.result()
    cycles, circuit_code, fault = ramp_levels.search_result(waves, vdd)
    if fault:
        raise model.ModelError(f"the circuit's search ended in a range fault at code {circuit_code}")
    circuit = circuit_strobes(waves, vdd)
    _, measured = ramp_levels.pass_levels(waves, vdd)

    # Settling at the circuit's code
    settling = ramp_settle.characterise(directory, header, netlist, vdd, circuit_code, FRACTION,
                                        INDEX)
    parameters.update(settling.parameters())
    parameters["cmp_offset"] = comparator.offset
    parameters["cmp_offset_slope"] = comparator.slope
    figures = model.run_model(directory, parameters,
                              ["+mode=2", f"+index={INDEX}", f"+fraction={FRACTION}",
                               f"+hold_trim={circuit_code}"])
    predicted = model_ramp(directory)
    predicted_strobes = model_strobes(os.path.join(directory, "model.log"))

    # Levels in LSB of the circuit's own full scale
    lsb = (measured[-1] - measured[0]) / host_adc.UNITS
    if not lsb > 0:
        raise ramp_levels.WaveError("the circuit's pass does not rise")
    error, count = host_adc.worst((predicted - measured) / lsb)
    offsets = strobe_offsets(circuit, comparator)
    mismatches, split = code_mismatches(circuit, predicted_strobes, circuit_code,
                                        figures["trim_code"], offsets, comparator.uncertainty)

    print(f"circuit_code = {circuit_code}")
    print(f"model_code = {figures['trim_code']}")
    print(f"search_cycles = {cycles}")
    for number, (mine, theirs, offset) in enumerate(zip(circuit, predicted_strobes, offsets),
                                                    start=1):
        print(f"strobe{number}_cmp_offset_mv = {1e3 * offset:.3f}")
        print(f"strobe{number}_circuit_trial = {mine[0]}")
        print(f"strobe{number}_circuit_margin_mv = {1e3 * mine[1]:.3f}")
        print(f"strobe{number}_circuit_decision = {mine[2]}")
        print(f"strobe{number}_model_trial = {theirs[0]}")
        print(f"strobe{number}_model_margin_mv = {1e3 * theirs[1]:.3f}")
        print(f"strobe{number}_model_decision = {theirs[2]}")
    print(f"cmp_offset_mv = {1e3 * comparator.offset:.3f}")
    print(f"cmp_offset_slope_mv_per_v = {1e3 * comparator.slope:.3f}")
    print(f"cmp_uncertainty_mv = {1e3 * comparator.uncertainty:.3f}")
    print(f"code_split_strobe = {split}")
    print(f"code_mismatches = {mismatches}")
    print(f"tau_fast_ns = {1e9 * settling.tau_fast:.4f}")
    print(f"step_delay_ns = {1e9 * settling.step_delay:.4f}")
    print(f"unit_residue_lsb = {settling.unit_residue:.5f}")
    print(f"tau_hold_ns = {1e9 * settling.tau_hold:.4f}")
    print(f"tau_float_ns = {1e9 * settling.tau_float:.4f}")
    print(f"tau_slow_ns = {1e9 * settling.tau_slow:.4f}")
    print(f"slow_share_ppm = {1e6 * settling.slow_share:.3f}")
    print(f"level0_error_lsb = {(predicted[0] - measured[0]) / lsb:.4f}")
    print(f"worst_count = {count}")
    print(f"max_error_lsb = {error:.4f}")
    for name, value in ramp_cells.fraction_figures(parameters).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, ramp_cells.CharacterisationError, host_adc.LevelError,
            ramp_levels.WaveError, ramp_settle.SettleError, ValueError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
