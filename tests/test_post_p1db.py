"""DR-17: benches/p1db_post.py on synthetic compression curves of known 1 dB point.

The steps are p1db.sp's input powers; the gain falls by a chosen amount at each, linear between
steps in the interpolation's own terms, so the 1 dB point is exact: the drop is 0.8 dB at -17 dBm
and 1.2 dB at -16 dBm, so -16.5 dBm. The gain's small-signal value is 16 dB. p1db.sp writes
every step on one line (echo $steps); the test writes them that way, reversed, and one a line.
"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PIN = [-40, -30, -25, -22, -20, -19, -18, -17, -16, -15, -14, -12]      # p1db.sp's foreach
DROP = [0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.7, 2.3, 3.5]
G0 = 16.0


def amplitudes(drop, g0=G0, pin=PIN):
    """Output amplitude (V) across 50 ohm for gain g0 - drop at each available input power."""
    pout_dbm = np.asarray(pin) + g0 - np.asarray(drop)
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (pout_dbm / 10))


def steps_text(pin, amp, layout='one_line'):
    pairs = [f'{p} {a:.9e}' for p, a in zip(pin, amp)]
    if layout == 'reversed':
        pairs = pairs[::-1]
    return ('\n'.join(pairs) if layout == 'one_a_line' else ' '.join(pairs)) + '\n'


def run(path):
    proc = subprocess.run([sys.executable, 'benches/p1db_post.py', str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    vals = {k: float(v) for k, v in re.findall(r'^(\w+) = (\S+)$', proc.stdout, re.M)}
    assert {'ip1db_dbm', 'gain_ss_db'} <= set(vals), proc.stdout + proc.stderr
    return vals, proc.stdout + proc.stderr


@pytest.mark.parametrize('layout', ['one_line', 'reversed', 'one_a_line'])
def test_known_1db_point(tmp_path, layout):
    path = tmp_path / 'p1db.dat'
    path.write_text(steps_text(PIN, amplitudes(DROP), layout))
    vals, log = run(path)
    assert vals['ip1db_dbm'] == pytest.approx(-16.5, abs=1e-6), log
    assert vals['gain_ss_db'] == pytest.approx(G0, abs=1e-6), log


def test_crossing_on_a_step_and_expansion_first(tmp_path):
    # the gain first rises 0.3 dB (expansion), then falls exactly 1 dB at -15 dBm
    drop = [0, -0.1, -0.2, -0.3, -0.2, 0, 0.2, 0.5, 0.8, 1.0, 1.4, 2.0]
    path = tmp_path / 'p1db.dat'
    path.write_text(steps_text(PIN, amplitudes(drop, g0=12.0)))
    vals, log = run(path)
    assert vals['ip1db_dbm'] == pytest.approx(-15.0, abs=1e-6), log
    assert vals['gain_ss_db'] == pytest.approx(12.0, abs=1e-6), log


@pytest.mark.parametrize('case', ['never', 'missing', 'odd', 'text', 'zero', 'nan', 'two_steps'])
def test_failing_value(tmp_path, case):
    path = tmp_path / 'p1db.dat'
    amp = amplitudes(DROP)
    if case == 'never':                      # 0.9 dB at the last step: no 1 dB point
        path.write_text(steps_text(PIN, amplitudes(np.linspace(0, 0.9, len(PIN)))))
    elif case == 'odd':                      # a step cut in half
        path.write_text(steps_text(PIN, amp) .rstrip('\n').rsplit(' ', 1)[0] + '\n')
    elif case == 'text':
        path.write_text('-40 $a1_s -30 $a1_s\n')
    elif case == 'zero':
        amp[3] = 0.0
        path.write_text(steps_text(PIN, amp))
    elif case == 'nan':
        path.write_text(steps_text(PIN, amp).replace(f'{amp[5]:.9e}', 'nan'))
    elif case == 'two_steps':
        path.write_text(steps_text(PIN[:2], amp[:2]))
    vals, log = run(path)
    assert vals['ip1db_dbm'] == -99.0, log


def test_printing_never_rounds_across_a_limit(tmp_path):
    # drop 0.5 dB at -22 dBm and 1.0001 dB at -20: the 1 dB point is at -20.0004 dBm, under the
    # row's -20 (three decimals would print -20.000)
    drop = [0, 0.1, 0.3, 0.5, 1.0001, 1.2, 1.5, 1.8, 2.0, 2.3, 2.6, 3.0]
    path = tmp_path / 'p1db.dat'
    path.write_text(steps_text(PIN, amplitudes(drop)))
    vals, log = run(path)
    assert vals['ip1db_dbm'] == pytest.approx(-22 + 0.5 * 2 / 0.5001, abs=1e-9), log
    assert vals['ip1db_dbm'] < -20.0, log
