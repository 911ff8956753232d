#!/usr/bin/env python3
# ==============================================================================
# model.py    full code-density test on the real-number model
# ==============================================================================
"""Characterises the sample, runs the model through a full test and prints
the host's INL estimate errors and the averaged-output spread."""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import host_adc  # noqa: E402
import ramp_cells  # noqa: E402

SOURCES = ("rtl/ramp_controller.sv", "model/ramp_model.sv", "benches/model_test.sv")
HOST_ADCS = 100
SINGLE_INDEX = 0


class ModelError(Exception):
    """The model run failed or printed an unreadable result."""


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
def run_model(directory, parameters, arguments):
    """Runs the model test in Icarus and returns its printed figures."""
    ramp_cells.write_parameters(os.path.join(directory, "parameters.txt"), parameters)
    program = os.path.join(directory, "model.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-s", "ramp_model_test", "-o", program]
                           + [os.path.join(ROOT, source) for source in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError("iverilog failed:\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", program, "+params=parameters.txt", "+levels=levels.txt"]
                         + arguments, cwd=directory, capture_output=True, text=True)
    with open(os.path.join(directory, "model.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError("the model run failed, see model.log")
    figures = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                figures[fields[0]] = int(fields[2])
            except ValueError:
                raise ModelError(f"unreadable model line: {line}") from None
    for name in ("trim_code", "range_fault", "levels", "cycles"):
        if name not in figures:
            raise ModelError(f"the model printed no {name}")
    return figures


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError("not run by signoff: " + " ".join(missing) + " unset")
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))


def write_worst(directory, levels, seed):
    """INL and its estimate at every transition of the worst host ADC, for the datasheet."""
    adc = host_adc.FlashAdc(np.random.default_rng(seed))
    estimate = host_adc.histogram_inl(host_adc.histogram(adc.convert(levels.ravel())))
    transitions = np.arange(1, host_adc.CODES)
    np.savetxt(os.path.join(directory, "inl_worst.txt"),
               np.column_stack((transitions, adc.inl(), estimate, estimate - adc.inl())),
               fmt=("%d", "%.6f", "%.6f", "%.6f"),
               header=f"host ADC seed {seed}: transition, INL, estimate, error (LSB)")


# ------------------------------------------------------------------------------
# Full test
# ------------------------------------------------------------------------------
def main():
    directory, header, netlist, vdd = environment()
    parameters = ramp_cells.characterise(directory, header, netlist, vdd)
    figures = run_model(directory, parameters, ["+mode=0"])
    if figures["range_fault"] != 0:
        raise ModelError(f"the model's search ended in a range fault at code {figures['trim_code']}")
    levels = host_adc.read_levels(os.path.join(directory, "levels.txt"))

    # The same 100 host ADCs for every sample
    full, single = [], []
    for seed in range(1, HOST_ADCS + 1):
        adc = host_adc.FlashAdc(np.random.default_rng(seed))
        full.append(host_adc.estimate_error(adc, levels.ravel())[0])
        single.append(host_adc.estimate_error(adc, levels[SINGLE_INDEX].ravel())[0])
    write_worst(directory, levels, 1 + int(np.argmax(full)))

    cells = [parameters[f"cell{cell}"] for cell in range(host_adc.UNITS)]
    full_scale = np.mean(levels[:, :, -1] - levels[:, :, 0])
    print(f"trim_code = {figures['trim_code']}")
    print(f"fs_excess_pct = {100 * (full_scale - 1.0):.4f}")
    print(f"cell_sigma_pct = {100 * np.std(cells) / np.mean(cells):.4f}")
    print(f"inl_error_lsb = {max(full):.4f}")
    print(f"inl_error_single_lsb = {max(single):.4f}")
    print(f"spread_ratio = {host_adc.spread_ratio(levels, cells):.4f}")
    for name, value in ramp_cells.fraction_figures(parameters).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, ramp_cells.CharacterisationError, host_adc.LevelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
