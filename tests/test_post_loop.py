"""DR-17: the loop posts (benches/loop_post.py, through benches/cal_post.py) on synthetic
waveforms of known answer.

The case is a calibration written as ngspice's wrdata would write it: supplies that ramp up,
EN at 1.53 us, a 3 ns glitch through code 2 before the preset code 42 (the pins switch apart,
design notes, Logic and loop item 7), a SAR search with one trial inside the lock band, and the
final code 41 at 1.02 x target. Every figure is known by hand:
  err_pct 2.0; err_before_pct 10.0 (0.9 x target in the preset's last quarter, 0.5 x before);
  lock_us 0.66117 (the 100 ns mean reaches 0.95 x target 58.3 ns before the last step's period ends);
  icore_standby_ma 0.535; power 2.5 V x 14.8257 mA + 2.45 V x 1.6 mA + 1.2 V x 2.6 mA.
The supplies have unequal voltages and currents, so a swapped pair is caught too.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'benches'))
import loop_post  # noqa: E402

K, IREF = 145.35, 100e-6
TARGET = K * IREF                  # 14.535 mA
T_EN = 1.53e-6                     # EN's ramp starts here, 1 ns long: crosses VDDL/2 at +0.5 ns
T_CROSS = T_EN + 0.5e-9
V = {'vcca': 2.5, 'vccb': 2.45, 'vddl': 1.2}
I_B, I_L = 1.6e-3, 2.6e-3          # VCCB and VDDL currents (A), constant after their ramps
STANDBY = 0.535e-3
REP = 1.02                         # the replica's drop over the reference's
# (start, code, I_core / target): the codes held after EN and the core current they give
SEARCH = [(1.553e-6, 42, 0.5), (1.62e-6, 42, 0.9),          # preset: settles, then 0.9
          (1.65e-6, 32, 0.6), (1.75e-6, 48, 1.3),
          (1.85e-6, 40, 0.97),                              # in the band for 100 ns, then out
          (1.95e-6, 44, 1.1), (2.05e-6, 42, 0.9), (2.15e-6, 41, None)]
T_END = 4.53e-6
T_DONE = 2.25e-6
EDGE = 1e-12                       # the steps of the synthetic waveforms


def steps(t, knots, v0=0.0):
    """A piecewise-constant waveform: v0, then value v from each knot (t_k, v) on."""
    y = np.full_like(t, v0)
    for tk, v in knots:
        y[t >= tk] = v
    return y


def ramp(t, t0, tr, v):
    return np.clip((t - t0) / tr, 0, 1) * v


def loop_case(final=1.02, en=True, glitch=True, seed=1):
    """(t, {vector: values}) of a synthetic calibration; `final` is I_core / target at the end."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.2e-9, 0.6e-9, int(T_END / 0.2e-9))     # uneven steps, like a simulator
    t = np.concatenate(([0.0], np.cumsum(dt)))
    t = t[t < T_END]
    knots = [1.55e-6, T_EN, T_EN + 1e-9, T_DONE] + [s[0] for s in SEARCH]
    t = np.union1d(np.union1d(t, [T_END]), np.concatenate([[k - EDGE / 2, k + EDGE / 2] for k in knots]))
    search = [(s, c, (final if r is None else r)) for s, c, r in SEARCH]
    w = {}
    w['vcca_s'] = ramp(t, 0.2e-6, 0.4e-6, V['vcca'])
    w['vccb_s'] = ramp(t, 0.2e-6, 0.4e-6, V['vccb'])
    w['vddl_s'] = ramp(t, 10e-9, 0.4e-6, V['vddl'])
    icore = steps(t, [(0.6e-6, STANDBY)] + ([(s, r * TARGET) for s, _, r in search] if en else []))
    w['ivcca'] = -icore
    w['ivccb'] = -np.minimum(w['vccb_s'] / V['vccb'], 1) * I_B
    w['ivddl'] = -np.minimum(w['vddl_s'] / V['vddl'], 1) * I_L
    w['en'] = ramp(t, T_EN, 1e-9, V['vddl']) if en else np.zeros_like(t)
    codes = ([(1.55e-6, 2)] if glitch else []) + [(s, c) for s, c, _ in search]
    code = steps(t, codes if en else [])
    for b in range(6):
        w[f'code{b}'] = ((code.astype(int) >> b) & 1) * V['vddl']
    w['done'] = steps(t, [(T_DONE, V['vddl'])] if en else [])
    w['sat'] = np.zeros_like(t)
    w['rfin'] = np.full_like(t, 1e-3)
    w['vddl'] = w['vddl_s'] - 1e-3
    drop_ref = 2.6e3 * IREF
    w['iref'] = w['vddl'] - drop_ref
    w['vrep'] = w['vddl'] - REP * drop_ref
    return t, w


