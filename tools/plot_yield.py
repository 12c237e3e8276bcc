#!/usr/bin/env python3
"""Histogram of band-minimum IRR over the model seeds of one mc run (needs matplotlib)."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("seed", "imb_db", "imb_deg", "amp_code", "phase_code", "steps", "irr_1mhz_db", "irr_band_db",
           "quiet_irr_band_db")
LIMIT_DB = 36.0


class YieldError(ValueError):
    pass


def read_seeds(path: Path, column: str = "irr_band_db") -> np.ndarray:
    """One figure of every seed in mc_seeds.csv, irr_band_db unless told."""
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path}: no such table")
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise YieldError(f"{path}: columns {reader.fieldnames}, expected {','.join(COLUMNS)}")
        values, seeds = [], set()
        for row in reader:
            where = f"{path}:{reader.line_num}"
            if None in row or None in row.values():
                raise YieldError(f"{where}: {len(row)} fields")
            try:
                seed = int(row["seed"])
                value = float(row[column])
            except ValueError:
                raise YieldError(f"{where}: not a seed and a figure: {row['seed']!r}, {row[column]!r}")
            if not math.isfinite(value):
                raise YieldError(f"{where}: {column} is {value}")
            if seed in seeds:
                raise YieldError(f"{where}: seed {seed} twice")
            seeds.add(seed)
            values.append(value)
    if not values:
        raise YieldError(f"{path}: no seeds")
    return np.array(values)


def first_percentile(values) -> float:
    """Nearest-rank first percentile, the rank the mc bench takes: the 2nd lowest of 200."""
    ordered = np.sort(np.asarray(values, float))
    if ordered.size == 0:
        raise YieldError("no values")
    return float(ordered[max(1, math.ceil(0.01 * ordered.size)) - 1])


def plot(values: np.ndarray, out: Path, title: str, quiet: np.ndarray | None = None) -> None:
    # Imported here, because CI installs no matplotlib and the tests import this module.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p1 = first_percentile(values)
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    every = values if quiet is None else np.concatenate([values, quiet])
    low = math.floor(min(every.min(), LIMIT_DB) - 1)
    high = math.ceil(every.max() + 1)
    bins = np.arange(low, high + 0.5, 0.5)
    axis.hist(values, bins=bins, color="C0", edgecolor="white", linewidth=0.4, label="with det noise")
    if quiet is not None:
        axis.hist(quiet, bins=bins, histtype="step", color="C2", linewidth=1.2,
                  label=f"without det noise, first percentile {first_percentile(quiet):.1f} dB")
    axis.axvline(LIMIT_DB, color="C3", linewidth=1.2, label=f"limit {LIMIT_DB:g} dB")
    axis.axvline(p1, color="k", linestyle="--", linewidth=1, label=f"first percentile {p1:.1f} dB")
    axis.set_xlabel("band-minimum IRR, 0.5 to 2 MHz (dB)", fontsize=9)
    axis.set_ylabel("seeds", fontsize=9)
    axis.set_title(title or f"{values.size} model seeds", fontsize=9)
    # Headroom, so the legend clears the bars wherever they fall
    axis.set_ylim(0, 1.8 * axis.get_ylim()[1])
    axis.legend(fontsize=8, loc="upper left", frameon=True, framealpha=0.9)
    axis.tick_params(labelsize=8)
    axis.grid(True, linewidth=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="mc_seeds.csv of the mc bench")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, default=Path("doc/yield.png"))
    args = parser.parse_args(argv)
    try:
        values = read_seeds(args.table)
        quiet = read_seeds(args.table, "quiet_irr_band_db")
        plot(values, args.out, args.title, quiet)
    except YieldError as error:
        print(f"plot_yield: {error}", file=sys.stderr)
        return 1
    print(f"seeds = {values.size}")
    print(f"irr_band_p1_db = {first_percentile(values):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
