"""Code-ratio histogram from the summing banks' measured unit mismatch, through the model.

usage: python3 -m model.histogram SAMPLES_DIR PARAMS.json PNG [DRAWS]

SAMPLES_DIR holds one folder a mismatch sample of benches/model_conveyor.spice, each with
its run.log. PARAMS.json is the model bench's parameter file at the same corner.
"""

import copy
import math
import sys
from pathlib import Path

import numpy as np

from model import bench, ladder

BITS = range(4)
RATIO_CODES = (2, 4, 8, 15)
SEED = 20261224


def bank_gains(samples_dir, output):
    """Each sample's current gain of bits 0 to 3 alone, per ampere of X current."""
    rows = []
    folders = sorted(path for path in Path(samples_dir).iterdir() if (path / "run.log").is_file())
    if len(folders) < 8:
        raise ValueError(f"{samples_dir}: {len(folders)} samples, at least 8 are needed")
    for folder in folders:
        figures = bench.read_figures((folder / "run.log").read_text(), str(folder))
        rows.append([abs(bench.phasor(figures, 2**bit, f"alpha_{output}", "low")) for bit in BITS])
    return np.array(rows)


def unit_spread(gains):
    """Mean and sigma of one unit's gain.

    Bit k sums 2^k units that share the output pair as reference, so its variance is
    4^k var(common) + 2^k var(unit). A least-squares fit over the four bits separates the two.
    """
    weight = np.array([2.0**bit for bit in BITS])
    variance = gains.var(axis=0, ddof=1)
    design = np.column_stack([weight**2, weight])
    (common, unit), *_ = np.linalg.lstsq(design, variance, rcond=None)
    mean = float(np.mean(gains.mean(axis=0) / weight))
    return mean, math.sqrt(max(unit, 0.0)), math.sqrt(max(common, 0.0))


def draw_bank(rng, mean, sigma):
    units = rng.normal(mean, sigma, 15)
    sums = [units[0], units[1:3].sum(), units[3:7].sum(), units[7:15].sum()]
    return sums[0], [value / sums[0] for value in sums]


def ratio_error(params):
    f0 = {code: ladder.cutoff(params, code)[0] for code in (1, *RATIO_CODES)}
    return max(abs(f0[code] / (code * f0[1]) - 1) for code in RATIO_CODES)


def main(argv):
    if len(argv) not in (4, 5):
        raise SystemExit(__doc__)
    samples_dir, params_path, png = argv[1:4]
    draws = int(argv[4]) if len(argv) == 5 else 4000
    nominal = ladder.load_params(params_path)

    spread = {output: unit_spread(bank_gains(samples_dir, output)) for output in ("zp", "zn")}
    for output, (mean, unit, common) in spread.items():
        print(f"{output} unit gain {mean:.5f}, unit sigma {100 * unit / mean:.3f}%, "
              f"common sigma {100 * common / mean:.3f}%")

    rng = np.random.default_rng(SEED)
    errors = []
    for _ in range(draws):
        params = copy.deepcopy(nominal)
        for conveyor, outputs in (("conveyor1", ("zp",)), ("conveyor2", ("zp", "zn"))):
            for output in outputs:
                lsb, weights = draw_bank(rng, *spread[output][:2])
                params[conveyor][f"alpha_{output}"]["dc"] = lsb
                params[conveyor][f"weights_{output}"] = weights
        errors.append(100 * ratio_error(params))
    errors = np.array(errors)

    nominal_pct = 100 * ratio_error(nominal)
    print(f"corner {nominal['corner']}: {draws} draws, nominal ratio error {nominal_pct:.2f}%")
    print(f"ratio error mean {errors.mean():.2f}%, sigma {errors.std():.2f}%, "
          f"99.9th percentile {np.percentile(errors, 99.9):.2f}%, worst {errors.max():.2f}%")
    print(f"within 5%: {np.mean(errors <= 5):.4f}, within 2%: {np.mean(errors <= 2):.4f}")
    plot(errors, nominal_pct, nominal["corner"], png)


def plot(errors, nominal_pct, corner, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=110)
    axes.hist(errors, bins=60, color="#4a7ab5")
    axes.axvline(5, color="#b03030", label="limit, 5%")
    axes.axvline(nominal_pct, color="#333333", linestyle="--", label=f"no mismatch, {nominal_pct:.2f}%")
    axes.set_xlabel("worst |f0(N) / (N f0(1)) - 1| over N = 2, 4, 8, 15 (%)")
    axes.set_ylabel("draws")
    axes.set_title(f"Code ratio under bank mismatch, model, {corner}")
    axes.legend(frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (bench.BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
