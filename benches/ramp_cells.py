#!/usr/bin/env python3
# ==============================================================================
# ramp_cells.py    cell currents, trim law, conductance and loads
# ==============================================================================
"""Characterises the array, bias and loads by operating points for the model."""

import os
import re
import subprocess

import numpy as np

UNITS = 64
FRACTIONS = 3
TRIM_BITS = 5
TRIM_CODES = 2 ** TRIM_BITS
REFERENCE_CURRENT = 10e-6

# The cell currents are taken with both outputs held here, the middle of
# the swing of an output, and the conductance sweep spans the whole swing.
CHARACTERISATION_DROP = 0.27
CONDUCTANCE_SPAN = 0.27
LOAD_CURRENT = 54e-6

# IREF as the whole-circuit decks feed it. Their 100 MOhm to VDD adds about
# 10 nA to IREF, and the same resistor to ground took 8 nA away, which left
# the model's full scale 0.17 % below the running circuit's at tt_1v80_27C.
REFERENCE_LINES = (
    f"iiref  vdd   iref  {REFERENCE_CURRENT}",
    "riref  vdd   iref  100meg",
)

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class CharacterisationError(Exception):
    """A characterisation run failed or wrote an unreadable result."""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck_head(title, header, netlist, vdd):
    """Title, the netlist, the supply and IREF as the whole-circuit decks feed it."""
    return [title, f".include {header}", f".include {netlist}", "",
            "* supplies", f"vdd    vdd   0     {vdd}", *REFERENCE_LINES, ""]


