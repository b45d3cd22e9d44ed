#!/usr/bin/env python3
"""Datasheet plot: S11 and S21 of the whole receive input (ladder + lna) after calibration,
from the Touchstone file that benches/sparam.sp writes. Usage:
  python3 docs/plots/plot_sparam.py RUN/spec/sparam/tt/lna.s2p docs/plots/sparam_tt.png"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import skrf as rf


# what ran: the drawn cells of the models configuration run extracted in every RF bench
TITLE = "okadualband input, tt, core extracted, after calibration"


def main(src, dst):
    net = rf.Network(src)
    f = net.f / 1e9
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(f, net.s_db[:, 1, 0], label="S21")
    ax.plot(f, net.s_db[:, 0, 0], label="S11")
    ax.plot(f, net.s_db[:, 1, 1], label="S22", lw=0.8)
    for lo, hi in ((23, 25), (57, 63)):
        ax.axvspan(lo, hi, color="0.85", zorder=0)
    ax.axhline(-7, color="r", lw=0.6, ls="--")
    ax.set_xlim(1, 100)
    ax.set_ylim(-30, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_title(TITLE)
    ax.grid(True, lw=0.3)
    ax.legend(loc="lower left")
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
