"""Plots of the bias block's datasheet curves, from the benches' own outputs at tt.

Usage:
    python3 docs/plots/bias_plots.py DAC_CURVE_RUN DAC_SETTLE_RUN

where each argument is the --out folder of one signoff run at tt, e.g.
    signoff sim signoff/okadualband.toml dac_curve --corner tt --out build/runs/bias/dac_curve_tt
    signoff sim signoff/okadualband.toml dac_settle --corner tt --out build/runs/bias/dac_settle_tt
It reads spec/<bench>/tt/<bench>.txt from each folder (bias_dac and comparator are
schematic; the lna's drawn stage1, stage2 and esd_half run as the configuration gives them)
and writes docs/bias_dac_transfer.png and docs/bias_dac_settling.png. Each title names the
bench and the UTC time of its run (the mtime of the run's run.log)."""
import datetime
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
RREP_OVER_RREF = 1 / 30      # bias_dac: Rrep = 15 units in parallel, Rref = 2 in series
IREF = 100e-6                # the benches' reference current


def run_data(folder, bench):
    """The bench's data file and the UTC time of its run, from one --out folder."""
    spec = pathlib.Path(folder) / "spec" / bench / "tt"
    stamp = datetime.datetime.fromtimestamp((spec / "run.log").stat().st_mtime,
                                            tz=datetime.timezone.utc)
    return np.loadtxt(spec / f"{bench}.txt"), stamp.strftime("%Y-%m-%d %H:%M UTC")


def transfer(folder):
    d, when = run_data(folder, "dac_curve")
    # wrdata: (code, I_DAC, code, I_rep), code 0..63, DONE low
    code, i_dac, i_rep = d[:, 0], d[:, 1], d[:, 3]
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.plot(code, 1e3 * i_rep, ".-", label="replica current I_rep")
    ax.plot(code, 4e3 * i_dac, "--", label="4 x DAC current")
    i_bal = 1e3 * IREF / RREP_OVER_RREF
    ax.axhline(i_bal, color="k", lw=0.8, ls=":",
               label=f"balance, IREF x Rref/Rrep = {i_bal:.0f} mA")
    ax.set_xlabel("code (DONE low)")
    ax.set_ylabel("current (mA)")
    ax.set_title(f"bias_dac transfer, schematic, tt (dac_curve, {when})", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "bias_dac_transfer.png")


def settling(folder):
    d, when = run_data(folder, "dac_settle")
    t, i_rep = d[:, 0], d[:, 1]
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.plot(1e9 * t, 1e3 * i_rep, lw=1)
    # dac_settle's code sequence: preset 42, then a change every 200 ns from 300 ns
    codes = ["42", "32", "48", "40", "44", "42", "43", "42+DONE"]
    for k, c in enumerate(codes):
        ax.annotate(c, (200 + 200 * k, 1e3 * np.interp((280 + 200 * k) * 1e-9, t, i_rep)),
                    fontsize=7, ha="center", va="bottom")
    ax.set_xlabel("time (ns); the code changes every 200 ns from 300 ns")
    ax.set_ylabel("I_rep (mA)")
    ax.set_title(f"bias_dac replica settling, schematic, tt (dac_settle, {when})", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "bias_dac_settling.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    transfer(sys.argv[1])
    settling(sys.argv[2])
