#!/usr/bin/env python3
"""Plots S21 and S11 at every corner from the sp runs of a sign-off (doc/sparams.png)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from results_table import CORNERS


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 12:
        raise SystemExit(f"{path}: expected 12 columns of wrdata output")
    frequency = data[:, 0]
    s11 = data[:, 1] + 1j * data[:, 2]
    s21 = data[:, 4] + 1j * data[:, 5]
    return frequency, s11, s21


def main():
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    label = sys.argv[3] if len(sys.argv) > 3 else str(runs)
    figure, (gain, match) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        frequency, s11, s21 = load(runs / corner / "sparams.txt")
        gain.plot(frequency / 1e9, 20 * np.log10(abs(s21)), label=corner)
        match.plot(frequency / 1e9, 20 * np.log10(abs(s11)), label=corner)
    for axis in (gain, match):
        axis.axvspan(57, 64, color="0.9")
        axis.grid(True, lw=0.3)
    gain.set_ylabel("S21 (dB)")
    gain.set_ylim(-10, 35)
    match.set_ylabel("S11 (dB)")
    match.set_ylim(-25, 0)
    match.set_xlabel("frequency (GHz)")
    match.set_xlim(20, 120)
    gain.legend(fontsize=8)
    gain.set_title(f"prism-tap, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
