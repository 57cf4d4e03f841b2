#!/usr/bin/env python3
"""Magnitude response at every code, from the response bench, to doc/response.png."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plotdata import CODES, InputError, find_run, plot_command, read_wrdata, save

ROOT = Path(__file__).resolve().parents[2]


def load(folder):
    run = find_run(folder, "response", "response_code1.txt")
    curves = {}
    for code in CODES:
        path = run / f"response_code{code}.txt"
        columns = read_wrdata(path, ["frequency", "gain_db"])

        # A sweep cut short would plot as a response that ends early.
        frequency = columns["frequency"]
        if frequency[0] > 1.01e3 or frequency[-1] < 29.9e6:
            raise InputError(f"{path} spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not 1 kHz to 30 MHz")
        curves[code] = (frequency, columns["gain_db"])
    return run, curves


def plot(curves, corner, out, title="Magnitude response"):
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    colors = plt.get_cmap("viridis")
    for code, (frequency, gain) in curves.items():
        axes.semilogx(frequency, gain, color=colors((code - 1) / 14), linewidth=1)

    lowest = min(gain.min() for _, gain in curves.values())
    axes.set_xlim(1e3, 30e6)
    axes.set_ylim(max(lowest, -80) - 2, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|out / src| (dB)")
    axes.set_title(f"{title}, codes 1 to 15, {corner}, conveyors from the extracted netlist", fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)

    scale = plt.cm.ScalarMappable(cmap=colors, norm=matplotlib.colors.Normalize(1, 15))
    bar = figure.colorbar(scale, ax=axes, ticks=[1, 4, 8, 12, 15])
    bar.set_label("Code")

    save(figure, out)
    plt.close(figure)


def main(argv=None):
    plot_command("response_plot", __doc__, ROOT / "build/outside_ci/response_tt", ROOT / "doc/response.png", load, plot, argv)


if __name__ == "__main__":
    main()
