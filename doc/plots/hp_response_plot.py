#!/usr/bin/env python3
"""High-pass magnitude response at every code, from the high-pass response bench, to doc/hp_response.png."""

import functools
from pathlib import Path

from plotdata import plot_command
from response_plot import load, plot

ROOT = Path(__file__).resolve().parents[2]


def main(argv=None):
    plot_command("hp_response_plot", __doc__, ROOT / "build/outside_ci_hp/response_tt", ROOT / "doc/hp_response.png",
                 load, functools.partial(plot, title="High-pass magnitude response"), argv)


if __name__ == "__main__":
    main()
