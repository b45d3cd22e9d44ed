"""The flow bench's report parser (benches/flow_bench.py) on excerpts of real flow reports.

tests/cases/flow/ holds reports copied from a run of flow/run_flow.sh (see its README.md): a
clean route, a route stopped after one iteration with 5 violations, the one-corner STA reports
and the finish metrics. Every missing report, unread line or disagreement must be an error,
never a figure.
"""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'benches'))
import flow_bench as fb  # noqa: E402

CASES = ROOT / 'tests' / 'cases' / 'flow'


def case(name):
    return (CASES / name).read_text()


def test_drc_report_clean_and_with_violations():
    assert fb.parse_drc_report(case('5_route_drc_clean.rpt')) == 0
    assert fb.parse_drc_report(case('5_route_drc_iter1.rpt')) == 5


@pytest.mark.parametrize('bad', [
    'violation type: Short\n\tsrcs: net:a net:b\nsomething else\n',
    '\tbbox = (1, 2) - (3, 4) on Layer Metal2\n',          # a field before any violation
])
def test_drc_report_unread_line_fails(bad):
    with pytest.raises(fb.FlowReportError):
        fb.parse_drc_report(bad)


def test_route_log():
    assert fb.parse_route_log(case('5_2_route_tail.txt')) == (0, 0)


def test_route_log_without_antenna_check_or_end_fails():
    with pytest.raises(fb.FlowReportError, match='antenna'):
        fb.parse_route_log(case('5_2_route_iter1.txt'))
    unfinished = case('5_2_route_tail.txt').replace('DRT-0198', 'DRT-0000')
    with pytest.raises(fb.FlowReportError, match='complete'):
        fb.parse_route_log(unfinished)


def test_sta_reports():
    slow = fb.parse_sta_report(case('sta_slow.rpt'), 'slow')
    fast = fb.parse_sta_report(case('sta_fast.rpt'), 'fast')
    assert slow['setup_ws_ns'] == pytest.approx(3.7459) and slow['hold_ws_ns'] == pytest.approx(0.3729)
    assert slow['slack_ns'] == pytest.approx(0.3729)
    assert fast['slack_ns'] == pytest.approx(0.1282)


@pytest.mark.parametrize('edit', [
    lambda t: t.replace('hold_ws_ns = 0.1282', 'hold_ws_ns = INF'),
    lambda t: t.replace('hold_ws_ns = 0.1282\n', ''),
    lambda t: t.replace('unannotated_drivers = 0', 'unannotated_drivers = 3'),
    lambda t: t.replace('corner = fast', 'corner = slow'),
    lambda t: t + 'worst slack max 1.0\n',
    lambda t: t + 'setup_ws_ns = 9.0\n',
])
def test_sta_report_faults_fail(edit):
    with pytest.raises(fb.FlowReportError):
        fb.parse_sta_report(edit(case('sta_fast.rpt')), 'fast')


def test_final_metrics():
    assert fb.parse_final_metrics(case('6_report_excerpt.json')) == (111, pytest.approx(1774.48))
    with pytest.raises(fb.FlowReportError):
        fb.parse_final_metrics('{"finish__design__instance__count": 111}')


def flow_tree(tmp_path, drc='5_route_drc_clean.rpt', log='5_2_route_tail.txt'):
    """A flow work folder laid out as flow/run_flow.sh leaves it, from the cases."""
    rep, logs, sta = (tmp_path / 'reports' / fb.SUB, tmp_path / 'logs' / fb.SUB, tmp_path / 'sta')
    for d in (rep, logs, sta):
        d.mkdir(parents=True)
    shutil.copy(CASES / drc, rep / '5_route_drc.rpt')
    shutil.copy(CASES / log, logs / '5_2_route.log')
    shutil.copy(CASES / '6_report_excerpt.json', logs / '6_report.json')
    for c in ('slow', 'fast'):
        shutil.copy(CASES / f'sta_{c}.rpt', sta / f'sta_{c}.rpt')
    return tmp_path


def test_judge_figures(tmp_path):
    f = fb.judge(flow_tree(tmp_path))
    assert f['violations'] == 0
    assert f['slack_slow_ns'] == pytest.approx(0.3729)
    assert f['slack_fast_ns'] == pytest.approx(0.1282)
    assert (f['cells'], f['area_um2']) == (111, pytest.approx(1774.48))


def test_judge_missing_report_fails(tmp_path):
    (flow_tree(tmp_path) / 'sta' / 'sta_fast.rpt').unlink()
    with pytest.raises(fb.FlowReportError, match='missing'):
        fb.judge(tmp_path)


def test_judge_report_and_log_disagree_fails(tmp_path):
    # the 5-violation report beside a log whose last count is 0
    with pytest.raises(fb.FlowReportError, match='route log'):
        fb.judge(flow_tree(tmp_path, drc='5_route_drc_iter1.rpt'))


def test_main_prints_figures_or_fails(tmp_path, capsys):
    assert fb.main(['--work', str(flow_tree(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert 'violations = 0' in out and 'slack_fast_ns = 0.1282' in out
    (tmp_path / 'logs' / fb.SUB / '6_report.json').unlink()
    assert fb.main(['--work', str(tmp_path)]) == 1
    assert 'violations' not in capsys.readouterr().out
