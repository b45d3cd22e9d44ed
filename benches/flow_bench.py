"""flow: the SAR logic (rtl/sar_cal.sv) through the kit's stock OpenROAD flow, judged.

A command bench with no_corners (signoff/okadualband.toml): the stock flow times its own slow
and fast Liberty corners. It runs flow/run_flow.sh (synthesis to a routed, finished design on
sg13g2_stdcell, then flow/sta_corner.tcl at each Liberty corner with that corner alone loaded
and the SDC's 5 % derate) in its run folder, reads the reports and prints

  violations    = routing violations left: the detailed router's DRC report (5_route_drc.rpt,
                  which must agree with the route log's last count) plus antenna nets from
                  the route step's final antenna check
  slack_slow_ns = worst of setup and hold slack, slow corner (sg13g2_stdcell 1p08V 125C)
  slack_fast_ns = worst of setup and hold slack, fast corner (sg13g2_stdcell 1p32V -40C)
  cells, area_um2 = standard cells and their area (fill excluded), from the flow's final metrics

Any missing report, unread line or failed step exits non-zero with no figure.

  python3 benches/flow_bench.py              run the flow in $SIGNOFF_DIR/flow (else build/flow/bench)
  python3 benches/flow_bench.py --work DIR   read the reports of a flow already run in DIR
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUB = Path('ihp-sg13g2') / 'sar_cal' / 'base'     # ORFS: PLATFORM/DESIGN_NICKNAME/FLOW_VARIANT
STA_KEYS = ('corner', 'liberty', 'setup_ws_ns', 'hold_ws_ns', 'unannotated_drivers')


class FlowReportError(Exception):
    """A report is missing, incomplete or holds a line that is not understood."""


def parse_drc_report(text):
    """Violations in the detailed router's DRC report; empty text is a clean route.

    Each violation is a 'violation type:' line followed by indented srcs, bbox (and, in some
    versions, congestion or comment) lines; any other line is an error."""
    count = 0
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith('violation type:'):
            count += 1
        elif count and re.match(r'\s+(srcs:|bbox\s*=|congestion information:|comment:)', line):
            continue
        else:
            raise FlowReportError(f'DRC report line {n} not understood: {line!r}')
    return count


def parse_route_log(text):
    """(DRC violations, antenna nets) left at the end of the detailed route step's log."""
    if 'DRT-0198' not in text:        # [INFO DRT-0198] Complete detail routing.
        raise FlowReportError('route log: detailed routing did not complete (no DRT-0198)')
    drc = re.findall(r'\[INFO DRT-0199\]\s+Number of violations = (\d+)\.', text)
    if not drc:
        raise FlowReportError('route log: no DRT-0199 violation count')
    ant = re.findall(r'\[INFO ANT-0002\] Found (\d+) net violations\.', text)
    if not ant:
        raise FlowReportError('route log: no antenna check (ANT-0002)')
    return int(drc[-1]), int(ant[-1])


def parse_sta_report(text, corner):
    """The `key = value` lines that flow/sta_corner.tcl writes for one Liberty corner."""
    got = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith('#'):
            continue
        m = re.fullmatch(r'(\w+) = (\S+)', line.strip())
        if not m or m.group(1) not in STA_KEYS or m.group(1) in got:
            raise FlowReportError(f'STA report ({corner}) line {n} not understood: {line!r}')
        got[m.group(1)] = m.group(2)
    missing = [k for k in STA_KEYS if k not in got]
    if missing:
        raise FlowReportError(f'STA report ({corner}) lacks {", ".join(missing)}')
    if got['corner'] != corner:
        raise FlowReportError(f'STA report for {corner} names corner {got["corner"]}')
    out = {'corner': corner, 'liberty': got['liberty']}
    for k in ('setup_ws_ns', 'hold_ws_ns'):
        try:
            out[k] = float(got[k])           # 'INF' (no path) is not a number: an error
        except ValueError:
            raise FlowReportError(f'STA report ({corner}): {k} = {got[k]} is not a slack') from None
        if out[k] != out[k] or abs(out[k]) == float('inf'):
            raise FlowReportError(f'STA report ({corner}): {k} = {got[k]} is not a slack')
    if not got['unannotated_drivers'].isdigit():
        raise FlowReportError(f'STA report ({corner}): unannotated_drivers = {got["unannotated_drivers"]}')
    out['unannotated_drivers'] = int(got['unannotated_drivers'])
    if out['unannotated_drivers']:
        raise FlowReportError(f'STA report ({corner}): {out["unannotated_drivers"]} drivers '
                              'without parasitics')
    out['slack_ns'] = min(out['setup_ws_ns'], out['hold_ws_ns'])
    return out


def parse_final_metrics(text):
    """(standard cells, their area in um2) from the finish step's metrics (6_report.json)."""
    try:
        m = json.loads(text)
        return (int(m['finish__design__instance__count__stdcell']),
                float(m['finish__design__instance__area__stdcell']))
    except (ValueError, KeyError, TypeError) as e:
        raise FlowReportError(f'final metrics not understood: {e}') from None


def read(path):
    if not path.is_file():
        raise FlowReportError(f'missing report {path}')
    return path.read_text()


def judge(work):
    """Every figure from the reports of a flow run in `work` (flow/run_flow.sh's layout)."""
    work = Path(work)
    drc = parse_drc_report(read(work / 'reports' / SUB / '5_route_drc.rpt'))
    log_drc, antenna = parse_route_log(read(work / 'logs' / SUB / '5_2_route.log'))
    if log_drc != drc:
        raise FlowReportError(f'the DRC report holds {drc} violations, the route log {log_drc}')
    sta = {c: parse_sta_report(read(work / 'sta' / f'sta_{c}.rpt'), c) for c in ('slow', 'fast')}
    cells, area = parse_final_metrics(read(work / 'logs' / SUB / '6_report.json'))
    return {'violations': drc + antenna,
            'slack_slow_ns': sta['slow']['slack_ns'],
            'slack_fast_ns': sta['fast']['slack_ns'],
            'cells': cells, 'area_um2': area}


def main(argv):
    if len(argv) == 2 and argv[0] == '--work':
        work = Path(argv[1])
    elif not argv:
        base = Path(os.environ['SIGNOFF_DIR']) if os.environ.get('SIGNOFF_DIR') else ROOT / 'build' / 'flow' / 'bench'
        work = base / 'flow'
        run = subprocess.run(['bash', str(ROOT / 'flow' / 'run_flow.sh'), str(work)], cwd=ROOT)
        if run.returncode:
            print(f'flow_bench: flow/run_flow.sh failed (exit {run.returncode})', file=sys.stderr)
            return 1
    else:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        f = judge(work)
    except FlowReportError as e:
        print(f'flow_bench: {e}', file=sys.stderr)
        return 1
    print(f"violations = {f['violations']}")
    print(f"slack_slow_ns = {f['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {f['slack_fast_ns']:.4f}")
    print(f"cells = {f['cells']}")
    print(f"area_um2 = {f['area_um2']:.1f}")
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
