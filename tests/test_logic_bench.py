"""The logic bench's own code (benches/logic_bench.py): the model's parameters, the expected
codes, the SAR rule, the eprint parser, the reset test's parser and the slot checks on event
tables written here (an ideal search, and one with the last decision's polarity reversed).
No simulator runs."""
import math
import sys

import pytest

from signoff_run import ROOT

sys.path.insert(0, str(ROOT / 'benches'))
import logic_bench as lb  # noqa: E402

P = lb.va_params(lb.MODEL_VA.read_text())
NOMINAL = lb.rtl_nominal(lb.RTL.read_text())


def test_model_parameters_read():
    for name in ('icore_code0', 'icore_lsb', 'i_bleed', 'rep_ratio', 'r_ref', 'r_rep',
                 'cmp_offset', 'cmp_width', 'tau_settle'):
        assert name in P and math.isfinite(P[name])
    text = 'module okadualband_bias(a);\n parameter real r_ref = 2.5e3 from (0:inf); // x\n' \
           ' // parameter real gone = 1;\nendmodule\nmodule other; parameter real r_ref = 1;'
    assert lb.va_params(text) == {'r_ref': 2500.0}
    with pytest.raises(lb.SimError):
        lb.va_params('module okadualband_bias(a); parameter real x = 2*y; endmodule')
    assert 0 <= NOMINAL <= 63


def test_balance_and_inverse():
    for x in (-2.0, 0.5, 17.25, 44.5, 63.9, 70.0):
        assert lb.balance_code(P, lb.iref_for(P, x)) == pytest.approx(x, abs=1e-9)
    # a code step is the replica's drop per LSB at the comparator
    assert lb.iref_for(P, 1.0) - lb.iref_for(P, 0.0) == pytest.approx(lb.lsb_volts(P) / P['r_ref'])
    # a positive offset favours "high": the balance, and so the code, moves down
    up = dict(P, cmp_offset=P['cmp_offset'] + 1e-3)
    iref = lb.iref_for(P, 30.5)
    assert lb.balance_code(up, iref) == pytest.approx(30.5 - 1e-3 / lb.lsb_volts(P))


def test_expected_codes_and_sat():
    assert [lb.sar_code(x) for x in (-3, -0.01, 0.0, 0.99, 1.0, 44.5, 62.99, 63.0, 64.5, 99)] == \
        [0, 0, 0, 0, 1, 44, 62, 63, 63, 63]
    assert lb.sar_code(lb.balance_code(P, 0.0)) == 0          # IREF open: code 0
    # a settled replica (a long tau's opposite): the search is the settled one
    fast = dict(P, tau_settle=1e-12)
    for x in (-1.0, 0.5, 16.5, 47.5, 63.5, 70.0):
        assert lb.search_codes(fast, x, 0.5, NOMINAL) == {lb.sar_code(x)}
    # the model's tau with the decision half a period after the change: 47.5 sits 0.57 code
    # under the 32 -> 48 step's residue, so the search keeps bit 4 and ends at 48
    assert lb.search_codes(P, 47.5, 0.5, NOMINAL) == {48}
    assert lb.search_codes(P, 47.5, 0.6, NOMINAL) == {47}
    # a decision within the margin of the balance: both ends accepted
    assert lb.search_codes(fast, 40.0 + 0.01, 0.5, NOMINAL) == {39, 40}


@pytest.mark.parametrize('x', [-1.0, 0.3, 1.5, 21.7, 31.9, 32.0, 44.5, 62.2, 63.4, 80.0])
def test_sar_step_is_a_binary_search(x):
    code = 32
    for i in range(6):
        code = lb.sar_step(code, code > x, i)
    assert code == lb.sar_code(x)


EPRINT = """
**** Results Data ****

Time or Step
en_d
clk_d

0.000000000e+00    0s    0s    0s    0s    0s    0s    0s    0s    0s    0s    0s    0s
1.0037e-07    0s    1s    0s    0s    0s    0s    0s    0s    0s    0s    0s    0s
1.5037e-07    0s    0s    0s    0s    Us    0s    0s    0s    0s    0s    0s    0s
2.0037e-07    1s    1s    1s    1s    0s    0s    1s    0s    1s    1s    0s    0s
"""


