#!/usr/bin/env python3
"""Datasheet plot: S11 and S21 of the whole receive input (ladder + lna) after calibration,
1-100 GHz, at the five corners, from the Touchstone files that benches/sparam.sp writes
(spec/sparam/<corner>/lna.s2p; each corner's own trim search found its code). The bands
(23-25, 57-63 GHz) are shaded; the limits are drawn where they apply (S11 <= -7 dB over each
band, gain >= 12 dB at 24 GHz and >= 8 dB at 60 GHz).
Usage: python3 docs/plots/plot_sparam.py RUN OUT.png   (RUN: the signoff sim --out folder;
make plot-sparam)"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import skrf as rf

import runs

BANDS = ((23, 25), (57, 63))
S11_MAX = -7.0                       # dB, over both bands
GAIN_MIN = ((24, 12.0), (60, 8.0))   # (GHz, dB)


def main(run, out):
    nets = {c: rf.Network(str(runs.need(runs.corner_dir(run, "sparam", c) / "lna.s2p")))
            for c in runs.CORNERS}
    when = runs.run_time(run, "sparam", runs.CORNERS)
    fig, (a11, a21) = plt.subplots(1, 2, figsize=runs.FIGSIZE, sharex=True)
    for c, net in nets.items():
        f = net.f / 1e9
        lw = 1.4 if c == "tt" else 0.8
        a11.plot(f, net.s_db[:, 0, 0], lw=lw, label=c)
        a21.plot(f, net.s_db[:, 1, 0], lw=lw, label=c)
    for ax in (a11, a21):
        for lo, hi in BANDS:
            ax.axvspan(lo, hi, color="0.88", zorder=0)
        ax.set_xlim(1, 100)
        ax.set_xlabel("frequency (GHz)", fontsize=8)
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
    for lo, hi in BANDS:
        a11.hlines(S11_MAX, lo, hi, color="r", lw=2)
    for f0, g in GAIN_MIN:
        a21.hlines(g, f0 - 1, f0 + 1, color="r", lw=2)
    a11.set_ylim(-25, 0)
    a11.set_ylabel("S11 (dB)", fontsize=8)
    a11.set_title("S11; limit -7 dB in the bands", fontsize=8)
    a21.set_ylim(-20, 25)
    a21.set_ylabel("S21 (dB)", fontsize=8)
    a21.set_title("S21; limits 12 dB at 24, 8 dB at 60 GHz", fontsize=8)
    a21.legend(fontsize=6.5, loc="lower center", ncol=2)
    fig.suptitle(f"okadualband input after calibration, five corners, {runs.source(run)}\n"
                 f"(sparam, {when})", fontsize=8.5)
    fig.tight_layout()
    runs.figure(out, fig)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
