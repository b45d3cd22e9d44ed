"""chain: transducer gain at 24 and 60 GHz from one transient after the calibration.

The two tones run together from t_tone; the DFT of RFOUT and of the source EMF (rf_s) at
each tone is taken over the last 2 ns of the run (24 periods of the tones' common 12 GHz,
a whole number of periods of both, so the rectangular window leaks nothing), on a uniform
0.25 ps grid interpolated from the simulator's points (>= 16 a 60 GHz period); a window with a
simulator step over 1.1 ps (the step across its start included) is refused: -99.
  G_T = P_load / P_available = (|V_out|^2 / 2R) / (|V_s|^2 / 8R) = 4 |V_out|^2 / |V_s|^2
margin_db = min(gain24_db - 12, gain60_db - 8): the specification's gains.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_post  # noqa: E402

WINDOW = 2e-9
TONES = {'24': 24e9, '60': 60e9}
LIMITS = {'24': 12.0, '60': 8.0}


def tone(t, y, f):
    """Complex amplitude of y at f over a uniform sampling of one window."""
    return 2 * np.mean(y * np.exp(-2j * np.pi * f * t))


def gains(t, w):
    t1 = t[-1]
    t0 = t1 - WINDOW
    # every step that the interpolation uses, the one across t0 included
    first = max(np.searchsorted(t, t0, side='right') - 1, 0)
    if t0 < t[0] or np.max(np.diff(t[first:])) > 1.1e-12:
        raise ValueError('tone window too short or too coarse')
    grid = t0 + np.arange(int(round(WINDOW / 0.25e-12))) * 0.25e-12
    vs = np.interp(grid, t, w['rf_s'])
    vo = np.interp(grid, t, w['rfout'])
    out = {}
    for k, f in TONES.items():
        out[f'gain{k}_db'] = 20 * np.log10(2 * abs(tone(grid, vo, f)) / abs(tone(grid, vs, f)))
    out['margin_db'] = min(out[f'gain{k}_db'] - LIMITS[k] for k in TONES)
    if not all(np.isfinite(v) for v in out.values()):
        raise ValueError(f'no tone measured: {out}')
    return out


def main():
    try:
        t, w = loop_post.read_wrdata('chain_rf.txt', ['rf_s', 'rfout'])
        g = gains(t, w)
    except Exception as exc:          # nothing measured: failing values, never stale ones
        print(f'chain_post: {exc}', file=sys.stderr)
        g = {'gain24_db': -99.0, 'gain60_db': -99.0, 'margin_db': -99.0}
    loop_post.print_figures(g)
    # the calibration it ran on, for the record
    loop_post.main(['code', 'done', 'sat', 'lock_us', 'err_pct'], data='chain.txt')


if __name__ == '__main__':
    main()
