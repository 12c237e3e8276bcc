#!/usr/bin/env python3
"""Plots IRR and gain against frequency before and after calibration from cal run folders (needs matplotlib)."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import irr  # noqa: E402

MID_CODES = (16, 16)
LIMITS_DB = (36, 40)          # band and 1 MHz rows
GAIN_WINDOW_DB = (10.5, 13.5)
IMBALANCE = re.compile(r"imb_db_(-?[0-9.]+)_imb_deg_(-?[0-9.]+)")


def calibrated_codes(folder: Path) -> tuple:
    """Frozen amplitude and phase codes as the cal bench printed them."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise irr.MeasurementError(f"{log}: no such log")
    codes = []
    for name in ("amp_code", "phase_code"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log.read_text())
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0]) or int(found[0]) > 31:
            raise irr.MeasurementError(f"{log}: {name} is {found or 'missing'}")
        codes.append(int(found[0]))
    return tuple(codes)


def load(folder: Path, codes: tuple):
    wanted = irr.read_ac(folder / f"ac_{codes[0]}_{codes[1]}_wanted.txt")[0]
    image = irr.read_ac(folder / f"ac_{codes[0]}_{codes[1]}_image.txt")[0]
    return wanted, image


def label(folder: Path) -> str:
    match = IMBALANCE.search(folder.name)
    if not match:
        return folder.name
    return f"{float(match.group(2)):+g} deg, {float(match.group(1)):+g} dB"


def plot(columns: list, out: Path, title: str) -> None:
    # Imported here, because CI installs no matplotlib and the tests import this module.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, axes = plt.subplots(2, len(columns), figsize=(3 * len(columns) + 0.6, 5.4),
                                sharex=True, sharey="row", squeeze=False)
    legend = {}
    for column, (corner, folders) in enumerate(columns):
        top, bottom = axes[0][column], axes[1][column]
        for index, folder in enumerate(folders):
            colour = f"C{index}"
            for codes, style in ((MID_CODES, "--"), (calibrated_codes(folder), "-")):
                wanted, image = load(folder, codes)
                freq_mhz = wanted.freq / 1e6
                line, = top.plot(freq_mhz, irr.irr_db(wanted.value, image.value), style, color=colour, linewidth=1)
                bottom.plot(freq_mhz, 20 * np.log10(np.abs(wanted.value)), style, color=colour, linewidth=1)
                if style == "-":
                    legend.setdefault(label(folder), line)
        for limit, style in zip(LIMITS_DB, (":", "-.")):
            top.axhline(limit, color="grey", linewidth=0.8, linestyle=style)
        bottom.axhspan(*GAIN_WINDOW_DB, color="0.92")
        top.set_title(corner, fontsize=10)
        bottom.set_xlabel("frequency (MHz)", fontsize=9)
        for axis in (top, bottom):
            axis.grid(True, linewidth=0.3)
            axis.tick_params(labelsize=8)
    axes[0][0].set_ylabel("IRR (dB)")
    axes[1][0].set_ylabel("gain (dB)")
    if title:
        figure.suptitle(title, fontsize=9)

    # Calibrated codes solid, mid-code dashed, one colour an imbalance
    handles = list(legend.values()) + [Line2D([], [], color="0.3", linestyle=style, linewidth=1)
                                       for style in ("-", "--")]
    labels = list(legend) + ["calibrated", "mid-code"]
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out, dpi=72)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", action="append", required=True, metavar=("NAME", "FOLDER"),
                        help="a column: its title, then the cal run folders drawn in it")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, default=Path("doc/irr_corners.png"))
    args = parser.parse_args()

    columns = []
    for entry in args.corner:
        if len(entry) < 2:
            parser.error(f"--corner {entry[0]} names no folder")
        columns.append((entry[0], [Path(folder) for folder in entry[1:]]))
    try:
        plot(columns, args.out, args.title)
    except irr.MeasurementError as error:
        print(f"plot_irr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
