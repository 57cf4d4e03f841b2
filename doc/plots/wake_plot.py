"""Time to within 2 mV after pd falls, against code, from the runs of make wake-char."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "wake_char"
PICTURE = ROOT / "doc" / "wake_up.png"

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_rclow", "ss_hot"]
SIDES = {"above": "+0.2 V", "below": "-0.2 V"}
CODES = range(1, 16)
FIGURES = [
    "wake_code{}_out_v",
    "wake_code{}_2mv_us",
    "wake_code{}_2mv_settled",
    "wake_code{}_tenth_pct_us",
    "wake_code{}_tenth_pct_settled",
    "wake_code{}_at40_mv",
    "wake_code{}_at100_mv",
    "park_code{}_us",
    "park_code{}_parked",
]
LIMIT_US = 40


class MissingRun(Exception):
    pass


def read_run(corner, side):
    """Every figure of one run, as its deck printed it."""
    summary = RUNS / f"wake_char_{corner}_{side}.log"
    if not summary.is_file():
        raise MissingRun(f"{summary} is missing")
    if not summary.read_text(errors="replace").startswith(f"wake_char {corner} "):
        raise MissingRun(f"{summary} does not start with the figures of wake_char at {corner}")

    logs = sorted((RUNS / f"wake_char_{corner}_{side}" / "spec" / "wake_char").glob("*/run.log"))
    if len(logs) != 1:
        raise MissingRun(f"expected one run.log for {corner} {side}, found {len(logs)}")
    text = logs[0].read_text(errors="replace")

    figures = {}
    for code in CODES:
        for pattern in FIGURES:
            name = pattern.format(code)
            values = re.findall(rf"^{name} = (\S+)$", text, flags=re.M)
            if len(values) != 1:
                raise MissingRun(f"{logs[0]} prints {name} {len(values)} times, not once")
            figures[name] = float(values[0])
    return figures


def read_all():
    return {(corner, side): read_run(corner, side) for corner in CORNERS for side in SIDES}


def plot(runs):
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]

    for corner, color in zip(CORNERS, colors):
        for side, style in zip(SIDES, ["-", "--"]):
            figures = runs[corner, side]
            times = [figures[f"wake_code{code}_2mv_us"] for code in CODES]
            label = corner if side == "above" else None
            axes.plot(CODES, times, style, color=color, marker="o", markersize=3, label=label)

            # a code that never settled is drawn at its lower bound, crossed out
            failed = [code for code in CODES if figures[f"wake_code{code}_2mv_settled"] != 1]
            axes.plot(failed, [figures[f"wake_code{code}_2mv_us"] for code in failed], "x", color=color, markersize=9)

    axes.axhline(LIMIT_US, color="black", linewidth=1)
    axes.text(15, LIMIT_US, f"{LIMIT_US} us, wake row", ha="right", va="bottom", fontsize=8)
    axes.plot([], [], "-", color="gray", label="input +0.2 V")
    axes.plot([], [], "--", color="gray", label="input -0.2 V")

    axes.set_xlabel("Code")
    axes.set_ylabel("Time to within 2 mV after pd falls (us)")
    axes.set_xticks(list(CODES))
    highest = max(runs[key][f"wake_code{code}_2mv_us"] for key in runs for code in CODES)
    axes.set_ylim(0, max(LIMIT_US, highest) * 1.15)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(PICTURE, dpi=100)


def main():
    try:
        runs = read_all()
    except MissingRun as error:
        print(f"wake_plot: {error}", file=sys.stderr)
        return 1
    plot(runs)
    print(f"wrote {PICTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
