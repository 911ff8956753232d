#!/usr/bin/env python3
# ==============================================================================
# logic.py    controller logic benches under Icarus
# ==============================================================================
"""Builds and runs the controller's logic benches and prints their figures."""

import os
import re
import subprocess
import sys

SOURCES = ["rtl/ramp_controller.sv", "model/ramp_model.sv"]
RUN_SECONDS = 600

# Bench, top module and the figures that its log must hold once
BENCHES = [
    ("benches/logic.sv", "ramp_logic_test", ("failures", "checks")),
    ("benches/logic_reset.sv", "ramp_logic_reset_test", ("reset_unknowns",)),
]


class BenchError(Exception):
    """A bench did not build, did not finish or printed no readable figure."""


def run(command, log_path):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran longer than {RUN_SECONDS} s") from None
    output = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(output)
    return result.returncode, output


def figures_of(output, names, log_path):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{log_path}: no single readable '{name} = N' line")
        figures[name] = int(found[0])
    return figures


def run_bench(work_dir, bench, top, names):
    stem = os.path.splitext(os.path.basename(bench))[0]
    image = os.path.join(work_dir, stem + ".vvp")

    # Build
    build_log = os.path.join(work_dir, stem + ".build.log")
    status, output = run(["iverilog", "-g2012", "-s", top, "-o", image] + SOURCES + [bench],
                         build_log)
    if status != 0 or not os.path.isfile(image):
        raise BenchError(f"{bench} did not compile, see {build_log}:\n{output.strip()}")

    # Run
    run_log = os.path.join(work_dir, stem + ".log")
    status, output = run(["vvp", "-n", image], run_log)
    if status != 0 or "VVP ERROR" in output or "FATAL" in output or "$finish called" not in output:
        tail = "\n".join(output.strip().splitlines()[-20:])
        raise BenchError(f"{bench} crashed or did not finish (exit {status}), see {run_log}:\n{tail}")

    for line in output.splitlines():
        if line.startswith(("FAIL", "TIMEOUT", "unknown output bits")):
            print(line, file=sys.stderr)
    return figures_of(output, names, run_log)


def main():
    work_dir = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(work_dir, exist_ok=True)

    figures = {}
    try:
        for bench, top, names in BENCHES:
            figures.update(run_bench(work_dir, bench, top, names))
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "checks", "reset_unknowns"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
