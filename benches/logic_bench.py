"""logic: the self-checking bench of the SAR search (rtl/sar_cal.sv) around the model of the
bias loop (okadualband_bias in model/okadualband.va), co-simulated in ngspice through d_cosim,
and the Icarus reset test (tests/rtl/sar_cal_reset_tb.sv).

    python3 benches/logic_bench.py                    the bench (signoff's command bench 'logic')
    python3 benches/logic_bench.py cal-iref OUT       record: calibration over IREF -20..+20 %, tt
    python3 benches/logic_bench.py cal-mismatch OUT   record: the loop over 200 mismatch draws, tt

The bench compiles the RTL (iverilog -g2012) and the model (openvaf) into its own run folder
($SIGNOFF_DIR, else build/runs/logic_local), so it always judges the sources as they are, and
writes each deck from benches/logic/loop.sp.in into a folder of its own. Each deck is a row of
slots: EN low (IREF stepped to the slot's target), EN rising between clock edges, the search,
three held periods, EN low again. The model's decision is latched on the falling clock edge in
the deck (the transistor comparator's timing), so each decision sees the replica duty x T after
the code changed. The checks of a slot, each counted once when it fails:
  reset      while EN is low (from 2 ns after it falls; at power-up from the first clock edge
             on) code, DONE and SAT are 0, with no output change
  preset     outputs 0 until the third rising edge after EN; then the nominal code for one
             period, then 100000
  decide-N   at each of the six decision edges the bit under trial is cleared when the
             comparator (as the logic received it) was 1, kept when 0, and the next bit is set;
             DONE rises with the sixth decision and not before
  code       the final code is one computed from the model's parameters: a binary search
             against the balance code (offset included) seen through the replica's first-order
             settling (tau_settle) at each falling-edge decision; where a decision falls within
             0.05 code of the balance both branches are accepted. On a settled replica this is
             the largest code whose replica current does not exceed the reference, 0 or 63
             beyond the DAC's range
  sat        SAT is high exactly when the final code is 0 or 63
  held       code, DONE and SAT do not change from DONE until EN falls
  lock       DONE within 2 us of EN's (last) rising edge
  icore      the core current (the model's monitor) after DONE is the end code's plus DONE's
             half-unit, within 2 % of an LSB
  unknown    (once a deck) no output unknown after the first clock edge
Slots whose code differs from the settled loop's (round to nearest lost to the replica's
settling, a property of the loop and not of the logic) are counted apart and printed as
codes_off_by_settling.
The cases: every target code 0..63 and beyond both ends; comparator offsets of either sign,
at the design's 3-sigma budget (1.2 mV) and at 5 mV, with targets that move the code with the
offset's sign; EN dropping at nine points of a search (a 3 ns glitch among them) and rising
again; the clock at its duty and edge limits: 40 % and 60 % duty with 0.5 ns edges, 50 % with
10 ns edges, 40 % and 60 % with 10 ns edges (0-100 % ramps through 50 ohm); EN rising 2 ns
before and 1 ns after a clock edge.
It prints failures = N (checks that failed, from every deck), checks, codes_off_by_settling and,
from the Icarus
reset test, x_outputs = M. It exits non-zero when a simulation cannot run or its results cannot
be read (and then prints no figure it could not measure).
"""
import bisect
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
MODEL_VA = ROOT / 'model/okadualband.va'
RTL = ROOT / 'rtl/sar_cal.sv'
RESET_TB = ROOT / 'tests/rtl/sar_cal_reset_tb.sv'
TEMPLATE = ROOT / 'benches/logic/loop.sp.in'
LOOP_INC = ROOT / 'benches/loop.inc'
DR1_RECORD = ROOT / 'docs/records/dr1_ratio_corners.txt'
CMP_RECORD = ROOT / 'docs/records/cmp_offset.txt'

JOBS = 2                 # ngspice runs at once (one thread each)
T_CLK = 100e-9           # 10 MHz
T_EDGE0 = 100e-9         # mid-point of the first rising clock edge
VDDL = 1.2
LOCK_MAX = 2e-6          # the specification: reached within 2 us of enable
ICORE_TOL_LSB = 0.02     # the model's own smoothness (logic_width, settling) in the I_core check
T_CHANGE = 0.25e-9       # a code change's mid-point after the rising edge (bridges, logic, ramp)
MARGIN = 0.05            # codes: a decision this close to the balance may go either way
SEED = 20261222          # the mismatch record's draws
# the eprint columns: EN, the clock, the model's decision and the latched one, the outputs
NODES = ['en_d', 'clk_d', 'cmp_d', 'cmpq_d', 'sat_d', 'done_d', 'c5_d', 'c4_d', 'c3_d', 'c2_d',
         'c1_d', 'c0_d']
OUTPUTS = ['sat_d', 'done_d', 'c5_d', 'c4_d', 'c3_d', 'c2_d', 'c1_d', 'c0_d']