def test_trace_parse():
    tr = lb.Trace.parse(EPRINT)
    assert tr.at('clk_d', 1.2e-7) == '1' and tr.at('clk_d', 1.6e-7) == '0'
    assert tr.at('sat_d', 1.6e-7) == 'U' and tr.at('sat_d', 2.1e-7) == '0'
    assert tr.edges('clk_d', 0, 1) == [1.0037e-07, 2.0037e-07]
    assert tr.code(2.1e-7) == 0b101100 and tr.code(1e-7) == 0
    assert tr.changed(['en_d'], 1.9e-7, 2.1e-7) and not tr.changed(['en_d'], 0, 1.9e-7)
    with pytest.raises(lb.SimError):
        lb.Trace.parse('no table here\n')


def test_parse_reset():
    assert lb.parse_reset(0, 'reset_samples = 270\nx_outputs = 0\n') == 0
    assert lb.parse_reset(0, 'X: ...\nreset_samples = 270\nx_outputs = 2\n') == 2
    for rc, text in ((0, 'reset_samples = 270\n'), (1, 'reset_samples = 2\nx_outputs = 0\n'),
                     (0, 'reset_samples = 0\nx_outputs = 0\n')):
        with pytest.raises(lb.SimError):
            lb.parse_reset(rc, text)


def ideal_trace(case, p, flip_bit0=False):
    """The event table that rtl/sar_cal.sv makes for the case's slots with an ideal comparator
    (cmp = code > balance), as eprint would print it."""
    _, _, tstop = case.schedule(p)
    ch = []                                             # (t, node, value)
    n = 0
    while lb.T_EDGE0 + n * lb.T_CLK < tstop:
        t = lb.T_EDGE0 + n * lb.T_CLK
        ch += [(t, 'clk_d', '1'), (t + lb.T_CLK / 2, 'clk_d', '0')]
        n += 1

    def put(t, code, done, sat):
        ch.extend([(t, 'done_d', str(done)), (t, 'sat_d', str(sat))] +
                  [(t, f'c{b}_d', str((code >> b) & 1)) for b in range(6)])

    for s in case.slots:
        r = s['rises'][0]
        ch.append((r, 'en_d', '1'))
        e = [lb.T_EDGE0 + k * lb.T_CLK for k in range(n) if lb.T_EDGE0 + k * lb.T_CLK > r]
        put(e[2] + 2e-10, NOMINAL, 0, 0)
        code = 32
        put(e[3] + 2e-10, code, 0, 0)
        for d in range(6):
            cmp = code > s['x']
            ch.append((e[4 + d] - 5e-8, 'cmp_d', '1' if cmp else '0'))
            ch.append((e[4 + d] - 5e-8 + 4e-11, 'cmpq_d', '1' if cmp else '0'))
            if flip_bit0 and d == 5:
                cmp = not cmp
            code = lb.sar_step(code, cmp, d)
            put(e[4 + d] + 2e-10, code, int(d == 5), int(d == 5 and code in (0, 63)))
        ch.append((s['end'], 'en_d', '0'))
        put(s['end'] + 2e-10, 0, 0, 0)
        ch.append((s['end'] + 1e-9, 'cmp_d', '0'))
        ch.append((s['end'] + 1e-9 + 4e-11, 'cmpq_d', '0'))
    values = {node: '0' for node in lb.NODES}
    rows = ['Time or Step']
    for t in sorted({c[0] for c in ch}):
        for tc, node, v in ch:
            if tc == t:
                values[node] = v
        rows.append(f'{t:.9e} ' + ' '.join(values[node] + 's' for node in lb.NODES))
    return lb.Trace.parse('\n'.join(rows)), code


def test_checks_pass_an_ideal_search_and_catch_a_reversed_bit():
    case = lb.Case('t', 'test', [{'x': 44.5}, {'x': 13.25}])
    case.schedule(P)
    trace, _ = ideal_trace(case, P)
    t_end = case.slots[-1]['end']
    icore = ([0.0, case.slots[0]['end'], case.slots[0]['end'] + 1e-9, t_end + 1e-6],
             [lb.core_ma(P, 44.5)] * 2 + [lb.core_ma(P, 13.5)] * 2)
    fails, n, slips = lb.check_case(case, P, trace, icore, NOMINAL)
    assert n > 20 and fails == [] and slips == []
    bad, _ = ideal_trace(case, P, flip_bit0=True)
    fails, _, _ = lb.check_case(case, P, bad, icore, NOMINAL)
    names = {f[0] for f in fails}
    assert {'decide-0', 'code'} <= names
