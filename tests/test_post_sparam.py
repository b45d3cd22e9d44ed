"""DR-17 and DR-15: benches/sparam_post.py on synthetic Touchstone files written with scikit-rf,
on sparam.sp's grid (1-100 GHz, 0.5 GHz steps).

- A shaped two-port: |S11| and |S21| in dB are piecewise linear between chosen knots, so the
  worst in-band S11, the gains at 24 and 60 GHz, the ripples and the reflection minima are
  known; the worst sits at the lower band edge in one band and at the upper edge in the other
  (and swapped in a second file), and points just outside the bands are worse still, so a band
  taken too wide or a worst taken the wrong way is caught. S12 differs from S21.
- K, |Delta| and mu of networks known by hand: a matched attenuator of loss L (K = (1 + a^4) /
  (2 a^2), |Delta| = a^2, mu = 1 / a^2 with a = 10^(-L/20)), its loss sloping across the band
  either way; the GaAs FET of Pozar, Microwave Engineering, 4th ed., Example 12.1 (K = 0.607,
  |Delta| = 0.696, mu = 0.86: potentially unstable); a two-port with K = 1.25 but |Delta| = 2
  (S11 = S22 = 0, S21 S12 = 2), which mu alone calls unstable (mu = 0.5); a lossless one
  (K = mu = 1).
"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf as rf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'benches'))
import sparam_post  # noqa: E402

pytestmark = pytest.mark.filterwarnings("ignore:divide by zero:RuntimeWarning")   # 0 -> -inf dB

F_GHZ = np.linspace(1, 100, 199)          # sparam.sp: sp lin 199 1e9 100e9

# |S11| in dB (GHz, dB): minima at 20 (-15) and 23.5 (-25) below 40 GHz, at 45 (-12), 60 (-22)
# and 70 (-18) above; the worst in 23-25 is at 23 GHz (-11), in 57-63 at 63 GHz (-10.5);
# 22.5, 25.5, 56.5 and 63.5 GHz, just outside, are worse (-3 / -4)
S11_KNOTS = [(1, -1), (15, -5), (20, -15), (22, -8), (22.5, -4), (23, -11), (23.5, -25),
             (24, -20), (25, -14), (25.5, -3), (27, -6), (40, -5), (45, -12), (50, -4),
             (56.5, -3), (57, -13), (60, -22), (63, -10.5), (63.5, -3), (70, -18), (75, -5),
             (100, -2)]
# the same with each band's edge values swapped: the worst at 25 and at 57 GHz
S11_SWAPPED = [(f, {23: -14, 25: -11, 57: -10.5, 63: -13}.get(f, v)) for f, v in S11_KNOTS]
# |S21| in dB: 16.0 at 24 GHz, 13.0 at 60; 15.5..16.3 over 23-25 (ripple 0.8), 12.2..13.5 over
# 57-63 (ripple 1.3); outside the bands 12 / 18 and 10 / 15
S21_KNOTS = [(1, 5), (20, 14), (22.5, 12), (23, 15.5), (24, 16.0), (25, 16.3), (25.5, 18),
             (40, 14), (56.5, 10), (57, 13.5), (60, 13.0), (63, 12.2), (63.5, 15), (100, 0)]


def db_curve(knots, f=F_GHZ):
    kf, kv = zip(*knots)
    return np.interp(f, kf, kv)


def write_s2p(folder, name, s, f_ghz=F_GHZ):
    net = rf.Network(frequency=rf.Frequency.from_f(f_ghz, unit='GHz'), s=s, z0=50, name=name)
    net.write_touchstone(filename=name, dir=str(folder), form='ri')
    return folder / f'{name}.s2p'


def shaped(s11_knots=S11_KNOTS):
    n = len(F_GHZ)
    s = np.zeros((n, 2, 2), complex)
    phase = np.exp(-1j * 2 * np.pi * F_GHZ / 37)
    s[:, 0, 0] = 10 ** (db_curve(s11_knots) / 20) * phase
    s[:, 1, 0] = 10 ** (db_curve(S21_KNOTS) / 20) * phase ** 2
    s[:, 0, 1] = 10 ** (-40 / 20) * phase
    s[:, 1, 1] = 10 ** (-10 / 20) * np.conj(phase)
    return s


def attenuator(loss_db):
    """Matched attenuator of loss_db (an array: one value a frequency)."""
    a = 10 ** (-np.asarray(loss_db) / 20)
    s = np.zeros((len(a), 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = a * np.exp(-1j * 0.3)
    return s


def constant(s11, s12, s21, s22, n=len(F_GHZ)):
    return np.tile(np.array([[s11, s12], [s21, s22]], complex), (n, 1, 1))


def polar(mag, deg):
    return mag * np.exp(1j * np.deg2rad(deg))


def test_band_figures(tmp_path):
    f = sparam_post.figures(write_s2p(tmp_path, 'shaped', shaped()))
    assert f['s11_24_db'] == pytest.approx(-11.0, abs=1e-6)
    assert f['s11_60_db'] == pytest.approx(-10.5, abs=1e-6)
    assert f['gain24_db'] == pytest.approx(16.0, abs=1e-6)
    assert f['gain60_db'] == pytest.approx(13.0, abs=1e-6)
    assert f['ripple24_db'] == pytest.approx(0.8, abs=1e-6)
    assert f['ripple60_db'] == pytest.approx(1.3, abs=1e-6)
    assert f['s11_min24_ghz'] == pytest.approx(23.5)
    assert f['s11_min60_ghz'] == pytest.approx(60.0)


def test_band_worst_at_the_other_edges(tmp_path):
    f = sparam_post.figures(write_s2p(tmp_path, 'swapped', shaped(S11_SWAPPED)))
    assert f['s11_24_db'] == pytest.approx(-11.0, abs=1e-6)      # now at 25 GHz
    assert f['s11_60_db'] == pytest.approx(-10.5, abs=1e-6)      # now at 57 GHz


def test_gain_between_sweep_points(tmp_path):
    # a sweep on odd frequencies: 24 and 60 GHz fall between points, read linearly in dB
    fg = np.arange(1.25, 100.01, 0.5)
    fg = np.append(fg, 100.0)
    s = np.zeros((len(fg), 2, 2), complex)
    s[:, 1, 0] = 10 ** ((10 + 0.1 * fg) / 20)          # straight in dB: 12.4 at 24, 16 at 60
    s[:, 0, 1] = 1e-3
    f = sparam_post.figures(write_s2p(tmp_path, 'offgrid', s, fg))
    assert f['gain24_db'] == pytest.approx(12.4, abs=1e-6)
    assert f['gain60_db'] == pytest.approx(16.0, abs=1e-6)


@pytest.mark.parametrize('slope', ['rising', 'falling'])
def test_attenuator_k_delta_mu(tmp_path, slope):
    # loss from 1 dB to 10 dB across 1-100 GHz, or back: the least K and mu at the 1 dB end
    loss = np.linspace(1, 10, len(F_GHZ))
    if slope == 'falling':
        loss = loss[::-1]
    f = sparam_post.figures(write_s2p(tmp_path, 'att', attenuator(loss)))
    a2 = 10 ** (-1 / 10)
    assert f['k_min'] == pytest.approx((1 + a2 ** 2) / (2 * a2), rel=1e-6)    # 1.02664
    assert f['delta_max'] == pytest.approx(a2, rel=1e-6)                       # 0.79433
    assert f['mu_min'] == pytest.approx(1 / a2, rel=1e-6)                      # 1.25893


def test_pozar_fet_is_potentially_unstable(tmp_path):
    s = constant(polar(0.894, -60.6), polar(0.020, 62.4), polar(3.122, 123.6), polar(0.781, -27.6))
    f = sparam_post.figures(write_s2p(tmp_path, 'fet', s))
    assert f['k_min'] == pytest.approx(0.607, abs=0.001)
    assert f['delta_max'] == pytest.approx(0.696, abs=0.001)
    assert f['mu_min'] == pytest.approx(0.86, abs=0.005)


def test_k_above_one_with_delta_above_one(tmp_path):
    f = sparam_post.figures(write_s2p(tmp_path, 'kdelta', constant(0, 0.5, 4.0, 0)))
    assert f['k_min'] == pytest.approx(1.25, rel=1e-9)
    assert f['delta_max'] == pytest.approx(2.0, rel=1e-9)
    assert f['mu_min'] == pytest.approx(0.5, rel=1e-9)


def test_lossless_line_is_on_the_edge(tmp_path):
    # a 50 ohm line: S11 = S22 = 0, S21 = S12 = e^-j theta; and a series reactance j50
    f = sparam_post.figures(write_s2p(tmp_path, 'line', constant(0, polar(1, -40), polar(1, -40), 0)))
    assert f['k_min'] == pytest.approx(1.0, abs=1e-9)
    assert f['mu_min'] == pytest.approx(1.0, abs=1e-9)
    z = 1j * 50 / 50                           # series Z normalised to 50 ohm
    s11, s21 = z / (z + 2), 2 / (z + 2)
    f = sparam_post.figures(write_s2p(tmp_path, 'series', constant(s11, s21, s21, s11)))
    assert f['k_min'] == pytest.approx(1.0, abs=1e-9)
    assert f['mu_min'] == pytest.approx(1.0, abs=1e-9)


def test_stability_counts_only_1_to_100_ghz(tmp_path):
    # the FET's values just outside 1-100 GHz, an attenuator inside: only the attenuator counts
    fg = np.concatenate(([0.5], F_GHZ, [100.5]))
    s = np.concatenate((constant(0, 0.5, 4.0, 0, 1), attenuator(np.full(len(F_GHZ), 3.0)),
                        constant(0, 0.5, 4.0, 0, 1)))
    f = sparam_post.figures(write_s2p(tmp_path, 'edges', s, fg))
    a2 = 10 ** (-3 / 10)
    assert f['k_min'] == pytest.approx((1 + a2 ** 2) / (2 * a2), rel=1e-6)
    assert f['mu_min'] == pytest.approx(1 / a2, rel=1e-6)
    assert f['delta_max'] == pytest.approx(a2, rel=1e-6)


def test_short_sweep_fails_the_stability_figures(tmp_path):
    fg = F_GHZ[F_GHZ <= 70]
    f = sparam_post.figures(write_s2p(tmp_path, 'short', attenuator(np.full(len(fg), 3.0)), fg))
    assert (f['k_min'], f['delta_max'], f['mu_min']) == (-99.0, 99.0, -99.0)


def run(path):
    proc = subprocess.run([sys.executable, 'benches/sparam_post.py', str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    return {k: float(v) for k, v in re.findall(r'^(\w+) = (\S+)$', proc.stdout, re.M)}, proc.stdout


def test_main_prints_every_figure(tmp_path):
    vals, out = run(write_s2p(tmp_path, 'shaped', shaped()))
    assert set(vals) == set(sparam_post.FAILING), out
    assert vals['s11_24_db'] == pytest.approx(-11.0, abs=1e-9)
    assert vals['gain60_db'] == pytest.approx(13.0, abs=1e-9)


@pytest.mark.parametrize('damage', ['missing', 'garbled', 'nan'])
def test_main_fails_on_bad_input(tmp_path, damage):
    path = write_s2p(tmp_path, 'att', attenuator(np.full(len(F_GHZ), 3.0)))
    if damage == 'missing':
        path.unlink()
    elif damage == 'garbled':
        path.write_text('# Hz S RI R 50\n1e9 0.1 0.2\nnot a number\n')
    else:                                      # every value NaN but the frequencies
        lines = [ln if ln.lstrip()[:1] in ('!', '#', '') else
                 ' '.join([ln.split()[0]] + ['nan'] * (len(ln.split()) - 1))
                 for ln in path.read_text().splitlines()]
        path.write_text('\n'.join(lines) + '\n')
    vals, out = run(path)
    assert set(vals) == set(sparam_post.FAILING), out
    for k, v in sparam_post.FAILING.items():
        assert vals[k] == v, (k, out)


def test_printing_never_rounds_across_a_limit(tmp_path):
    # S11 = 0.50004, S22 = 0, S12 S21 = 0.5: K = 1.25 - 0.50004^2 = 0.99996, under the row's 1
    # (four significant digits would print 1)
    vals, out = run(write_s2p(tmp_path, 'edge', constant(0.50004, 0.5, 1.0, 0)))
    assert vals['k_min'] == pytest.approx(1.25 - 0.50004 ** 2, rel=1e-9), out
    assert vals['k_min'] < 1.0, out