class SimError(RuntimeError):
    """A simulation that could not run, or whose results could not be read."""


# ---- the model's parameters and the expected codes ----------------------------------------

def va_params(text, module='okadualband_bias'):
    """{name: default} of the real parameters of one module of a Verilog-A source."""
    m = re.search(rf'\bmodule\s+{module}\b(.*?)\bendmodule\b', text, re.S)
    if not m:
        raise SimError(f'no module {module} in the model')
    body = re.sub(r'//[^\n]*', '', m.group(1))
    params = {}
    for name, value in re.findall(r'\bparameter\s+real\s+(\w+)\s*=\s*([^\s;]+)', body):
        try:
            params[name] = float(value)
        except ValueError as err:
            raise SimError(f'parameter {name} = {value} is not a number') from err
    return params


def rtl_nominal(text):
    """NOMINAL_CODE of rtl/sar_cal.sv (the preset code)."""
    m = re.search(r"NOMINAL_CODE\s*=\s*6'd(\d+)", text)
    if not m:
        raise SimError('no NOMINAL_CODE in the RTL')
    return int(m.group(1))


def lsb_volts(p):
    """One code step at the comparator's input (V): the replica's drop per LSB."""
    return p['rep_ratio'] * p['icore_lsb'] * p['r_rep']


def balance_code(p, iref):
    """The code x (real) at which the model's comparator input crosses zero: with
    I_core = icore_code0 + icore_lsb x and I_rep = rep_ratio (I_core - i_bleed), the decision
    is high when I_rep r_rep - IREF r_ref + cmp_offset > 0."""
    i_core = (iref * p['r_ref'] - p['cmp_offset']) / (p['rep_ratio'] * p['r_rep']) + p['i_bleed']
    return (i_core - p['icore_code0']) / p['icore_lsb']


def iref_for(p, x):
    """The IREF (A) that puts the balance point at code x (the inverse of balance_code)."""
    i_core = p['icore_code0'] + p['icore_lsb'] * x
    return ((i_core - p['i_bleed']) * p['rep_ratio'] * p['r_rep'] + p['cmp_offset']) / p['r_ref']


def sar_code(x):
    """The code a binary search on a monotonic comparator ends at: the largest code c in 0..63
    whose decision is low (c <= x), 0 when every decision is high."""
    return int(min(63, max(0, math.floor(x))))


def search_codes(p, x, duty, nominal):
    """The end codes of the search when the comparator decides on the falling clock edge, duty x T
    after each code change, on the replica's first-order lag (the model's tau_settle): a set,
    with both branches where a decision lies within MARGIN codes of the balance x. Before the
    preset the code has been 0 for two periods or more (settled)."""
    a_dec = math.exp(-(duty * T_CLK - T_CHANGE) / p['tau_settle'])
    a_per = math.exp(-T_CLK / p['tau_settle'])
    ends = set()

    def walk(code, rep, i):                       # rep: the replica's code when `code` is set
        seen = code + (rep - code) * a_dec
        for cmp in ((seen > x,) if abs(seen - x) > MARGIN else (True, False)):
            nxt = sar_step(code, cmp, i)
            if i == 5:
                ends.add(nxt)
            else:
                walk(nxt, code + (rep - code) * a_per, i + 1)
    walk(32, nominal * (1 - a_per), 0)
    return ends


def core_ma(p, x):
    """I_core (mA) at code x (real; + 0.5 with DONE's half-unit)."""
    return 1e3 * (p['icore_code0'] + p['icore_lsb'] * x)


def sar_step(prior, cmp, i):
    """The code after decision i (0: bit 5 .. 5: bit 0) from the code before it and the
    comparator's decision: the bit under trial cleared when cmp = 1, then the next bit set."""
    trial = 32 >> i
    code = (prior & ~trial) if cmp else prior
    return code | (trial >> 1) if i < 5 else code


def loop_k():
    """K, the design's target ratio I_core / IREF (benches/loop.inc, as cal_post uses it)."""
    m = re.search(r'^\.param\s+K\s*=\s*([0-9.eE+-]+)', LOOP_INC.read_text(), re.M)
    if not m:
        raise SimError('no .param K in benches/loop.inc')
    return float(m.group(1))


# ---- the events of a run ------------------------------------------------------------------

