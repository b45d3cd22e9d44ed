#!/usr/bin/env python3
"""Datasheet plot: 24 GHz gain against available input power, after calibration, from the p1db
bench (benches/p1db.sp; each corner's own trim search found its code): spec/p1db/<corner>/p1db.dat
holds pairs of input dBm and output amplitude in volts across 50 ohm; post.log holds the bench's
ip1db_dbm, marked on each curve. The row's limit (input P1dB >= -20 dBm) is drawn.
Usage: python3 docs/plots/plot_p1db.py RUN OUT.png CORNER[,CORNER...]   (make plot-p1db)"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import runs

P1DB_MIN = -20.0     # dBm, the row p1db_24


def read(run, corner):
    d = runs.corner_dir(run, "p1db", corner)
    v = np.array(runs.need(d / "p1db.dat").read_text().split(), dtype=float)
    if v.size < 8 or v.size % 2:
        runs.fail(f"{d}/p1db.dat: {v.size} numbers, expected input/amplitude pairs")
    v = v.reshape(-1, 2)
    v = v[np.argsort(v[:, 0])]
    m = re.search(r"^ip1db_dbm = (\S+)", runs.need(d / "post.log").read_text(), re.M)
    if not m:
        runs.fail(f"{d}/post.log: no ip1db_dbm")
    pin, amp = v[:, 0], v[:, 1]
    return pin, 10 * np.log10(amp ** 2 / (2 * 50) / 1e-3) - pin, float(m.group(1))


def main(run, out, corners):
    when = runs.run_time(run, "p1db", corners)
    fig, ax = plt.subplots(figsize=runs.FIGSIZE)
    for i, c in enumerate(corners):
        pin, gain, p1 = read(run, c)
        ax.plot(pin, gain, "o-", ms=3, color=f"C{i}", label=f"{c}: input P1dB {p1:.2f} dBm")
        ax.plot(p1, np.interp(p1, pin, gain), "x", ms=9, mew=2, color=f"C{i}")
        ax.hlines(gain[0] - 1, pin[0], pin[-1], color=f"C{i}", lw=0.6, ls="--")
    ax.axvline(P1DB_MIN, color="r", lw=1.2, label="limit: P1dB >= -20 dBm")
    ax.set_xlabel("available input power at 24 GHz (dBm)", fontsize=8)
    ax.set_ylabel("gain (dB)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"24 GHz compression after calibration, single-tone transients, "
                 f"{runs.source(run)}\n(p1db, {', '.join(corners)}, {when}); "
                 "dashed: small-signal gain - 1 dB", fontsize=8.5)
    fig.tight_layout()
    runs.figure(out, fig)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3].split(","))
