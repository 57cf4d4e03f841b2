#!/usr/bin/env python3
"""Step response at codes 1, 4 and 15, from the step bench, to doc/step.png."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from plotdata import F0_STEP_HZ, InputError, find_run, plot_command, read_wrdata, save

ROOT = Path(__file__).resolve().parents[2]
STEP_CODES = (1, 4, 15)
PERIODS_SHOWN = 3


def load(folder):
    run = find_run(folder, "step", "step_code1.txt")
    waves = {}
    for code in STEP_CODES:
        path = run / f"step_code{code}.txt"
        columns = read_wrdata(path, ["time", "v(out)", "v(src)"])
        time, out, source = columns["time"], columns["v(out)"], columns["v(src)"]

        # time from the input's 50% crossing, output from its value before the step
        middle = (source[0] + source[-1]) / 2
        if abs(source[-1] - source[0]) < 1e-3 or not np.any(source > middle):
            raise InputError(f"{path} holds no input step")
        after = time - time[np.argmax(source > middle)]
        span = PERIODS_SHOWN / (F0_STEP_HZ * code)
        if after[-1] < span:
            raise InputError(f"{path} ends {after[-1] * 1e6:.3g} us after the step, short of {span * 1e6:.3g} us")
        waves[code] = (after, out - out[0], source - source[0], span)
    return run, waves


def plot(waves, corner, out):
    figure, panels = plt.subplots(1, len(waves), figsize=(7, 4.5), dpi=100, sharey=True)
    for axes, (code, (after, output, source, span)) in zip(panels, waves.items()):
        shown = (after >= -0.1 * span) & (after <= span)
        final = output[-1]
        axes.plot(after[shown] * 1e6, source[shown] * 1e3, color="grey", linewidth=1, label="src")
        axes.plot(after[shown] * 1e6, output[shown] * 1e3, linewidth=1.2, label="out")
        for edge in (0.99 * final, 1.01 * final):
            axes.axhline(edge * 1e3, color="red", linestyle=":", linewidth=0.8)
        axes.set_title(f"Code {code}", fontsize=9)
        axes.set_xlabel("Time after step (us)")
        axes.grid(True, linewidth=0.3)

    panels[0].set_ylabel("Change (mV)")
    panels[0].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"100 mV input step at {corner}, conveyors from the extracted netlist, 1% band dotted", fontsize=9)
    save(figure, out)
    plt.close(figure)


def main(argv=None):
    plot_command("step_plot", __doc__, ROOT / "build/outside_ci/step_tt", ROOT / "doc/step.png", load, plot, argv)


if __name__ == "__main__":
    main()