class Trace:
    """The digital nodes' values as step functions of time, from ngspice's eprint table."""

    def __init__(self, changes):
        self.changes = changes               # {node: ([t...], [v...])}, v in '0', '1', 'U', ...

    @classmethod
    def parse(cls, text, nodes=NODES):
        changes = {n: ([], []) for n in nodes}
        rows = 0
        for line in text.splitlines():
            f = line.split()
            if len(f) != len(nodes) + 1:
                continue
            try:
                t = float(f[0])
            except ValueError:
                continue
            if not all(re.fullmatch(r'[01UXZuxz][a-z]?', v) for v in f[1:]):
                continue
            rows += 1
            for n, v in zip(nodes, f[1:]):
                ts, vs = changes[n]
                v = v[0].upper()
                if not vs or vs[-1] != v:
                    ts.append(t)
                    vs.append(v)
        if rows == 0:
            raise SimError('no event rows in the eprint table')
        return cls(changes)

    def at(self, node, t):
        ts, vs = self.changes[node]
        i = bisect.bisect_right(ts, t) - 1
        return vs[i] if i >= 0 else 'U'

    def edges(self, node, t0, t1, to='1'):
        """Times of changes to `to` in (t0, t1]."""
        ts, vs = self.changes[node]
        return [t for t, v in zip(ts, vs) if t0 < t <= t1 and v == to]

    def changed(self, nodes, t0, t1):
        """True when one of the nodes changes in (t0, t1]."""
        for n in nodes:
            ts, _ = self.changes[n]
            if bisect.bisect_right(ts, t1) > bisect.bisect_right(ts, t0):
                return True
        return False

    def code(self, t):
        bits = [self.at(f'c{b}_d', t) for b in range(5, -1, -1)]
        if any(b not in '01' for b in bits):
            return None
        return int(''.join(bits), 2)

    def outputs(self, t):
        """(code, done, sat) at t; None for an unknown part."""
        conv = {'0': 0, '1': 1}
        return self.code(t), conv.get(self.at('done_d', t)), conv.get(self.at('sat_d', t))


def read_wrdata(path):
    """(times, values) of one vector written by wrdata."""
    ts, vs = [], []
    for line in Path(path).read_text().splitlines():
        f = line.split()
        if len(f) >= 2:
            ts.append(float(f[0]))
            vs.append(float(f[1]))
    if not ts:
        raise SimError(f'{path}: no data')
    return ts, vs


def sample(ts, vs, t):
    i = min(max(bisect.bisect_left(ts, t), 1), len(ts) - 1)
    t0, t1 = ts[i - 1], ts[i]
    return vs[i - 1] + (vs[i] - vs[i - 1]) * (t - t0) / (t1 - t0) if t1 > t0 else vs[i]


# ---- cases, slots and decks ---------------------------------------------------------------

class Case:
    """One deck: a clock, the model's parameter overrides, and a row of slots. A slot is
    {'x': the balance code aimed at (or 'iref': the current sunk, A),
     'phase': EN's rise after a clock edge (s),
     'drop': None or (k, low): EN falls 30 ns after the k-th rising edge after it rose
     (0 = the first) and rises again after `low` s}."""

    def __init__(self, name, what, slots, duty=0.5, edge=0.5e-9, over=None):
        self.name, self.what, self.duty, self.edge = name, what, duty, edge
        self.over = dict(over or {})
        self.slots = [dict(s) for s in slots]

    def params(self, base):
        p = dict(base)
        p.update(self.over)
        return p

    def schedule(self, p):
        """Absolute times of every slot (s) and the EN and IREF waveforms."""
        def edge(n):
            return T_EDGE0 + n * T_CLK
        n = 2                                          # EN low over the first two edges
        start = None                                   # power-up: checked from the first edge
        for s in self.slots:
            if 'iref' in s:                            # given: the balance follows from it
                s['x'] = balance_code(p, s['iref'])
            else:
                s['iref'] = iref_for(p, s['x'])
            phase = s.get('phase', 37e-9)
            rises = [edge(n) + phase]
            falls = []
            n_last = n
            if s.get('drop'):
                k, low = s['drop']
                f = edge(n + 1 + k) + 30e-9
                falls.append(f)
                rises.append(f + low)
                n_last = int(math.floor((f + low - T_EDGE0) / T_CLK))
            end = edge(n_last + 13) + 30e-9              # EN falls three periods after DONE
            s.update(start=start, rises=rises, falls=falls, end=end, t_icore=end - 40e-9)
            start = end
            n = n_last + 16
        en = [(0.0, 0.0)]
        for s in self.slots:
            level = 0.0
            for t, lv in sorted([(t, 1.0) for t in s['rises']] + [(t, 0.0) for t in s['falls']]
                                + [(s['end'], 0.0)]):
                en += [(t, level), (t + 1e-9, lv * VDDL)]
                level = lv * VDDL
        iref = [(0.0, self.slots[0]['iref'])]
        for a, b in zip(self.slots, self.slots[1:]):
            iref += [(a['end'] + 20e-9, a['iref']), (a['end'] + 30e-9, b['iref'])]
        return en, iref, self.slots[-1]['end'] + 300e-9

    def deck(self, base, vvp, osdi):
        p = self.params(base)
        en, iref, tstop = self.schedule(p)
        tr = self.edge
        pw = self.duty * T_CLK - tr                    # 50 %-to-50 % high time = duty x T
        over = ' '.join(f'{k}={v:.6g}' for k, v in sorted(self.over.items()))
        note = (f'{100 * self.duty:.0f} % duty (50 %-to-50 %), {tr * 1e9:g} ns 0-100 % edges, '
                f'first rising edge at {T_EDGE0 * 1e9:g} ns')
        return Template(TEMPLATE.read_text()).substitute(
            case=self.name, what=self.what, clock_note=note,
            clk_td=f'{T_EDGE0 - tr / 2:.6g}', clk_tr=f'{tr:.6g}', clk_tf=f'{tr:.6g}',
            clk_pw=f'{pw:.6g}', en_pwl=pwl(en), iref_pwl=pwl(iref), vvp=vvp, osdi=osdi,
            model_params=f'({over})' if over else '', tstop=f'{tstop:.6g}')


