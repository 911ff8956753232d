#!/usr/bin/env python3
# ==============================================================================
# plot_model.py    INL estimate error of the worst model sample
# ==============================================================================
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def worst_sample(runs):
    """Run folder of the sample with the largest inl_error_lsb."""
    worst, folder = -1.0, None
    for log in glob.glob(os.path.join(runs, "*_sample_*", "command.log")):
        with open(log) as handle:
            found = re.search(r"^inl_error_lsb = (\S+)$", handle.read(), re.MULTILINE)
        if found is None:
            raise ValueError(f"{log}: no inl_error_lsb")
        if float(found.group(1)) > worst:
            worst, folder = float(found.group(1)), os.path.dirname(log)
    if folder is None:
        raise ValueError(f"no model samples under {runs}")
    return folder


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} MODEL_RUNS PNG", file=sys.stderr)
        return 2
    folder = worst_sample(argv[1])
    transition, inl, estimate, error = np.loadtxt(os.path.join(folder, "inl_worst.txt"), unpack=True)
    sample = folder.rsplit("_", 1)[-1]

    figure, (curves, errors) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    curves.plot(transition, inl, linewidth=0.8, label="host ADC")
    curves.plot(transition, estimate, linewidth=0.8, label="code-density estimate")
    curves.set_ylabel("INL (LSB)")
    curves.set_title(f"Worst of 40 samples (sample {sample}), worst of 100 host ADCs", fontsize=9)
    curves.legend(fontsize=8)
    curves.grid(alpha=0.3)
    errors.plot(transition, error, linewidth=0.8)
    errors.axhline(0.5, color="red", linewidth=0.6)
    errors.axhline(-0.5, color="red", linewidth=0.6)
    errors.set_xlabel("code transition")
    errors.set_ylabel("estimate error (LSB)")
    errors.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
