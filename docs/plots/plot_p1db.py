#!/usr/bin/env python3
"""Datasheet plot: 24 GHz gain against available input power, from the p1db.dat that
benches/p1db.sp writes (pairs of input dBm and output amplitude in volts across 50 ohm).
Usage: python3 docs/plots/plot_p1db.py RUN/spec/p1db/tt/p1db.dat docs/plots/p1db_tt.png"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


# what ran: the drawn cells of the models configuration run extracted in every RF bench
TITLE = "24 GHz compression, tt, core extracted"


def main(src, dst):
    v = np.array(open(src).read().split(), dtype=float).reshape(-1, 2)
    v = v[np.argsort(v[:, 0])]
    pin, a = v[:, 0], v[:, 1]
    gain = 10 * np.log10(a ** 2 / 100 / 1e-3) - pin
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.plot(pin, gain, "o-")
    ax.axhline(gain[0] - 1, color="r", lw=0.6, ls="--")
    ax.axvline(-20, color="0.5", lw=0.6, ls=":")
    ax.set_xlabel("available input power at 24 GHz (dBm)")
    ax.set_ylabel("gain (dB)")
    ax.set_title(TITLE)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
