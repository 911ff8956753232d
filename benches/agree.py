#!/usr/bin/env python3
# ==============================================================================
# agree.py    model ramp against a transistor ramp
# ==============================================================================
"""Compares the model's levels for one pass with the operating points of the
array, bias and loads at the same index point, fraction and trim code."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import host_adc  # noqa: E402
import model  # noqa: E402
import ramp_cells  # noqa: E402

INDEX = 40
FRACTION = 5

# The levels are static, so the host's 1 pF is left off. Each level is held
# about ten time constants of the loads with the extracted array's output
# capacitance, because a 10 ns hold left up to 0.03 LSB of settling in the
# comparison at tt_1v80_27C.
HOLD = 25e-9
EDGE = 0.1e-9


# ------------------------------------------------------------------------------
# Transistor ramp
# ------------------------------------------------------------------------------
def ramp_deck(header, netlist, vdd, trim_code):
    lines = [
        "ramp agree: settled levels of one pass",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies",
        f"vdd    vdd   0     {vdd}",
        f"iiref  0     iref  {ramp_cells.REFERENCE_CURRENT}",
        "riref  iref  0     100meg",
        "",
        "* trim code and fraction code",
    ]
    for bit in range(5):
        level = "vdd" if trim_code >> bit & 1 else "0"
        lines.append(f"rt{bit}    t{bit}    {level}   1k")
    for bit in range(3):
        level = "vdd" if FRACTION >> bit & 1 else "0"
        lines.append(f"rf{bit}    f{bit}    {level}   1k")
    lines += [
        "xbias  iref  t0    t1    t2    t3    t4    vbn   vbc   vdd   0     ramp_bias",
        "",
        "* thermometer count from the index point, wrapping past unit 63",
        f"vcount count 0     pwl({staircase()})",
    ]
    # Each input rises as the count passes its ring position
    for cell in range(host_adc.UNITS):
        position = (cell - INDEX) % host_adc.UNITS
        lines.append(f"bon{cell}  son{cell}  0  v = {vdd} * min(max(v(count) - {position}, 0), 1)")
        lines.append(f"ron{cell}  on{cell}  son{cell}  1k")
    inputs = " ".join(f"on{cell}" for cell in range(host_adc.UNITS))
    lines += [
        f"xarray outp outn {inputs} f0 f1 f2 vbn vbc vdd 0 ramp_array",
        "xload  outp  outn  vdd   0     ramp_load",
        "",
        ".option klu",
        ".control",
        "set wr_singlescale",
        "option numdgt=10",
        f"tran 0.1n {HOLD * (host_adc.LEVELS + 1)} 0 2n",
        "wrdata ramp.txt v(outp) v(outn)",
        "echo ramp_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def staircase():
    """Count k from k + 1 holds, with 0.1 ns edges."""
    points = ["0 0"]
    for count in range(1, host_adc.LEVELS):
        edge = (count + 1) * HOLD
        points.append(f"{edge:.4e} {count - 1} {edge + EDGE:.4e} {count}")
    return " ".join(points)


def transistor_ramp(directory, header, netlist, vdd, trim_code):
    ramp_cells.run_deck(directory, "ramp", ramp_deck(header, netlist, vdd, trim_code))
    path = os.path.join(directory, "ramp.txt")
    if not os.path.isfile(path):
        raise model.ModelError(f"no result file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise model.ModelError(f"{path}: unreadable")
    # Level k is read just before the edge that ends it
    reads = (np.arange(host_adc.LEVELS) + 2) * HOLD - EDGE
    difference = data[:, 1] - data[:, 2]
    return np.interp(reads, data[:, 0], difference)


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
    parameters = ramp_cells.characterise(directory, header, netlist, vdd)
    figures = model.run_model(directory, parameters,
                              ["+mode=2", f"+index={INDEX}", f"+fraction={FRACTION}"])
    predicted = model_ramp(directory)
    measured = transistor_ramp(directory, header, netlist, vdd, figures["trim_code"])

    lsb = abs(measured[-1] - measured[0]) / host_adc.UNITS
    error, count = host_adc.worst((predicted - measured) / lsb)
    print(f"trim_code = {figures['trim_code']}")
    print(f"worst_count = {count}")
    print(f"max_error_lsb = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, ramp_cells.CharacterisationError, host_adc.LevelError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