def write_wrdata(path, t, w, names):
    """As ngspice's wrdata: a (time, value) pair of columns for each vector."""
    cols = []
    for n in names:
        cols += [t, w[n]]
    np.savetxt(path, np.column_stack(cols), fmt='%.15e')


def write_run(folder, t, w, data='cal.txt'):
    (folder / 'run.sp').write_text(f'* synthetic\n.param K = {K}\n.param iref = 100u\n'
                                   '.param t_en = 1.53u\n.end\n')
    write_wrdata(folder / data, t, w, loop_post.LOOP_VECTORS)


def run_post(script, folder):
    """Run a post as signoff does (SIGNOFF_DIR, from the project's root); {name: value}."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    proc = subprocess.run([sys.executable, f'benches/{script}'], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    vals = {}
    for k, v in re.findall(r'^(\w+) = (\S+)$', proc.stdout, re.M):
        vals[k] = float(v)
    return vals, proc.stdout + proc.stderr


def figures(**kw):
    t, w = loop_case(**kw)
    return loop_post.loop_figures(t, w, {'k': K, 'iref': IREF})


I_FINAL = 1.02 * TARGET
POWER = {'vcca': V['vcca'] * I_FINAL * 1e3, 'vccb': V['vccb'] * I_B * 1e3,
         'vddl': V['vddl'] * I_L * 1e3}


def lock_us(final):
    """From 0.9 to `final` x target at 2.15 us: the 100 ns mean enters the band (final - 0.95)
    / (final - 0.9) of a period before 2.25 us; lock_us counts from EN's crossing of VDDL / 2."""
    return (2.25e-6 - 0.1e-6 * (final - 0.95) / (final - 0.9) - T_CROSS) * 1e6


LOCK_US = lock_us(1.02)            # 0.661167


def test_err_pct():
    f = figures()
    assert f['target_ma'] == pytest.approx(14.535, abs=1e-9)
    assert f['icore_ma'] == pytest.approx(I_FINAL * 1e3, rel=1e-5)
    assert f['err_pct'] == pytest.approx(2.0, abs=1e-3)
    # below the target as far: the error is a magnitude
    assert figures(final=0.98)['err_pct'] == pytest.approx(2.0, abs=1e-3)


def test_lock_us_is_the_last_entry_into_the_band():
    f = figures()
    # quantised on the post's 1 ns grid: the first grid point at or after the entry
    assert LOCK_US - 1e-6 <= f['lock_us'] <= LOCK_US + 1.001e-3, f['lock_us']


def test_lock_us_never_locked():
    f = figures(final=1.08)
    assert f['err_pct'] == pytest.approx(8.0, abs=1e-3)
    assert f['lock_us'] == 99.0
    f = figures(final=0.93)              # below the band's low edge, the other side
    assert f['lock_us'] == 99.0


def test_just_inside_the_band_locks():
    f = figures(final=1.04)
    lock = lock_us(1.04)
    assert lock - 1e-6 <= f['lock_us'] <= lock + 1.001e-3, f['lock_us']


def test_err_before_skips_a_glitch_and_reads_the_last_quarter():
    for glitch in (True, False):
        f = figures(glitch=glitch)
        assert f['code_before'] == 42
        assert f['err_before_pct'] == pytest.approx(10.0, abs=1e-3)


def test_icore_standby_and_power():
    f = figures()
    assert f['icore_standby_ma'] == pytest.approx(STANDBY * 1e3, abs=1e-7)
    for s, p in POWER.items():
        assert f[f'pwr_{s}_mw'] == pytest.approx(p, rel=1e-6), s
    assert f['power_mw'] == pytest.approx(sum(POWER.values()), rel=1e-6)


