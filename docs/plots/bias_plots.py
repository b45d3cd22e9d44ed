#!/usr/bin/env python3
"""Plots of the bias block's curves (docs/bias_dac.md), from the benches' own outputs at tt:
the bias_dac's transfer (dac_curve: replica and DAC current against code, DONE low) and the
replica's settling after code steps (dac_settle).
Usage: python3 docs/plots/bias_plots.py RUN OUTDIR   (make plot-bias)
RUN is one signoff sim --out folder holding both benches at tt, e.g.
    signoff sim signoff/okadualband.toml dac_curve dac_settle --corner tt --out build/runs/plots_bias
It reads spec/<bench>/tt/<bench>.txt (bias_dac and comparator are schematic in every bench; the
lna's drawn cells run as the configuration gives them) and writes OUTDIR/bias_dac_transfer.png
and OUTDIR/bias_dac_settling.png. Each title names the bench and the UTC time of its run."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import runs

RREP_OVER_RREF = 1 / 30      # bias_dac: Rrep = 15 units in parallel, Rref = 2 in series
IREF = 100e-6                # the benches' reference current


def run_data(run, bench):
    """The bench's data file and the UTC time of its run."""
    d = runs.corner_dir(run, bench, "tt")
    data = np.loadtxt(runs.need(d / f"{bench}.txt"), ndmin=2)
    return data, runs.run_time(run, bench, ["tt"])


def transfer(run, outdir):
    d, when = run_data(run, "dac_curve")
    # wrdata: (code, I_DAC, code, I_rep), code 0..63, DONE low
    if d.shape[1] < 4 or d.shape[0] < 64:
        runs.fail(f"dac_curve.txt has shape {d.shape}, expected 64 codes x 4")
    code, i_dac, i_rep = d[:, 0], d[:, 1], d[:, 3]
    fig, ax = plt.subplots(figsize=runs.FIGSIZE)
    ax.plot(code, 1e3 * i_rep, ".-", label="replica current I_rep")
    ax.plot(code, 4e3 * i_dac, "--", label="4 x DAC current")
    i_bal = 1e3 * IREF / RREP_OVER_RREF
    ax.axhline(i_bal, color="k", lw=0.8, ls=":",
               label=f"balance, IREF x Rref/Rrep = {i_bal:.0f} mA")
    ax.set_xlabel("code (DONE low)", fontsize=8)
    ax.set_ylabel("current (mA)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.set_title(f"bias_dac transfer, schematic, tt (dac_curve, {when})", fontsize=8.5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    runs.figure(f"{outdir}/bias_dac_transfer.png", fig)


def settling(run, outdir):
    d, when = run_data(run, "dac_settle")
    t, i_rep = d[:, 0], d[:, 1]
    fig, ax = plt.subplots(figsize=runs.FIGSIZE)
    ax.plot(1e9 * t, 1e3 * i_rep, lw=1)
    # dac_settle's code sequence: preset 42, then a change every 200 ns from 300 ns
    codes = ["42", "32", "48", "40", "44", "42", "43", "42+DONE"]
    for k, c in enumerate(codes):
        ax.annotate(c, (200 + 200 * k, 1e3 * np.interp((280 + 200 * k) * 1e-9, t, i_rep)),
                    fontsize=7, ha="center", va="bottom")
    ax.set_xlabel("time (ns); the code changes every 200 ns from 300 ns", fontsize=8)
    ax.set_ylabel("I_rep (mA)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.set_title(f"bias_dac replica settling, schematic, tt (dac_settle, {when})", fontsize=8.5)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    runs.figure(f"{outdir}/bias_dac_settling.png", fig)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    transfer(sys.argv[1], sys.argv[2])
    settling(sys.argv[1], sys.argv[2])
