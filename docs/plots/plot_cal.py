#!/usr/bin/env python3
"""Datasheet plot: the calibration at enable, from one cal bench run (benches/cal.sp: supplies
ramp, EN rises, the SAR RTL in d_cosim closes the loop through the transistor comparator and
DAC on a 10 MHz clock). The core current (VCCA, mean over one clock period) and the code on the
CODE5..0 pins against time from EN rising, the target band (K x IREF +-5 %) shaded; the bench's
own figures (err_pct, lock_us, code) from its post.log in the caption. Waveforms are read with
benches/loop_post.py's read_wrdata and LOOP_VECTORS, as the bench's post-processing reads them.
Reworked from benches/plot_cal.py.
Usage: python3 docs/plots/plot_cal.py RUN OUT.png [CORNER]   (make plot-cal; CORNER tt)"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import runs

sys.path.insert(0, str(runs.ROOT / "benches"))
import loop_post  # noqa: E402


def main(run, out, corner="tt"):
    d = runs.corner_dir(run, "cal", corner)
    runs.need(d / "cal.txt")
    post = runs.need(d / "post.log").read_text()
    figs = dict(re.findall(r"^(\w+) = (\S+)$", post, re.M))
    for k in ("err_pct", "lock_us", "code"):
        if k not in figs:
            runs.fail(f"{d}/post.log: no {k}")
    os.environ["SIGNOFF_DIR"] = str(d)
    t, w = loop_post.read_wrdata("cal.txt", loop_post.LOOP_VECTORS)
    p = loop_post.deck_params()
    vth = w["vddl_s"][-1] / 2
    t_en = loop_post.crossing(t, w["en"], vth)
    if t_en is None:
        runs.fail(f"{d}: EN never rises in cal.txt")
    grid = np.arange(t_en - 0.3e-6, t[-1], 1e-9)
    icore = loop_post.sliding_mean(t, -w["ivcca"], grid) * 1e3
    code = loop_post.code_of(w, vth)
    code = code[np.clip(np.searchsorted(t, grid, side="right") - 1, 0, len(t) - 1)]
    target = p["k"] * p["iref"] * 1e3
    x = (grid - t_en) * 1e6
    fig, ax = plt.subplots(figsize=runs.FIGSIZE)
    ax.plot(x, icore, color="C0", label="I_core (VCCA, clock-period mean)")
    ax.axhspan(0.95 * target, 1.05 * target, color="C2", alpha=0.25,
               label=f"target {target:.2f} mA +-5 %")
    ax.axvline(2.0, color="r", lw=1, ls="--", label="2 us after EN (row's lock limit)")
    ax.set_xlabel("time from EN rising (us)", fontsize=8)
    ax.set_ylabel("I_core (mA)", fontsize=8)
    ax.set_ylim(0, 1.3 * target)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    ax2 = ax.twinx()
    ax2.step(x, code, color="C1", where="post", lw=1, label="code (CODE5..0 pins)")
    ax2.set_ylabel("code", fontsize=8)
    ax2.set_ylim(0, 64)
    ax2.tick_params(labelsize=7)
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    ax.legend(h1 + h2, l1 + l2, loc="lower right", fontsize=7)
    ax.set_title(f"calibration at enable, {corner} (cal, {runs.run_time(run, 'cal', [corner])}): "
                 f"{runs.source(run)},\nbias schematic, SAR RTL in d_cosim; code "
                 f"{int(float(figs['code']))}, error {float(figs['err_pct']):.2f} %, "
                 f"in band {float(figs['lock_us']):.3f} us after EN", fontsize=8.5)
    fig.tight_layout()
    runs.figure(out, fig)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(*sys.argv[1:])
