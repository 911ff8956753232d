#!/usr/bin/env python3
# ==============================================================================
# plot_timing.py    host timing diagram from a whole-circuit run
# ==============================================================================
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import corners  # noqa: E402
import ramp_levels as rl  # noqa: E402

TRACES = (("v(clk)", "CLK"), ("v(rst_n)", "rst_n"), ("v(cmp_sample)", "cmp_sample"),
          ("v(cmp_strobe)", "cmp_strobe"), ("v(trim_valid)", "trim_valid"),
          ("v(fault)", "range_fault"), ("v(sample)", "sample"))
WINDOWS = ((0.15e-6, 2.35e-6, "Reset and range search"), (2.0e-6, 2.6e-6, "Start of the pass"))


def main(argv):
    if len(argv) != 4:
        print(f"usage: {argv[0]} WAVE_FILE PNG CORNER", file=sys.stderr)
        return 2
    corner = argv[3]
    vdd = corners.vdd(corner)
    waves = rl.read_waves(argv[1])
    time = waves["time"]
    vd = waves["v(outp)"] - waves["v(outn)"]

    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex="col",
                                gridspec_kw={"height_ratios": (3, 1.3)})
    for column, (begin, end, title) in enumerate(WINDOWS):
        shown = (time >= begin) & (time <= end)
        logic, analog = axes[0, column], axes[1, column]
        for row, (name, text) in enumerate(TRACES):
            offset = 1.5 * (len(TRACES) - 1 - row)
            logic.plot(time[shown] * 1e6, offset + waves[name][shown] / vdd, linewidth=0.7)
            logic.text(begin * 1e6, offset + 0.35, text + " ", ha="right", fontsize=7)
        logic.set_yticks([])
        logic.set_title(f"{title} ({corner})", fontsize=9)
        analog.plot(time[shown] * 1e6, vd[shown], linewidth=0.7)
        analog.set_xlabel("time (us)")
        analog.grid(alpha=0.3)
    axes[1, 0].set_ylabel("OUTP - OUTN (V)")
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
