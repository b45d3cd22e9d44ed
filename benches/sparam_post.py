#!/usr/bin/env python3
"""sparam post: reads the Touchstone file that benches/sparam.sp wrote (wrs2p) and prints the
figures of the S-parameter rows. Usage: sparam_post.py [file.s2p]; default
$SIGNOFF_DIR/lna.s2p. A figure that cannot be measured prints a failing value (99 / -99).

  s11_24_db, s11_60_db   worst (highest) |S11| in dB over 23-25 and 57-63 GHz
  ripple24_db, ripple60_db  highest minus lowest |S21| in dB over the same bands
  s11_min24_ghz, s11_min60_ghz  the deepest reflection minimum in 15-40 and 40-80 GHz (DR-7)
  gain24_db, gain60_db   |S21| in dB at 24 and 60 GHz (linear between sweep points)
  k_min      Rollett K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|), least over 1-100 GHz
  delta_max  |Delta| = |S11 S22 - S12 S21|, highest over 1-100 GHz (K > 1 needs |Delta| < 1 too)
  mu_min     edge stability factor mu = (1 - |S11|^2) / (|S22 - Delta S11*| + |S12 S21|), least
             over 1-100 GHz: mu > 1 alone is necessary and sufficient for unconditional
             stability (Edwards and Sinsky, 1992), so it needs no second test beside it (DR-15)
Values print with every digit (repr), so rounding never moves a figure across its limit."""
import os
import sys

import numpy as np
import skrf as rf

BANDS = {"24": (23e9, 25e9), "60": (57e9, 63e9)}
STAB = (1e9, 100e9)           # K and mu from 1 to 100 GHz (DR-15)
FAILING = {"s11_24_db": 99.0, "s11_60_db": 99.0, "gain24_db": -99.0, "gain60_db": -99.0,
           "ripple24_db": 99.0, "ripple60_db": 99.0, "s11_min24_ghz": 99.0,
           "s11_min60_ghz": 99.0, "k_min": -99.0, "delta_max": 99.0, "mu_min": -99.0}


def stability(s):
    """K, |Delta| and mu of each frequency of an (n, 2, 2) S array."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop + 1e-300)
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + loop + 1e-300)
    return k, abs(delta), mu


def figures(path):
    net = rf.Network(path)
    # scikit-rf's s_db reads a NaN as -100 dB (a perfect match): refuse the file instead
    if net.s.shape[1:] != (2, 2) or not np.all(np.isfinite(net.s)):
        raise ValueError(f"{path}: not a two-port with finite S-parameters")
    f = net.f
    s11 = net.s_db[:, 0, 0]
    s21 = net.s_db[:, 1, 0]
    out = {}
    for name, (lo, hi) in BANDS.items():
        sel = (f >= lo - 1.0) & (f <= hi + 1.0)
        if sel.sum() < 2:
            out[f"s11_{name}_db"] = 99.0
            out[f"ripple{name}_db"] = 99.0
        else:
            out[f"s11_{name}_db"] = float(np.max(s11[sel]))      # worst (highest) over the band
            out[f"ripple{name}_db"] = float(np.max(s21[sel]) - np.min(s21[sel]))
    # where the reflection minima lie (DR-7: one in each band); 99 when there is none
    for name, (lo, hi) in (("24", (15e9, 40e9)), ("60", (40e9, 80e9))):
        sel = (f >= lo) & (f <= hi)
        idx = [i for i in np.nonzero(sel)[0] if 0 < i < len(f) - 1 and s11[i] < s11[i - 1] and s11[i] <= s11[i + 1]]
        out[f"s11_min{name}_ghz"] = float(f[min(idx, key=lambda i: s11[i])] / 1e9) if idx else 99.0
    for name, f0 in (("24", 24e9), ("60", 60e9)):
        if f.min() <= f0 <= f.max():
            out[f"gain{name}_db"] = float(np.interp(f0, f, s21))
        else:
            out[f"gain{name}_db"] = -99.0
    lo, hi = STAB
    sel = (f >= lo - 1.0) & (f <= hi + 1.0)
    if sel.sum() < 2 or f[sel].min() > lo + 1 or f[sel].max() < hi - 1:
        out["k_min"], out["delta_max"], out["mu_min"] = -99.0, 99.0, -99.0
    else:
        k, delta, mu = stability(net.s[sel])
        out["k_min"] = float(np.min(k))
        out["delta_max"] = float(np.max(delta))   # |Delta| < 1 goes with K > 1
        out["mu_min"] = float(np.min(mu))
    # a figure that came out NaN (a NaN in the file) fails like a missing one
    return {k: v if np.isfinite(v) else FAILING[k] for k, v in out.items()}


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "lna.s2p")
    try:
        out = figures(path)
    except Exception as exc:  # no file, unreadable file: every figure fails
        print(f"sparam_post: {exc}", file=sys.stderr)
        out = dict(FAILING)
    for k, v in out.items():
        print(f"{k} = {float(v)!r}")


if __name__ == "__main__":
    main()
