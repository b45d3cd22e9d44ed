#!/usr/bin/env python3
"""Datasheet plot: input P1dB and IIP3 against frequency across both bands at tt, from the
MODEL: docs/records/model_linearity_tt.txt, written by make model-linearity
(benches/model_records.py linearity: model/okadualband.va's receive path with its parameters
fitted at tt by the model bench, single-tone steps and two-tone runs of the model in ngspice).
Only 24 GHz's compression is fitted to the transistors; elsewhere the same law sits behind the
fitted gain, so the curve's shape across frequency is the model's. The rows' limits at 24 GHz
are marked (P1dB >= -20 dBm, a transistor row; IIP3 >= -10 dBm, the model's stretch row).
Usage: python3 docs/plots/plot_linearity.py RECORD OUT.png   (make plot-linearity)"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import runs

BANDS = ((23, 25), (57, 63))


def read(path):
    text = runs.need(path).read_text()
    m = re.search(r"started (\d{4}-\d\d-\d\d \d\d:\d\d UTC)", text)
    if not m:
        runs.fail(f"{path}: no 'started <UTC time>' in its header")
    rows, failed = [], []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        if "FAILED" in line:
            failed.append(line.split()[0])
            continue
        rows.append([float(v) for v in line.split()[:3]])
    if len(rows) < 2:
        runs.fail(f"{path}: fewer than two frequencies measured ({len(failed)} failed)")
    return np.array(rows), failed, m.group(1)


def main(src, out):
    v, failed, when = read(src)
    fig, ax = plt.subplots(figsize=runs.FIGSIZE)
    for lo, hi in BANDS:
        ax.axvspan(lo, hi, color="0.88", zorder=0)
    for band in ((v[:, 0] < 40), (v[:, 0] >= 40)):
        ax.plot(v[band, 0], v[band, 1], "o-", ms=4, color="C0")
        ax.plot(v[band, 0], v[band, 2], "s-", ms=4, color="C1")
    ax.plot([], [], "o-", color="C0", label="input P1dB")
    ax.plot([], [], "s-", color="C1", label="IIP3 (two tones, f -/+ 100 MHz)")
    ax.plot(24, -20, "v", color="r", ms=8, label="P1dB row at 24 GHz (>= -20 dBm, transistors)")
    ax.plot(24, -10, "^", color="m", ms=8, label="IIP3 stretch row at 24 GHz (>= -10 dBm)")
    ax.set_xlabel("frequency (GHz)", fontsize=8)
    ax.set_ylabel("input power (dBm)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6.5, loc="best")
    note = f"; failed at {', '.join(failed)} GHz" if failed else ""
    ax.set_title(f"compression and IIP3 against frequency, tt, MODEL (fitted at tt)\n"
                 f"(make model-linearity, {when}){note}", fontsize=8.5)
    fig.tight_layout()
    runs.figure(out, fig)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
