"""Shared measurement code of the loop benches (cal, chain and the logic's own tests).

Reads the deck as it ran (run.sp: its .param lines) and the waveforms it wrote with wrdata
into $SIGNOFF_DIR, and measures the calibration loop:
  I_core  = the VCCA supply current averaged over one clock period (a sliding window),
  target  = K x IREF (the deck's .params),
  err_pct = |I_core - target| / target over the last clock period of the run,
  lock_us = time from EN's rising edge until I_core stays within 5 % of target (99: never),
  err_before_pct = the error in the last quarter of the preset period (the nominal code),
  icore_standby_ma = I_core in the clock period before EN rises (code 0: bleeders only),
  power   = sum over the supplies of V_source x I_source over the last clock period.
A figure that cannot be measured is printed as a failing value (99 or -99), never a stale one.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

T_CLK = 100e-9          # the bench's 10 MHz clock
RREF_RREP = 30.0        # bias_dac: Rref / Rrep by its unit count (2.6 kohm / 86.7 ohm)
BAND = 0.05             # the lock band, +-5 %
FAIL = 99.0
SUFFIX = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9,
          'p': 1e-12, 'f': 1e-15}


def run_dir():
    return Path(os.environ.get('SIGNOFF_DIR', '.'))


def spice_number(text):
    m = re.fullmatch(r'([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*', text.lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def deck_params(deck='run.sp'):
    """The plain numeric .param lines of the deck as it ran."""
    params = {}
    for line in (run_dir() / deck).read_text().splitlines():
        m = re.match(r'\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$', line, re.I)
        if m:
            try:
                params[m.group(1).lower()] = spice_number(m.group(2))
            except ValueError:
                pass
    return params


def read_wrdata(name, names):
    """wrdata writes (time, value) pairs per vector; return t and {name: values}."""
    d = np.loadtxt(run_dir() / name, ndmin=2)
    if d.shape[1] != 2 * len(names):
        raise ValueError(f'{name}: {d.shape[1]} columns, expected {2 * len(names)}')
    t = d[:, 0]
    keep = np.concatenate(([True], np.diff(t) > 0))      # drop repeated time points
    return t[keep], {n: d[keep, 2 * i + 1] for i, n in enumerate(names)}


def window_mean(t, y, t0, t1):
    """Mean of y over [t0, t1] by the trapezoid rule on the simulator's own time points."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        return np.nan
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    return np.trapezoid(np.interp(grid, t, y), grid) / (t1 - t0)


def sliding_mean(t, y, grid, width=T_CLK):
    """Mean of y over [g - width, g] for every g of grid (cumulative trapezoid integral)."""
    q = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    return (np.interp(grid, t, q) - np.interp(grid - width, t, q)) / width


def crossing(t, y, level, after=0.0):
    """First time after `after` at which y rises through level (None if never)."""
    idx = np.nonzero((y[:-1] < level) & (y[1:] >= level) & (t[1:] > after))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def code_of(w, vth):
    return sum((w[f'code{b}'] > vth).astype(int) << b for b in range(6))


def held_codes(t, code, t0, step=1e-9, least=T_CLK / 2):
    """[(start, end, code)] of the codes held for at least `least` after t0, on a 1 ns grid."""
    grid = np.arange(t0, t[-1], step)
    c = code[np.clip(np.searchsorted(t, grid, side='right') - 1, 0, len(t) - 1)]
    edges = np.concatenate(([0], np.nonzero(np.diff(c))[0] + 1, [len(c)]))
    return [(grid[a], grid[b - 1], int(c[a])) for a, b in zip(edges[:-1], edges[1:])
            if grid[b - 1] - grid[a] >= least]