def test_code_done_sat_and_balance():
    f = figures()
    assert (f['code'], f['done'], f['sat']) == (41, 1, 0)
    assert f['rfin_dc_v'] == pytest.approx(1e-3, rel=1e-9)
    assert f['rep_balance'] == pytest.approx(REP, rel=1e-9)
    assert f['core_rep_ratio'] == pytest.approx((I_FINAL - STANDBY) / (loop_post.RREF_RREP * IREF * REP),
                                                rel=1e-6)


def test_rref_rrep_follows_the_cell():
    """loop_post's Rref / Rrep is the unit count of bias_dac: Rref = the F units in series, Rrep =
    the P units in parallel, so the ratio is n_F x n_P."""
    import re
    text = (Path(__file__).resolve().parents[1] / 'cells' / 'bias_dac.spice').read_text()
    n_p = len(re.findall(r'^XRP\d+ VDDL VREP ', text, re.M))
    n_f = len(re.findall(r'^XRF\d+ ', text, re.M))
    assert n_p > 0 and n_f > 0
    assert loop_post.RREF_RREP == n_f * n_p


def test_en_never_rises():
    f = figures(en=False)
    assert f['lock_us'] == 99.0
    assert f['err_before_pct'] == 99.0
    assert f['code_before'] == -1


def test_cal_post_prints_the_figures(tmp_path):
    t, w = loop_case()
    write_run(tmp_path, t, w)
    vals, log = run_post('cal_post.py', tmp_path)
    assert vals['err_pct'] == pytest.approx(2.0, abs=1e-3), log
    assert LOCK_US - 1e-6 <= vals['lock_us'] <= LOCK_US + 1.001e-3, log
    assert vals['err_before_pct'] == pytest.approx(10.0, abs=1e-3), log
    assert vals['power_mw'] == pytest.approx(sum(POWER.values()), rel=1e-6), log
    assert vals['icore_standby_ma'] == pytest.approx(0.535, abs=1e-7), log
    assert vals['code'] == 41 and vals['done'] == 1 and vals['sat'] == 0, log


@pytest.mark.parametrize('damage', ['missing', 'columns', 'text', 'no_deck'])
def test_cal_post_fails_on_bad_input(tmp_path, damage):
    t, w = loop_case()
    write_run(tmp_path, t, w)
    data = tmp_path / 'cal.txt'
    if damage == 'missing':
        data.unlink()
    elif damage == 'columns':            # one vector short
        write_wrdata(data, t, w, loop_post.LOOP_VECTORS[:-1])
    elif damage == 'text':
        data.write_text('simulation interrupted\n')
    else:
        (tmp_path / 'run.sp').unlink()
    vals, log = run_post('cal_post.py', tmp_path)
    for k in ('err_pct', 'lock_us', 'err_before_pct', 'power_mw'):
        assert vals[k] == 99.0, log


def test_print_never_rounds_across_a_limit(capsys):
    loop_post.print_figures({'err_pct': 5.0000004, 'lock_us': float('nan')}, ['err_pct', 'lock_us', 'absent'])
    out = capsys.readouterr().out
    vals = dict(re.findall(r'^(\w+) = (\S+)$', out, re.M))
    assert float(vals['err_pct']) > 5.0
    assert float(vals['lock_us']) == 99.0
    assert float(vals['absent']) == 99.0


WRDATA = re.compile(r'^wrdata\s+(\S+)\s+(.*)$', re.M | re.I)


def vector_name(spice):
    """The post's name of a wrdata vector: vvcca#branch -> ivcca, v(xdut.vrep) -> vrep."""
    m = re.fullmatch(r'v(\w+)#branch', spice)
    if m:
        return 'i' + m.group(1)
    return re.fullmatch(r'v\(([\w.]+)\)', spice).group(1).split('.')[-1]


@pytest.mark.parametrize('deck', ['benches/cal.sp', 'benches/chain.sp', 'tests/cases/supply_order.sp',
                                  'tests/cases/iref_open.sp', 'tests/cases/iref_lsb.sp'])
def test_wrdata_columns_match_the_post(deck):
    """The columns the decks write are the ones the post reads, in its order."""
    written = {f: [vector_name(v) for v in vecs.split()] for f, vecs in WRDATA.findall((ROOT / deck).read_text())}
    loop_file = 'chain.txt' if deck.endswith('chain.sp') else 'cal.txt'
    assert written[loop_file] == loop_post.LOOP_VECTORS
    if deck.endswith('chain.sp'):
        assert written['chain_rf.txt'] == ['rf_s', 'rfout']
