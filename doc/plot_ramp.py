#!/usr/bin/env python3
# ==============================================================================
# plot_ramp.py    plot of a whole-circuit run for the datasheet
# ==============================================================================
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import corners  # noqa: E402
import ramp_levels as rl  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(f"usage: {argv[0]} WAVE_FILE PNG CORNER", file=sys.stderr)
        return 2
    corner = argv[3]
    vdd = corners.vdd(corner)
    waves = rl.read_waves(argv[1])
    edges, levels = rl.pass_levels(waves, vdd)
    step_min, step_max, full_scale = rl.step_figures(levels)
    lsb = full_scale / rl.UNITS
    time_us = waves["time"] * 1e6
    vd = waves["v(outp)"] - waves["v(outn)"]

    figure, (whole, steps) = plt.subplots(2, 1, figsize=(7, 5.5))
    whole.plot(time_us, vd, linewidth=0.6)
    whole.plot(edges * 1e6, levels, ".", markersize=3)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V(OUTP) - V(OUTN) (V)")
    whole.set_title(f"Range search, then one pass at index 40, fraction 5 ({corner})")
    whole.grid(alpha=0.3)

    steps.bar(range(1, rl.LEVELS), (levels[1:] - levels[:-1]) / lsb, width=0.8)
    steps.axhline(0.9, color="red", linewidth=0.8)
    steps.axhline(1.1, color="red", linewidth=0.8)
    steps.set_ylim(0.8, 1.2)
    steps.set_xlabel("level")
    steps.set_ylabel("step (LSB)")
    steps.set_title(f"Steps {step_min:.3f} to {step_max:.3f} LSB, FS {full_scale:.4f} V")
    steps.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
