"""DR-17: benches/chain_post.py on synthetic tones of known amplitude.

The source EMF holds a 24 and a 60 GHz tone of equal amplitude (-40 dBm available each, as in
chain.sp); RFOUT holds each tone with a known transducer gain G (amplitude A 10^(G/20) / 2 across
the 50 ohm load), another phase, a DC level and the 48, 36 and 84 GHz products, which a DFT
over 24 periods of 12 GHz must not see. Steps are uneven and at most 1 ps, as the time-step guard
makes them."""
import sys
from pathlib import Path

import numpy as np
import pytest

from test_post_loop import loop_case, run_post, write_run, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'benches'))
import chain_post  # noqa: E402

T_TONE = 4.03e-6
T_STOP = 4.033e-6
A = np.sqrt(8 * 50 * 1e-3 * 10 ** (-40 / 10))       # EMF amplitude of -40 dBm available


def tones(g24, g60, fine=(0.55e-12, 1.0e-12), gap_before=None, start=0.0, seed=2):
    """(t, {'rf_s', 'rfout'}): 0.2 ns steps until the tones, then uneven steps in `fine`."""
    rng = np.random.default_rng(seed)
    coarse = np.arange(start, T_TONE, 0.2e-9)
    dt = rng.uniform(*fine, int((T_STOP - T_TONE) / fine[0]) + 2)
    t = np.concatenate((coarse, T_TONE + np.concatenate(([0.0], np.cumsum(dt)))))
    t = t[t < T_STOP]
    t = np.append(t, T_STOP)
    if gap_before is not None:        # a hole of 50 ps just across the window's start
        t0 = T_STOP - chain_post.WINDOW
        t = t[(t < t0 - gap_before) | (t > t0 + 0.3e-12)]
    x = np.where(t >= T_TONE, t - T_TONE, 0.0)
    on = t >= T_TONE
    w24, w60 = 2 * np.pi * 24e9 * x, 2 * np.pi * 60e9 * x
    rf_s = on * A * (np.sin(w24) + np.sin(w60))
    a24, a60 = A * 10 ** (g24 / 20) / 2, A * 10 ** (g60 / 20) / 2
    rfout = 0.3 + on * (a24 * np.sin(w24 + 0.7) + a60 * np.sin(w60 - 2.1)
                        + 0.1 * a24 * np.sin(2 * w24 + 0.3)                         # 48 GHz
                        + 0.05 * a60 * np.sin(2 * np.pi * 36e9 * x)                 # 60 - 24
                        + 0.05 * a60 * np.sin(2 * np.pi * 84e9 * x))                # 60 + 24
    return t, {'rf_s': rf_s, 'rfout': rfout}


@pytest.mark.parametrize('g24, g60, margin', [(15.0, 10.0, 2.0),    # 60 GHz the worse
                                              (13.0, 12.0, 1.0)])   # 24 GHz the worse
def test_gains_and_margin(g24, g60, margin):
    g = chain_post.gains(*tones(g24, g60))
    assert g['gain24_db'] == pytest.approx(g24, abs=0.01)
    assert g['gain60_db'] == pytest.approx(g60, abs=0.01)
    assert g['margin_db'] == pytest.approx(margin, abs=0.01)


def test_loss_is_negative_gain():
    g = chain_post.gains(*tones(-3.0, -6.0))
    assert g['gain24_db'] == pytest.approx(-3.0, abs=0.01)
    assert g['gain60_db'] == pytest.approx(-6.0, abs=0.01)
    assert g['margin_db'] == pytest.approx(-15.0, abs=0.01)


@pytest.mark.parametrize('case', ['coarse', 'gap_across_start', 'short'])
def test_a_too_coarse_or_short_window_is_refused(case):
    if case == 'coarse':              # 2 ps steps: 8 a 60 GHz period
        t, w = tones(15.0, 10.0, fine=(1.9e-12, 2.1e-12))
    elif case == 'gap_across_start':
        t, w = tones(15.0, 10.0, gap_before=50e-12)
    else:                             # the data start inside the 2 ns window
        t, w = tones(15.0, 10.0, start=T_TONE)
        keep = t > T_STOP - 1.5e-9
        t, w = t[keep], {k: v[keep] for k, v in w.items()}
    with pytest.raises(ValueError):
        chain_post.gains(t, w)


def write_chain(folder, g24, g60, **kw):
    t, w = tones(g24, g60, **kw)
    write_wrdata(folder / 'chain_rf.txt', t, w, ['rf_s', 'rfout'])
    tl, wl = loop_case()
    write_run(folder, tl, wl, data='chain.txt')


def test_chain_post_prints_the_figures(tmp_path):
    write_chain(tmp_path, 15.0, 10.0)
    vals, log = run_post('chain_post.py', tmp_path)
    assert vals['gain24_db'] == pytest.approx(15.0, abs=0.01), log
    assert vals['gain60_db'] == pytest.approx(10.0, abs=0.01), log
    assert vals['margin_db'] == pytest.approx(2.0, abs=0.01), log
    assert vals['err_pct'] == pytest.approx(2.0, abs=1e-3), log
    assert vals['code'] == 41 and vals['done'] == 1 and vals['sat'] == 0, log


@pytest.mark.parametrize('damage', ['coarse', 'no_rf', 'garbled_rf', 'no_loop'])
def test_chain_post_fails_on_bad_input(tmp_path, damage):
    write_chain(tmp_path, 15.0, 10.0, **({'fine': (1.9e-12, 2.1e-12)} if damage == 'coarse' else {}))
    if damage == 'no_rf':
        (tmp_path / 'chain_rf.txt').unlink()
    elif damage == 'garbled_rf':
        (tmp_path / 'chain_rf.txt').write_text('1 2 3\n4 5 6\n')
    elif damage == 'no_loop':
        (tmp_path / 'chain.txt').unlink()
    vals, log = run_post('chain_post.py', tmp_path)
    if damage == 'no_loop':
        assert vals['margin_db'] == pytest.approx(2.0, abs=0.01), log
        for k in ('code', 'done', 'sat', 'lock_us', 'err_pct'):
            assert vals[k] == 99.0, log
    else:
        for k in ('gain24_db', 'gain60_db', 'margin_db'):
            assert vals[k] == -99.0, log