def pwl(points):
    lines, row = [], []
    for t, v in points:
        row.append(f'{t:.9g} {v:.9g}')
        if len(row) == 4:
            lines.append(' '.join(row))
            row = []
    if row:
        lines.append(' '.join(row))
    return '\n+ '.join(lines)


def cases(p0):
    """The bench's decks (p0: the model's defaults)."""
    out = []
    # every target code 0..63 at mid-LSB, and beyond both ends (SAT)
    # (below the range is IREF open: the replica carries nothing at code 0, so any IREF > 0
    # above the offset's share balances at a code >= 0)
    slots = [{'iref': 0.0}] + [{'x': k + 0.5} for k in range(64)] + [{'x': 64.5}, {'x': 70.0}]
    for i, s in enumerate(slots):
        s['phase'] = (7 + 11 * i % 86) * 1e-9
    out.append(Case('codes', 'every target code 0..63 at mid-LSB, IREF open below the range '
                    "and two targets above it, the model's default parameters (tt)", slots))
    # comparator offsets of either sign: targets 0.1 code inside the code that the offset
    # makes, so that the same IREF without the offset (or with its sign reversed) gives the
    # neighbouring code
    for vos in (1.2e-3, -1.2e-3, 5e-3, -5e-3):
        p = dict(p0, cmp_offset=vos)
        shift = vos / lsb_volts(p)                     # codes the offset moves the balance down
        ks = [0, 1, 15, 31, 32, 44, 62, 63]
        frac = 0.9 if vos > 0 else 0.1
        slots = [{'x': k + frac} for k in ks]
        name = f"offset_{'p' if vos > 0 else 'm'}{abs(vos) * 1e3:g}mV".replace('.', 'p')
        out.append(Case(name, f'comparator offset {vos * 1e3:+g} mV ({shift:+.2f} code); '
                        f'targets at k + {frac} with the offset, k {ks}', slots,
                        over={'cmp_offset': vos}))
    # EN dropping during the search and rising again: at the k-th edge after EN rose
    drops = [(0, 150e-9), (1, 150e-9), (2, 150e-9), (3, 40e-9), (4, 150e-9), (6, 3e-9),
             (7, 150e-9), (8, 40e-9), (9, 150e-9)]
    xs = [44.5, 12.5, 50.5, 31.5, 32.5, 7.5, 60.5, 21.5, 44.5]
    out.append(Case('en_drop', 'EN falls 30 ns after the k-th rising edge of a search '
                    f'(k, low time) = {[(k, f"{t * 1e9:g} ns") for k, t in drops]} and rises '
                    'again; then a whole search',
                    [{'x': x, 'drop': d} for x, d in zip(xs, drops)]))
    # the clock at its duty and edge limits
    slots = [{'iref': 0.0}] + [{'x': x} for x in (0.5, 13.5, 31.5, 32.5, 44.5, 62.5, 66.0)]
    for duty, edge in ((0.4, 0.5e-9), (0.6, 0.5e-9), (0.5, 10e-9), (0.4, 10e-9), (0.6, 10e-9)):
        name = f'clock_{duty * 100:.0f}pct_{edge * 1e9:g}ns'.replace('.', 'p')
        out.append(Case(name, f'clock at {duty * 100:.0f} % duty with {edge * 1e9:g} ns edges',
                        slots, duty=duty, edge=edge))
    # EN rising close to a clock edge: 2 ns before and 1 ns after it
    out.append(Case('en_near_edge', 'EN rising 2 ns before and 1 ns after a rising clock edge',
                    [{'x': 44.5, 'phase': 98e-9}, {'x': 20.5, 'phase': 1e-9},
                     {'x': 63.5, 'phase': 98e-9}, {'x': 0.5, 'phase': 1e-9}]))
    return out


# ---- checks -------------------------------------------------------------------------------

