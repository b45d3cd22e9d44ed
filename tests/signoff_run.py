"""Run one of the project's benches through `signoff sim` and read back its figures."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = 'signoff/okadualband.toml'
# ngspice runs at once for a test of several corners or seeds (one thread each): all cores but
# one, at most 5 (the five corners), at least 1. A count of cores, never a time.
JOBS = max(1, min(5, (os.cpu_count() or 2) - 1))


def figures_of(bench, text):
    """{corner or 'corner at': {figure: value}} from signoff sim's 'BENCH CORNER: a=1, b=2' lines."""
    figures = {}
    for line in text.splitlines():
        m = re.match(rf'{re.escape(bench)} (.+?): (\w+=.*)$', line)
        if not m:
            continue
        vals = {}
        for item in m.group(2).split(', '):
            k, _, v = item.partition('=')
            try:
                vals[k] = float(v)
            except ValueError:
                vals[k] = v
        figures[m.group(1)] = vals
    return figures


def sim(bench, corners='tt', out=None, at=None, jobs=1):
    """{corner or 'corner at': {figure: value}} from the printed 'BENCH CORNER: a=1, b=2' lines;
    the whole output is returned beside it. One ngspice run at a time by default."""
    cmd = ['signoff', 'sim', CONFIG, bench, '--corner', corners, '--samples', '0',
           '-j', str(jobs), '--out', str(out or f'build/tests/{bench}')]
    if at:
        cmd += ['--at', at]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    figures = figures_of(bench, proc.stdout)
    return figures, proc.stdout + proc.stderr
