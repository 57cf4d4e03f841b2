#!/usr/bin/env python3
"""High-pass magnitude response at every code, from the high-pass response bench, to doc/hp_response.png."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plotdata import plot_command, save
from response_plot import load

ROOT = Path(__file__).resolve().parents[2]


def plot(curves, corner, out):
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    colors = plt.get_cmap("viridis")
    for code, (frequency, gain) in curves.items():
        axes.semilogx(frequency, gain, color=colors((code - 1) / 14), linewidth=1)

    lowest = min(gain.min() for _, gain in curves.values())
    axes.set_xlim(1e3, 30e6)
    axes.set_ylim(max(lowest, -80) - 2, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|out / src| (dB)")
    axes.set_title(f"High-pass magnitude response, codes 1 to 15, {corner}, conveyors from the extracted netlist",
                   fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)

    scale = plt.cm.ScalarMappable(cmap=colors, norm=matplotlib.colors.Normalize(1, 15))
    bar = figure.colorbar(scale, ax=axes, ticks=[1, 4, 8, 12, 15])
    bar.set_label("Code")

    save(figure, out)
    plt.close(figure)


def main(argv=None):
    plot_command("hp_response_plot", __doc__, ROOT / "build/outside_ci_hp/response_tt", ROOT / "doc/hp_response.png",
                 load, plot, argv)


if __name__ == "__main__":
    main()
