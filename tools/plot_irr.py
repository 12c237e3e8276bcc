#!/usr/bin/env python3
"""Plots IRR and gain against frequency before and after calibration from one cal run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import irr  # noqa: E402


def load(folder: Path, codes: tuple):
    wanted = irr.read_ac(folder / f"ac_{codes[0]}_{codes[1]}_wanted.txt")[0]
    image = irr.read_ac(folder / f"ac_{codes[0]}_{codes[1]}_image.txt")[0]
    return wanted, image


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the cal bench")
    parser.add_argument("amp", type=int)
    parser.add_argument("phase", type=int)
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, default=Path("doc/irr_tt.png"))
    args = parser.parse_args()

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for label, codes, style in (("mid-code", (16, 16), "--"), (f"calibrated {args.amp}/{args.phase}",
                                                                (args.amp, args.phase), "-")):
        wanted, image = load(args.folder, codes)
        freq_mhz = wanted.freq / 1e6
        top.plot(freq_mhz, irr.irr_db(wanted.value, image.value), style, label=label)
        bottom.plot(freq_mhz, 20 * np.log10(np.abs(wanted.value)), style, label=label)
    top.axhline(36, color="grey", linewidth=0.8)
    top.axhline(40, color="grey", linewidth=0.8, linestyle=":")
    top.set_ylabel("IRR (dB)")
    top.legend()
    top.set_title(args.title)
    bottom.axhspan(10.5, 13.5, color="0.92")
    bottom.set_ylabel("gain (dB)")
    bottom.set_xlabel("frequency (MHz)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