def deck(header, netlist, vdd, trim_code):
    v_char = vdd - CHARACTERISATION_DROP
    lines = deck_head("ramp cells: per-cell currents, trim law, output conductance, loads",
                      header, netlist, vdd) + [
        "* trim code, then code 0 and each bit alone from the selector",
        f"vtrim  tsel  0     {TRIM_BITS + 1}",
    ]
    for bit in range(TRIM_BITS):
        lines.append(f"bt{bit}    ts{bit}   0     v = {vdd} * (abs(v(tsel) - {bit + 1}) < 0.5"
                     f" || v(tsel) > {TRIM_BITS + 0.5} && {trim_code >> bit & 1})")
        lines.append(f"rt{bit}    t{bit}    ts{bit}   1k")
    lines += [
        "xbias  iref  t0    t1    t2    t3    t4    vbn   vbc   vbd   vdd   0     ramp_bias",
        "",
        "* outputs held, one cell on at a time, all on above 99",
        f"voutp  outp  0     {v_char}",
        f"voutn  outn  0     {v_char}",
        "vsel   sel   0     -1",
    ]
    inputs = [f"on{cell}" for cell in range(UNITS)] + [f"f{bit}" for bit in range(FRACTIONS)]
    for position, name in enumerate(inputs):
        lines.append(f"b{name}  s{name}  0  v = {vdd} * max(abs(v(sel) - {position}) < 0.5, v(sel) > 99)")
        lines.append(f"r{name}  {name}  s{name}  1k")
    lines += [
        "xarray outp outn " + " ".join(inputs) + " vbn vbc vbd vdd 0 ramp_array",
        "",
        "* loads at half the full-scale current",
        "xload  lp    ln    vdd   0     ramp_load",
        f"ilp    lp    0     {LOAD_CURRENT}",
        f"iln    ln    0     {LOAD_CURRENT}",
        "",
        ".option klu",
        ".control",
        "set wr_singlescale",
        "option numdgt=10",
        f"dc vsel -1 {len(inputs) - 1} 1",
        "wrdata cells.txt i(voutn) i(voutp)",
        "alter vsel dc=100",
        f"dc voutn {v_char - CONDUCTANCE_SPAN / 2} {v_char + CONDUCTANCE_SPAN / 2} {CONDUCTANCE_SPAN / 2}",
        "wrdata conductance.txt i(voutn)",
        f"dc vtrim 0 {TRIM_BITS} 1",
        "wrdata trim.txt i(voutn)",
        "op",
        "wrdata loads.txt v(lp) v(ln)",
        "echo cells_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run and read
# ------------------------------------------------------------------------------
def read_columns(path, rows, columns):
    if not os.path.isfile(path):
        raise CharacterisationError(f"no result file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if data.shape != (rows, columns) or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: shape {data.shape}, expected {(rows, columns)}")
    return data


def run_deck(directory, name, text):
    """Runs NAME.sp in directory, which must end by echoing NAME_done.

    Decks may run side by side in one directory, so the shared .spiceinit is
    written only where it is missing or differs, never under a running deck.
    """
    init = os.path.join(directory, ".spiceinit")
    if not os.path.isfile(init) or open(init).read() != SPICE_INIT:
        with open(init, "w") as handle:
            handle.write(SPICE_INIT)
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=directory, capture_output=True, text=True)
    with open(os.path.join(directory, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or f"{name}_done" not in result.stdout:
        raise CharacterisationError(f"ngspice failed on {path}, see {name}.log")
    failed = log_errors(result.stdout + result.stderr)
    if failed:
        raise CharacterisationError(f"{path}: {failed[0]}, see {name}.log")


# ngspice reports some failures and carries on, the co-simulation's time
# reversal among them, and every one of them voids the run.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|time reversal|timestep too small|"
                        r"simulation\(s\) aborted|interrupted due to error", re.IGNORECASE)


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def characterise(directory, header, netlist, vdd, trim_code=16):
    """Model parameters of the array at one corner and sample."""
    run_deck(directory, "cells", deck(header, netlist, vdd, trim_code))

    inputs = UNITS + FRACTIONS
    cells = read_columns(os.path.join(directory, "cells.txt"), inputs + 1, 3)
    conductance = read_columns(os.path.join(directory, "conductance.txt"), 3, 2)
    trim = read_columns(os.path.join(directory, "trim.txt"), TRIM_BITS + 1, 2)
    loads = read_columns(os.path.join(directory, "loads.txt"), 1, 3)

    # Sources carry the sunk currents as negative values
    sunk = -cells[:, 1]
    currents = sunk[1:] - sunk[0]
    total = -conductance[:, 1]
    v_char = vdd - CHARACTERISATION_DROP
    slope = (total[2] - total[0]) / CONDUCTANCE_SPAN
    parameters = {
        "vdd": vdd,
        "r_p": (vdd - loads[0, 1]) / LOAD_CURRENT,
        "r_n": (vdd - loads[0, 2]) / LOAD_CURRENT,
        "lambda": slope / total[1],
        "v_char": v_char,
        "trim_char": float(trim_code),
    }
    for cell in range(UNITS):
        parameters[f"cell{cell}"] = currents[cell]
    for bit in range(FRACTIONS):
        parameters[f"frac{bit}"] = currents[UNITS + bit]

    # The trim bits add their currents, to within 0.01 % over all 32 codes
    # at tt_1v80_27C, so each code's full current is built from code 0 and
    # the five bits alone.
    base = -trim[0, 1]
    increments = [-trim[bit + 1, 1] - base for bit in range(TRIM_BITS)]
    for code in range(TRIM_CODES):
        parameters[f"trim{code}"] = base + sum(increments[bit] for bit in range(TRIM_BITS)
                                               if code >> bit & 1)
    return parameters


def fraction_figures(parameters):
    """The fraction weights against the mean unit, in % of a unit, and the
    block's scale, the sum of the three against 7/8 of the mean unit, in %."""
    unit = np.mean([parameters[f"cell{cell}"] for cell in range(UNITS)])
    weights = [parameters[f"frac{bit}"] / unit for bit in range(FRACTIONS)]
    errors = [100 * (weight - 2 ** bit / 8) for bit, weight in enumerate(weights)]
    return {
        "frac_eighth_error_pct": errors[0],
        "frac_quarter_error_pct": errors[1],
        "frac_half_error_pct": errors[2],
        "frac_weight_error_pct": max(abs(error) for error in errors),
        "frac_scale_error_pct": 100 * (sum(weights) / (1 - 1 / 2 ** FRACTIONS) - 1),
    }


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for key, value in parameters.items():
            handle.write(f"{key} {value:.9e}\n")