def loop_figures(t, w, p):
    """Every figure of the calibration, as a dict of name: value (failing values included)."""
    f = {}
    vddl = w['vddl_s'][-1]
    vth = vddl / 2
    target = p['k'] * p['iref']
    icore = -w['ivcca']
    t_end = t[-1]
    t_en = crossing(t, w['en'], vth)
    # standby: EN low, code 0, the core at its bleeders only (the clock period before EN)
    if t_en is not None:
        f['icore_standby_ma'] = window_mean(t, icore, t_en - T_CLK, t_en) * 1e3
    # after calibration: the last clock period
    i_after = window_mean(t, icore, t_end - T_CLK, t_end)
    f['icore_ma'] = i_after * 1e3
    f['target_ma'] = target * 1e3
    ok = np.isfinite(i_after) and target > 0          # IREF open: no target, no error
    f['err_pct'] = abs(i_after - target) / target * 100 if ok else FAIL
    # lock: the last time the clock-period mean was outside the band
    if t_en is None:
        f['lock_us'] = FAIL
    else:
        grid = np.arange(t_en + T_CLK, t_end, 1e-9)
        inband = np.abs(sliding_mean(t, icore, grid) - target) <= BAND * target
        if len(grid) == 0 or not inband[-1]:
            f['lock_us'] = FAIL
        else:
            out = np.nonzero(~inband)[0]
            t_lock = grid[out[-1] + 1] if len(out) else grid[0]
            f['lock_us'] = (t_lock - t_en) * 1e6
    # before calibration: the preset period, the first code after EN that is not 0 and holds
    # for at least half a clock period (the pins' bits switch a few ps apart, so a code seen
    # for an instant between two held codes is a glitch, not a state)
    f['err_before_pct'] = FAIL
    f['code_before'] = -1
    if t_en is not None:
        held = held_codes(t, code_of(w, vth), t_en)
        first = next((h for h in held if h[2] != 0), None)
        if first is not None:
            t1 = first[1]
            i_pre = window_mean(t, icore, t1 - T_CLK / 4, t1)
            if np.isfinite(i_pre) and target > 0:
                f['err_before_pct'] = abs(i_pre - target) / target * 100
                f['code_before'] = int(first[2])
    # outcome read from the pins at the end
    f['code'] = int(code_of(w, vth)[-1])
    f['done'] = int(w['done'][-1] > vth)
    f['sat'] = int(w['sat'][-1] > vth)
    # power: every supply over the last clock period
    total = 0.0
    for s in ('vcca', 'vccb', 'vddl'):
        pw = window_mean(t, -w[f'i{s}'] * w[f'{s}_s'], t_end - T_CLK, t_end) * 1e3
        f[f'pwr_{s}_mw'] = pw if np.isfinite(pw) else FAIL
        total += f[f'pwr_{s}_mw']
    f['power_mw'] = total
    f['rfin_dc_v'] = window_mean(t, w['rfin'], t_end - T_CLK, t_end)
    # diagnostics of the loop's balance (last clock period): the replica current over its
    # balance value, (VDDL - VREP) / (VDDL - VIREF) = I_rep Rrep / (IREF Rref), and the core's
    # current above its standby value over the replica's, against the design's 28 / 4 = 7
    drop_rep = window_mean(t, w['vddl'] - w['vrep'], t_end - T_CLK, t_end)
    drop_ref = window_mean(t, w['vddl'] - w['iref'], t_end - T_CLK, t_end)
    if p['iref'] > 0 and drop_ref > 0 and 'icore_standby_ma' in f:
        rep = drop_rep / drop_ref
        f['rep_balance'] = rep
        f['core_rep_ratio'] = (i_after - f['icore_standby_ma'] * 1e-3) / (RREF_RREP * p['iref'] * rep)
    return f


LOOP_VECTORS = ['ivcca', 'ivccb', 'ivddl', 'vcca_s', 'vccb_s', 'vddl_s', 'en', 'done', 'sat',
                'code5', 'code4', 'code3', 'code2', 'code1', 'code0', 'rfin', 'vddl', 'iref',
                'vrep']


def print_figures(f, names=None):
    """'name = value' lines, every digit (repr), so rounding never moves a figure across its
    limit; a name asked for but not measured, or measured as NaN, prints the failing value."""
    for k in names or f:
        v = f.get(k, FAIL)
        if isinstance(v, float) and not np.isfinite(v):
            v = FAIL
        print(f'{k} = {float(v)!r}' if isinstance(v, float) else f'{k} = {v}')


def cosim_error(log='run.log'):
    """d_cosim's complaint in the run's log when it could not load the logic's image (ngspice
    lower-cases the deck, sim_args' path too, and goes on with the logic's outputs at 0)."""
    f = run_dir() / log
    if not f.is_file():
        return None
    for line in f.read_text(errors='replace').splitlines():
        if 'unable to open' in line.lower():
            return line.strip()
    return None


def main(names=None, data='cal.txt'):
    try:
        bad = cosim_error()
        if bad:
            raise RuntimeError(f'the logic did not load: {bad}')
        t, w = read_wrdata(data, LOOP_VECTORS)
        f = loop_figures(t, w, deck_params())
    except Exception as exc:          # no data: every figure fails, none is stale
        print(f'loop_post: {exc}', file=sys.stderr)
        f = {k: FAIL for k in names or ('err_pct', 'lock_us', 'err_before_pct', 'power_mw', 'code')}
    print_figures(f, names)
    return f


if __name__ == '__main__':
    main()