def check_case(case, p, trace, icore, nominal):
    """[(check name, slot index, message)] for every failed check, the number of checks, and
    the slots whose code is not the settled loop's (round to nearest lost to the replica's
    settling before the falling-edge decision; a figure of the loop, not a failed check)."""
    fails, n_checks, slips = [], 0, []

    def check(ok, name, i, msg):
        nonlocal n_checks
        n_checks += 1
        if not ok:
            fails.append((name, i, msg))

    ts, vs = icore
    clk = trace.edges('clk_d', -1.0, 1.0)
    t_first = clk[0] + 1e-9 if clk else 0.0
    bad = [n for n in OUTPUTS if any(v not in '01' and t >= t_first
                                     for t, v in zip(*trace.changes[n]))]
    check(not bad, 'unknown', -1, f'outputs unknown after the first clock edge: {bad}')
    for i, s in enumerate(case.slots):
        start = t_first if s['start'] is None else s['start']
        rises = trace.edges('en_d', start, s['end'] - 1e-9, '1')
        falls = trace.edges('en_d', start + 5e-9, s['end'] + 5e-9, '0')
        ok = len(rises) == len(s['rises']) and len(falls) == len(s['falls']) + 1
        check(ok, 'en', i, f'EN events: {len(rises)} rises, {len(falls)} falls in the slot')
        if not ok or not rises:
            continue
        # reset: every EN-low interval of the slot, its start included
        lows = [(start if s['start'] is None else start + 2e-9, rises[0])]
        for f in falls[:-1]:
            later = [r for r in rises if r > f]
            if later:
                lows.append((f + 2e-9, later[0]))
        for a, b in lows:
            out = trace.outputs(a)
            check(out == (0, 0, 0) and not trace.changed(OUTPUTS, a, b), 'reset', i,
                  f'EN low {a * 1e9:.1f}..{b * 1e9:.1f} ns: outputs {out}, or changed')
        r = rises[-1]
        e = trace.edges('clk_d', r, s['end'])
        if len(e) < 10:
            check(False, 'preset', i, f'{len(e)} rising edges after EN, 10 needed')
            continue
        # preset: 0 until the third edge, then NOMINAL for one period, then 100000
        ok = not trace.changed(OUTPUTS, r + 1e-12, e[2]) and trace.outputs(e[2] + 1e-9) == (
            nominal, 0, 0) and not trace.changed(OUTPUTS, e[2] + 1e-9, e[3]) and \
            trace.outputs(e[3] + 1e-9) == (32, 0, 0)
        check(ok, 'preset', i, f'outputs at edges 3, 4: {trace.outputs(e[2] + 1e-9)}, '
              f'{trace.outputs(e[3] + 1e-9)}; expected ({nominal}, 0, 0), (32, 0, 0)')
        # the six decisions against the comparator as the logic received it
        for d in range(6):
            te = e[4 + d]
            cmp = trace.at('cmpq_d', te - 1e-12)
            prior = trace.code(te - 1e-12)
            code, done, sat = trace.outputs(te + 1e-9)
            ok = cmp in '01' and prior is not None and code == sar_step(prior, cmp == '1', d) \
                and done == (1 if d == 5 else 0)
            if ok and d < 5:
                ok = not trace.changed(OUTPUTS, te + 1e-9, e[5 + d] - 1e-12)
            check(ok, f'decide-{5 - d}', i,
                  f'bit {5 - d}: cmp {cmp}, code {prior} -> {code} done {done}; expected '
                  f'{sar_step(prior, cmp == "1", d) if prior is not None else "?"}')
        code, done, sat = trace.outputs(e[9] + 1e-9)
        want = search_codes(p, s['x'], case.duty, nominal)
        check(code in want, 'code', i, f'x {s["x"]:g} (IREF {s["iref"] * 1e6:.3f} uA): '
              f'code {code}, expected {sorted(want)}')
        check(code is not None and sat == int(code in (0, 63)), 'sat', i,
              f'SAT {sat} at code {code}')
        if code is not None and code != sar_code(s['x']):
            slips.append((i, s['x'], code))
        check(not trace.changed(OUTPUTS, e[9] + 1e-9, s['end'] - 1e-12), 'held', i,
              'code, DONE or SAT changed between DONE and EN falling')
        check(e[9] - r <= LOCK_MAX, 'lock', i, f'DONE {1e6 * (e[9] - r):.3f} us after EN')
        # the held core current: the end code and DONE's half-unit
        lsb_ma = 1e3 * p['icore_lsb']
        ic = sample(ts, vs, s['t_icore'])
        ref = core_ma(p, (code if code is not None else -99) + 0.5)
        check(abs(ic - ref) <= ICORE_TOL_LSB * lsb_ma, 'icore', i,
              f'I_core {ic:.4f} mA, code {code} + 1/2: {ref:.4f} mA')
    return fails, n_checks, slips


# ---- running ------------------------------------------------------------------------------

def build(out):
    """Compile the RTL and the model into the run folder; (vvp, osdi) paths."""
    out.mkdir(parents=True, exist_ok=True)
    vvp, osdi = out / 'sar_cal.vvp', out / 'okadualband.osdi'
    for cmd in (['iverilog', '-g2012', '-o', str(vvp), str(RTL)],
                ['openvaf', str(MODEL_VA), '-o', str(osdi)]):
        proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        if proc.returncode != 0:
            raise SimError(f'{" ".join(cmd)} failed: {proc.stdout[-2000:]}{proc.stderr[-2000:]}')
    return vvp, osdi


