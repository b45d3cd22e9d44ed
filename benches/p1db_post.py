#!/usr/bin/env python3
"""p1db post: reads p1db.dat that benches/p1db.sp wrote (pairs of input power in dBm and the
24 GHz output amplitude in volts across 50 ohm) and prints ip1db_dbm, the available input power
at which the gain is 1 dB below its small-signal value (the lowest step), interpolated
linearly between steps. Prints -99 if the file is missing or garbled or the gain never falls by
1 dB within the sweep. Values print with every digit (repr), so rounding never moves a figure
across its limit."""
import os
import sys

import numpy as np

RLOAD = 50.0


def ip1db(pin, aout):
    pout = 10 * np.log10(aout ** 2 / (2 * RLOAD) / 1e-3)
    gain = pout - pin
    g0 = gain[0]
    drop = g0 - gain
    for i in range(1, len(pin)):
        if drop[i] >= 1.0:
            x0, x1, d0, d1 = pin[i - 1], pin[i], drop[i - 1], drop[i]
            return float(x0 + (1.0 - d0) * (x1 - x0) / (d1 - d0)), g0
    return -99.0, g0


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "p1db.dat")
    try:
        vals = np.array(open(path).read().split(), dtype=float).reshape(-1, 2)
        order = np.argsort(vals[:, 0])
        pin, aout = vals[order, 0], vals[order, 1]
        if len(pin) < 3 or not np.all(np.isfinite(vals)) or np.any(aout <= 0):
            raise ValueError("too few, empty or non-numeric steps")
        p1, g0 = ip1db(pin, aout)
        for p, a in zip(pin, aout):
            g = 10 * np.log10(a ** 2 / (2 * RLOAD) / 1e-3) - p
            print(f"p1db step: input {p:.1f} dBm, gain {g:.2f} dB")
    except Exception as exc:
        print(f"p1db_post: {exc}", file=sys.stderr)
        p1, g0 = -99.0, -99.0
    print(f"gain_ss_db = {float(g0)!r}")
    print(f"ip1db_dbm = {float(p1)!r}")


if __name__ == "__main__":
    main()
