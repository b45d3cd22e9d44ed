#!/usr/bin/env python3
"""Datasheet plot: the calibrated code and the core current's error against IREF (-20..+20 %
of 100 uA) at tt, from the MODEL: docs/records/model_cal_iref_tt.txt, written by make
model-cal-iref (benches/logic_bench.py cal-iref: model/okadualband.va's okadualband_bias with
the SAR RTL, rtl/sar_cal.sv, in d_cosim). Left: the code the search kept and the balance code
(where the model's replica meets the reference); right: error = I_core / (K x IREF) - 1 with the
row's +-5 % band. The record's run time is read from its header.
Usage: python3 docs/plots/plot_code_iref.py RECORD OUT.png   (make plot-code-iref)"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import runs

IREF_NOM = 100.0     # uA, the benches' reference current


def read(path):
    text = runs.need(path).read_text()
    m = re.search(r"run (\d{4}-\d\d-\d\d \d\d:\d\d UTC), folder (\S+);", text)
    if not m:
        runs.fail(f"{path}: no 'run <UTC time>, folder <run>' in its header")
    rows = [line.split(",") for line in text.splitlines()
            if line.strip() and not line.startswith("#")]
    if len(rows) < 3 or any(len(r) != 10 for r in rows):
        runs.fail(f"{path}: expected rows of 10 comma-separated fields")
    iref = np.array([float(r[0]) for r in rows])
    balance = np.array([float(r[1]) for r in rows])
    code = np.array([int(r[2]) for r in rows])
    sat = np.array([int(r[5]) for r in rows])
    err = np.array([float(r[8]) for r in rows])
    return iref, balance, code, sat, err, m.group(1), m.group(2)


def main(src, out):
    iref, balance, code, sat, err, when, folder = read(src)
    x = (iref / IREF_NOM - 1) * 100
    fig, (ac, ae) = plt.subplots(1, 2, figsize=runs.FIGSIZE)
    ac.plot(x, balance, color="0.5", lw=1, label="balance code (replica = reference)")
    ac.plot(x, code, "o", ms=3.5, color="C0", label="code kept by the search")
    if sat.any():
        ac.plot(x[sat > 0], code[sat > 0], "x", color="r", ms=7, label="SAT")
    ac.set_xlabel("IREF - 100 uA (%)", fontsize=8)
    ac.set_ylabel("code", fontsize=8)
    ac.legend(fontsize=6.5, loc="upper left")
    ae.plot(x, err, "o-", ms=3.5, lw=0.8, color="C1")
    ae.axhspan(-5, 5, color="C2", alpha=0.2, label="row: +-5 %")
    ae.set_ylim(-6, 6)
    ae.set_xlabel("IREF - 100 uA (%)", fontsize=8)
    ae.set_ylabel("I_core error after calibration (%)", fontsize=8)
    ae.legend(fontsize=6.5, loc="lower left")
    for ax in (ac, ae):
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
    fig.suptitle(f"calibration over IREF +-20 %, tt, MODEL (okadualband_bias + SAR RTL in "
                 f"d_cosim)\n(make model-cal-iref, {folder}, {when})", fontsize=8.5)
    fig.tight_layout()
    runs.figure(out, fig)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
