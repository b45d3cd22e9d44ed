#!/usr/bin/env python3
"""Datasheet plot: noise figure (290 K source) of the whole receive input after calibration,
10-80 GHz, from docs/plots/decks/nf_sweep.sp (the noise bench's set-up, swept wider; each
corner's own trim search found its code): spec/nf_sweep/<corner>/nf_sweep.txt, wrdata pairs
(frequency in Hz, NF in dB). The bands are shaded and the rows' limits drawn where they apply
(NF <= 5 dB at 24 GHz, <= 7.5 dB at 60 GHz). .noise is small-signal about the calibrated operating point: the trim search's
sources hold the code found (DONE high) and the comparator's clock is at DC, so the bias side
adds only its linearised noise.
Usage: python3 docs/plots/plot_nf.py RUN OUT.png CORNER[,CORNER...]   (make plot-nf)"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import runs

BANDS = ((23, 25), (57, 63))              # GHz
LIMITS = ((24, 5.0), (60, 7.5))            # the rows: NF limit (dB) at 24 and 60 GHz


def read(run, corner):
    d = np.loadtxt(runs.need(runs.corner_dir(run, "nf_sweep", corner) / "nf_sweep.txt"), ndmin=2)
    if d.shape[0] != 71 or d.shape[1] < 2:
        runs.fail(f"{run}: nf_sweep.txt at {corner} has shape {d.shape}, expected 71 x 2")
    return d[:, 0] / 1e9, d[:, 1]


def main(run, out, corners):
    when = runs.run_time(run, "nf_sweep", corners)
    fig, ax = plt.subplots(figsize=runs.FIGSIZE)
    for c in corners:
        f, nf = read(run, c)
        ax.plot(f, nf, lw=1.4 if c == "tt" else 0.9,
                label=f"{c} ({np.interp(24, f, nf):.2f} / {np.interp(60, f, nf):.2f} dB)")
    for lo, hi in BANDS:
        ax.axvspan(lo, hi, color="0.88", zorder=0)
    for f0, lim in LIMITS:
        ax.hlines(lim, f0 - 1, f0 + 1, color="r", lw=2)
    ax.set_xlim(10, 80)
    ax.set_ylim(0, 12)
    ax.set_xlabel("frequency (GHz)", fontsize=8)
    ax.set_ylabel("NF at 290 K (dB)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left", title="corner (NF at 24 / 60 GHz)", title_fontsize=7)
    ax.set_title(f"okadualband noise figure after calibration, .noise, {runs.source(run)}\n"
                 f"(nf_sweep deck, {when}); limits 5 dB at 24, 7.5 dB at 60 GHz", fontsize=8.5)
    fig.tight_layout()
    runs.figure(out, fig)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3].split(","))
