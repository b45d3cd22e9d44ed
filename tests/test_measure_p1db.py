"""DR-17: the measurement lines of benches/p1db.sp (benches/include/p1db_measure.inc, the same
file the bench includes) on a known circuit under the bench's node names
(tests/cases/post/p1db_mimic.inc), in plain ngspice (no kit).

- The sweep and the DFT: the output is a cubic of the input, gg (u - u^3 / (3 aa^2)), with a
  u^2 term and a DC level on top, so its 24 GHz amplitude at each step is known,
  gg (U - U^3 / (4 aa^2)), U being g_b times half the EMF amplitude sqrt(8 x 50 ohm x P); aa is
  chosen for a 1 dB point at -16.5 dBm. A line delays it by 31.125 periods: 45 degrees off the
  source, and zero until 31.125 periods, so a DFT window longer than 4.875 periods is seen. Every step of p1db.dat must match, and
  benches/p1db_post.py must read the file as written and land within the linear
  interpolation's error (0.033 dB on this curve) of -16.5 dBm.
- vce_peak_v, the worst of 21 V_CE probes over the -20 dBm run: once with the probes rising
  along the list (each test must take the new value: the answer is the last), once falling
  (none may: the answer is the first, v(rfin)'s peak with the -20 dBm tone on it).
"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure_nf import ngspice

ROOT = Path(__file__).resolve().parents[1]
MIMIC = ROOT / 'tests' / 'cases' / 'post' / 'p1db_mimic.inc'
MEASURE = ROOT / 'benches' / 'include' / 'p1db_measure.inc'
PIN = [-40, -30, -25, -22, -20, -19, -18, -17, -16, -15, -14, -12]
P1DB = -16.5
K1 = np.sqrt(1 - 10 ** (-1 / 20))          # U / (2 aa) at the 1 dB point: 0.32977


def half_emf(p_dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(p_dbm) / 10)) / 2


def probes(first4, rest):
    """.params for the 17 DC probes (V_CE values in `rest`, in the include's order)."""
    s1, s2, vrep = 0.2, 0.3, 2.0
    p = {}
    for k in range(4):
        p[f'p_s1_ei{k + 1}'] = s1 - rest[k]
    p['p_out1'] = s1 + rest[4]
    p['p_s1_xcb'], p['p_s1_y'] = rest[5], 0.0
    for k in range(4):
        p[f'p_s2_ei{k + 1}'] = s2 - rest[6 + k]
    p['p_s2_c2'] = s2 + rest[10]
    p['p_s2_xcb'], p['p_s2_y'] = rest[11], 0.0
    p['p_bl'], p['p_em'] = rest[12], 0.0
    for k in range(4):
        p[f'p_er{k}'] = vrep - rest[13 + k]
    p.update(p_s1_mid=s1, p_s2_mid=s2, p_vrep=vrep)
    p.update(first4)
    return p


def first4_values(p):
    """The first four probes: v(rfin), vddl - rfin, v(b), vddl - b at the -20 dBm peak."""
    x, xb = half_emf(-20), p['g_b'] * half_emf(-20)
    return [p['r_off'] + x, p['p_vddl'] - p['r_off'] + x, p['b_off'] + xb,
            p['p_vddl'] - p['b_off'] + xb]


CASES = {
    # rising along the list: 0.13, 0.93, 1.08, 1.18, then 1.20 .. 1.36
    'rising': dict(r_off=0.1, p_vddl=1.0, b_off=0.45, g_b=20.0, rest=1.20 + 0.01 * np.arange(17)),
    # falling along the list: 0.542, 0.522, 0.511, 0.501, then 0.49 .. 0.33
    'falling': dict(r_off=0.51, p_vddl=1.0, b_off=0.505, g_b=0.2, rest=0.49 - 0.01 * np.arange(17)),
}


def write_deck(folder, case):
    c = dict(CASES[case])
    rest = c.pop('rest')
    c['gg'] = 10 ** (16 / 20) / c['g_b']       # 16 dB: 2 |V_out| / |EMF| = gg g_b
    c['aa'] = c['g_b'] * half_emf(P1DB) / (2 * K1)
    c['c2'] = 0.3 * c['gg'] / c['aa']
    params = probes({k: c[k] for k in ('r_off', 'p_vddl', 'b_off', 'g_b', 'gg', 'aa', 'c2')}, rest)
    lines = ['* p1db measurement on the known circuit, case ' + case]
    lines += [f'.param {k} = {float(v)!r}' for k, v in params.items()]
    lines += [f'.include {MIMIC}', f'.include {MEASURE}', '.end']
    (folder / 'p1db_case.sp').write_text('\n'.join(lines) + '\n')
    return c, list(first4_values(c)) + list(rest)


@pytest.fixture(scope='module', params=list(CASES))
def run(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    c, vce = write_deck(folder, request.param)
    v, log = ngspice(folder / 'p1db_case.sp', folder)
    return request.param, c, vce, v, log, folder


def test_steps_and_amplitudes(run):
    case, c, _, _, log, folder = run
    vals = np.array((folder / 'p1db.dat').read_text().split(), dtype=float).reshape(-1, 2)
    assert list(vals[:, 0]) == PIN, log
    u = c['g_b'] * half_emf(PIN)
    want = c['gg'] * (u - u ** 3 / (4 * c['aa'] ** 2))
    assert vals[:, 1] == pytest.approx(want, rel=1e-3), log


def test_p1db_post_reads_the_file(run):
    _, _, _, _, log, folder = run
    proc = subprocess.run([sys.executable, 'benches/p1db_post.py', str(folder / 'p1db.dat')],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    v = {k: float(x) for k, x in re.findall(r'^(\w+) = (\S+)$', proc.stdout, re.M)}
    assert v['ip1db_dbm'] == pytest.approx(P1DB, abs=0.05), proc.stdout + proc.stderr
    assert v['gain_ss_db'] == pytest.approx(16.0, abs=0.01), proc.stdout + proc.stderr


def test_vce_peak_is_the_worst_probe(run):
    case, _, vce, v, log, _ = run
    assert len(vce) == 21
    # the order is as intended: strictly rising or strictly falling along the list
    d = np.diff(vce)
    assert np.all(d > 0.005) if case == 'rising' else np.all(d < -0.005)
    assert v['vce_peak_v'] == pytest.approx(max(vce), abs=1e-4), log