def run_case(case, base, out, vvp, osdi):
    """Write and run one deck in its own folder; (trace, icore)."""
    d = out / case.name
    d.mkdir(parents=True, exist_ok=True)
    for f in ('events.txt', 'icore.txt'):
        (d / f).unlink(missing_ok=True)
    # relative paths: ngspice lower-cases the deck, the quoted d_cosim argument included
    (d / 'deck.sp').write_text(case.deck(base, f'../{vvp.name}', f'../{osdi.name}'))
    proc = subprocess.run(['ngspice', '-b', 'deck.sp', '-o', 'deck.log'], cwd=d,
                          capture_output=True, text=True)
    log = (d / 'deck.log').read_text(errors='replace') if (d / 'deck.log').exists() else ''
    if proc.returncode != 0 or 'logic deck done' not in log:
        raise SimError(f'{case.name}: ngspice exit {proc.returncode}; {d}/deck.log')
    # d_cosim carries on without its image (no outputs, a warning only): read it as a failure
    bad = re.search(r'^.*(\berror\b|unable to open|mismatched xspice|cannot|not found).*$', log,
                    re.M | re.I)
    if bad:
        raise SimError(f'{case.name}: {bad.group(0).strip()} ({d}/deck.log)')
    if not (d / 'events.txt').exists():
        raise SimError(f'{case.name}: no events.txt')
    return Trace.parse((d / 'events.txt').read_text()), read_wrdata(d / 'icore.txt')


def run_cases(case_list, base, out, vvp, osdi):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run_case, c, base, out, vvp, osdi) for c in case_list]
        return [f.result() for f in futures]


def reset_test(out):
    """x_outputs of the Icarus reset test (tests/rtl/sar_cal_reset_tb.sv)."""
    image = out / 'sar_cal_reset_tb.vvp'
    proc = subprocess.run(['iverilog', '-g2012', '-Wall', '-o', str(image), str(RTL),
                           str(RESET_TB)], cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimError(f'reset test: iverilog failed: {proc.stderr[-2000:]}')
    proc = subprocess.run(['vvp', '-n', str(image)], cwd=out, capture_output=True, text=True)
    (out / 'reset_test.log').write_text(proc.stdout + proc.stderr)
    return parse_reset(proc.returncode, proc.stdout)


def parse_reset(returncode, text):
    """x_outputs from the reset test's output; SimError when it did not run to its end."""
    m = re.search(r'^x_outputs = (\d+)$', text, re.M)
    if returncode != 0 or not m or not re.search(r'^reset_samples = [1-9]\d*$', text, re.M):
        raise SimError(f'reset test: exit {returncode}, no x_outputs or no samples')
    for line in text.splitlines():
        if line.startswith('X:'):
            print(f'reset test {line}')
    return int(m.group(1))


def run_dir(default):
    return Path(os.environ.get('SIGNOFF_DIR') or default).resolve()


def bench():
    out = run_dir(ROOT / 'build/runs/logic_local')
    base = va_params(MODEL_VA.read_text())
    nominal = rtl_nominal(RTL.read_text())
    vvp, osdi = build(out)
    case_list = cases(base)
    results = run_cases(case_list, base, out, vvp, osdi)
    failures = checks = off = 0
    for case, (trace, icore) in zip(case_list, results):
        fails, n, slips = check_case(case, case.params(base), trace, icore, nominal)
        failures += len(fails)
        checks += n
        off += len(slips)
        print(f'case {case.name}: {len(case.slots)} slots, {n} checks, {len(fails)} failed '
              f'({case.what})')
        for name, i, msg in fails:
            print(f'FAIL {case.name} slot {i} {name}: {msg}')
        if slips:
            print(f'  settling: code one off the settled loop\'s in slots ' + ', '.join(
                f'{i} (balance {x:.2f}: code {c})' for i, x, c in slips))
    x_outputs = reset_test(out)
    print(f'checks = {checks}')
    print(f'codes_off_by_settling = {off}')
    print(f'failures = {failures}')
    print(f'x_outputs = {x_outputs}')


# ---- records on the model (mk/logic.mk) ---------------------------------------------------

def utc():
    return datetime.now(timezone.utc).strftime('%Y-%m-%d %H:%M UTC')


def inputs():
    """The sources a record came from, by their git blob hashes (git hash-object)."""
    names = (MODEL_VA, RTL, TEMPLATE)
    proc = subprocess.run(['git', 'hash-object', *map(str, names)], cwd=ROOT,
                          capture_output=True, text=True)
    hashes = proc.stdout.split() if proc.returncode == 0 else ['?'] * len(names)
    return ', '.join(f'{n.relative_to(ROOT)} {h[:12]}' for n, h in zip(names, hashes))


def slot_result(case, p, trace, icore, i, k):
    """(code, sat, I_core mA, target mA, error %, EN-to-DONE us) of slot i; None where unread."""
    s = case.slots[i]
    r = trace.edges('en_d', s['start'] or 0.0, s['end'] - 1e-9, '1')
    done = trace.edges('done_d', r[-1] if r else s['end'], s['end'])
    code, _, sat = trace.outputs(s['end'] - 1e-9)
    ic = sample(*icore, s['t_icore'])
    target = 1e3 * k * s['iref']
    lock = 1e6 * (done[0] - r[-1]) if r and done else None
    return code, sat, ic, target, 100 * (ic / target - 1) if target > 0 else None, lock


def record_iref(path):
    out = ROOT / 'build/runs/model_cal_iref_tt'
    base = va_params(MODEL_VA.read_text())
    nominal = rtl_nominal(RTL.read_text())
    k = loop_k()
    irefs = [100e-6 * (0.8 + 0.02 * j) for j in range(21)]
    xs = [balance_code(base, i) for i in irefs]
    case = Case('iref', 'IREF -20..+20 % in 2 % steps, tt', [{'x': x} for x in xs])
    vvp, osdi = build(out)
    when = utc()
    trace, icore = run_cases([case], base, out, vvp, osdi)[0]
    fails, n, slips = check_case(case, base, trace, icore, nominal)
    lines = [
        '# Calibration over IREF -20..+20 % at tt, from the model: okadualband_bias '
        '(model/okadualband.va at its defaults, the tt figures) with the SAR RTL (rtl/sar_cal.sv) '
        'in d_cosim, 10 MHz clock at 50 % duty; the model\'s decision latched on the falling '
        'clock edge in the deck (the transistor comparator\'s timing)',
        f'# generated by benches/logic_bench.py cal-iref (make model-cal-iref), run {when}, '
        f'folder {out.relative_to(ROOT)}; inputs (git blob hashes): {inputs()}',
        f'# error = I_core / (K x IREF) - 1 with K = {k:g} (benches/loop.inc, as the cal bench '
        "defines it); balance = the code at which the model's replica meets the reference; "
        'settled = the code of a search on a settled replica (round to nearest); expected = '
        "the bench's codes with the replica's settling (tau_settle) before each falling-edge "
        'decision',
        '# IREF_uA, balance_code, code, settled_code, expected_codes, sat, icore_ma, target_ma, '
        'error_pct, done_us (EN rising to DONE)',
    ]
    errs = []
    for i, s in enumerate(case.slots):
        code, sat, ic, target, err, lock = slot_result(case, base, trace, icore, i, k)
        want = '/'.join(str(c) for c in sorted(search_codes(base, s['x'], case.duty, nominal)))
        errs.append(abs(err))
        lines.append(f'{s["iref"] * 1e6:.2f}, {s["x"]:.3f}, {code}, {sar_code(s["x"])}, {want}, '
                     f'{sat}, {ic:.4f}, {target:.4f}, {err:+.3f}, '
                     f'{lock if lock is None else round(lock, 3)}')
    lines.append(f'# worst |error| {max(errs):.3f} %; points over 5 %: '
                 f'{sum(e > 5 for e in errs)} of {len(errs)}')
    lines.append(f'# codes off the settled loop\'s by the replica\'s settling: {len(slips)} of '
                 f'{len(errs)}; the bench\'s checks on these slots: {n} checks, '
                 f'{len(fails)} failed')
    lines += [f'#   FAIL slot {i} {name}: {msg}' for name, i, msg in fails]
    Path(path).write_text('\n'.join(lines) + '\n')
    print('\n'.join(lines))
    return 1 if fails else 0


def record_sizes():
    """(ratio sigma/mean, offset mean V, offset sigma V) at tt from the transistor records.
    The record's offset is INP - INN at the first decision high (INP = IREF's node, INN =
    VREP): the model's cmp_offset is its negative."""
    m = re.search(r'^tt,\s*\d+,\s*[0-9.]+,\s*([0-9.]+),', DR1_RECORD.read_text(), re.M)
    c = re.search(r'^# tt: .*mean ([-+0-9.]+) mV, sigma ([0-9.]+) mV', CMP_RECORD.read_text(),
                  re.M)
    if not m or not c:
        raise SimError('the tt lines of the DR-1 or the comparator offset record are missing')
    return float(m.group(1)) / 100, -float(c.group(1)) * 1e-3, float(c.group(2)) * 1e-3


def record_mismatch(path, draws=200):
    import numpy as np
    out = ROOT / 'build/runs/model_cal_mismatch_tt'
    base = va_params(MODEL_VA.read_text())
    nominal = rtl_nominal(RTL.read_text())
    k = loop_k()
    s_ratio, m_off, s_off = record_sizes()
    rng = np.random.default_rng(SEED)
    ratio = base['rep_ratio'] * (1 + s_ratio * rng.standard_normal(draws))
    offset = m_off + s_off * rng.standard_normal(draws)
    iref = 100e-6
    case_list = []
    for j in range(draws):
        over = {'rep_ratio': float(ratio[j]), 'cmp_offset': float(offset[j])}
        p = dict(base, **over)
        case_list.append(Case(f'draw{j:03d}', f'mismatch draw {j}',
                              [{'x': balance_code(p, iref)}], over=over))
    vvp, osdi = build(out)
    when = utc()
    results = run_cases(case_list, base, out, vvp, osdi)
    lines = [
        f'# The calibration loop over {draws} mismatch draws at tt, IREF = 100 uA, from the '
        'model: okadualband_bias (model/okadualband.va, tt defaults) with the SAR RTL '
        '(rtl/sar_cal.sv) in d_cosim, 10 MHz clock at 50 % duty; the model\'s decision latched '
        'on the falling clock edge in the deck (the transistor comparator\'s timing)',
        f'# generated by benches/logic_bench.py cal-mismatch (make model-cal-mismatch), run '
        f'{when}, folder {out.relative_to(ROOT)}, numpy default_rng({SEED}); inputs (git blob '
        f'hashes): {inputs()}',
        f'# draws: rep_ratio x (1 + {100 * s_ratio:.2f} % N(0,1)), the DR-1 ratio\'s sigma/mean '
        'at tt in docs/records/dr1_ratio_corners.txt (schematic, 16 seeds); cmp_offset '
        f'{m_off * 1e3:+.3f} mV + {s_off * 1e3:.3f} mV N(0,1), the tt mean and sigma of '
        'docs/records/cmp_offset.txt (schematic, 16 seeds), sign turned to the model\'s '
        '(+ favours high)',
        f'# error = I_core / (K x IREF) - 1 with K = {k:g} (benches/loop.inc); the other '
        'parameters at their defaults (no DAC-unit, Rref/Rrep or feed mismatch in this record)',
        '# draw, rep_ratio, cmp_offset_mv, code, settled_code, sat, icore_ma, error_pct, '
        'done_us (EN rising to DONE), checks_failed (settled_code: a search on a settled '
        "replica; the bench's expected codes include the settling before each falling-edge "
        'decision)',
    ]
    errs, n_fail, n_slip = [], 0, 0
    for j, (case, (trace, icore)) in enumerate(zip(case_list, results)):
        p = case.params(base)
        fails, _, slips = check_case(case, p, trace, icore, nominal)
        n_fail += len(fails)
        n_slip += len(slips)
        code, sat, ic, target, err, lock = slot_result(case, p, trace, icore, 0, k)
        want = sar_code(case.slots[0]['x'])
        errs.append(err)
        lines.append(f'{j}, {ratio[j]:.5f}, {offset[j] * 1e3:+.4f}, {code}, {want}, {sat}, '
                     f'{ic:.4f}, {err:+.3f}, {lock if lock is None else round(lock, 3)}, '
                     f'{len(fails)}')
        lines += [f'#   FAIL draw {j} {name}: {msg}' for name, _, msg in fails]
    e = np.array(errs)
    a = np.abs(e)
    lines += [
        f'# error %: mean {e.mean():+.3f}, sigma {e.std(ddof=1):.3f}, min {e.min():+.3f}, '
        f'max {e.max():+.3f}; |error| median {np.median(a):.3f}, 95th percentile '
        f'{np.percentile(a, 95):.3f}, worst {a.max():.3f}',
        f'# |error| histogram (%): ' + ', '.join(
            f'{lo}-{lo + 1}: {int(((a >= lo) & (a < lo + 1)).sum())}' for lo in range(0, 6)) +
        f', >=6: {int((a >= 6).sum())}',
        f'# draws over 5 %: {int((a > 5).sum())} of {draws}; codes off the settled loop\'s by '
        f'the replica\'s settling: {n_slip}; the bench\'s checks failed: {n_fail}',
    ]
    Path(path).write_text('\n'.join(lines) + '\n')
    print('\n'.join(lines[-3:]))
    return 1 if n_fail else 0


def main(argv):
    try:
        if len(argv) == 1:
            bench()
            return 0
        if len(argv) == 3 and argv[1] == 'cal-iref':
            return record_iref(argv[2])
        if len(argv) == 3 and argv[1] == 'cal-mismatch':
            return record_mismatch(argv[2])
    except (SimError, KeyError, OSError, ValueError) as err:   # KeyError: a model parameter gone
        print(f'logic bench: simulation failed: {err}', file=sys.stderr)
        print(f'FAIL simulation: {err}')
        return 1
    print(__doc__.split('\n\n')[1], file=sys.stderr)
    return 2


if __name__ == '__main__':
    sys.exit(main(sys.argv))
