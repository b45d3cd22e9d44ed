"""The comparator's preamplifier headroom (DR-12) and its offset record.

test_vds_margin: bench cmp_vds at the five corners (one signoff run a corner, two at a time,
--schematic because its @ probes name the schematic's devices); every preamplifier device
must sit at V_DS - V_DS,sat >= 0 over a whole clock period at the balanced input. A corner
that gives no figures fails.

`python3 tests/test_comparator.py record OUTFILE` (make cmp-offset, mk/comparator.mk) runs
cmp_offset with 16 fixed seeds at tt and at fast_hot and writes every seed's offset, the
sigma and 3 sigma (about the mean) of each corner into OUTFILE, failures too: a seed whose
run stopped, printed no offset, found no flip on its +-2 mV staircase (99) or decided one of
the four +-0.5 mV checks against its own offset is written as failed, with its reason.
"""
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = 'signoff/okadualband.toml'
CORNERS = ['tt', 'slow_hot', 'slow_cold', 'fast_hot', 'fast_cold']
DEVICES = ['xmb', 'xmt1', 'xmt2', 'xmt3', 'xm1', 'xm2', 'xm3', 'xm4', 'xm5', 'xm6']
OFFSET_BUDGET_3SIGMA_MV = 1.2
DEC_INPUTS_MV = [0.5, -0.5, 0.5, -0.5]    # cmp_offset's four checks, periods 1-4


def _signoff(args):
    return subprocess.run(['signoff', 'sim', CONFIG, *args], cwd=ROOT, capture_output=True,
                          text=True)


def _figures(stdout, bench, corner):
    """{name: value} from the line 'BENCH CORNER: a=1, b=2' of a one-corner run."""
    for line in stdout.splitlines():
        if line.startswith(f'{bench} {corner}: '):
            vals = {}
            for item in line.split(': ', 1)[1].split(', '):
                k, _, v = item.partition('=')
                try:
                    vals[k] = float(v)
                except ValueError:
                    pass
            return vals
    return None


def _log_figures(log):
    """Every 'name = number' an ngspice log printed (the deck's meas and print lines)."""
    vals = {}
    for m in re.finditer(r'^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)', log, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return vals


def run_vds(corner):
    out = f'build/tests/cmp_vds/{corner}'
    proc = _signoff(['cmp_vds', '--corner', corner, '--schematic', '--samples', '0',
                     '--out', out])
    logs = list((ROOT / out / 'spec' / 'cmp_vds').glob(f'{corner}*/run.log'))
    figures = _log_figures(logs[0].read_text(errors='replace')) if logs else {}
    summary = _figures(proc.stdout, 'cmp_vds', corner)
    return corner, (figures if summary else {}), proc.stdout + proc.stderr


@pytest.fixture(scope='module')
def vds_runs():
    with ThreadPoolExecutor(max_workers=2) as pool:
        return {c: (f, log) for c, f, log in pool.map(run_vds, CORNERS)}


@pytest.mark.parametrize('corner', CORNERS)
def test_vds_margin(vds_runs, corner):
    figures, log = vds_runs[corner]
    assert figures, f'cmp_vds gave no figures at {corner}:\n{log}'
    for d in DEVICES:
        print(f'cmp_vds {corner} {d}: V_DS {figures[f"vds_{d}"]:.3f} V, V_DS,sat '
              f'{figures[f"vdsat_{d}"]:.3f} V, margin {figures[f"margin_{d}"]:.3f} V, '
              f'lowest over the period {figures[f"kick_{d}"]:.3f} V')
    print(f'cmp_vds {corner}: vds_margin_min_v = {figures["vds_margin_min_v"]:.4f}, '
          f'settled {figures["vds_margin_settled_min_v"]:.4f}, '
          f'settle_uv = {figures["settle_uv"]:.1f}')
    assert figures['settle_uv'] < 100, 'stage one had not settled at the balanced point'
    low = {d: figures[f'kick_{d}'] for d in DEVICES if figures[f'kick_{d}'] < 0}
    assert not low, f'preamp devices out of saturation at {corner}: {low}'
    assert figures['vds_margin_min_v'] >= 0


# ---- the offset record (make cmp-offset) ----------------------------------------------------

def offset_seeds(corner, samples=16):
    """[(seed, offset_mv or None, note)] from one cmp_offset run of `samples` fixed seeds."""
    out = f'build/cmp_offset/{corner}'
    proc = _signoff(['cmp_offset', '--corner', corner, '--samples', str(samples), '-j', '2',
                     '--out', out])
    rows = []
    for i in range(1, samples + 1):
        log_path = ROOT / out / 'spec' / 'cmp_offset' / f'{corner}_sample_{i}' / 'run.log'
        if not log_path.exists():
            rows.append((i, None, 'failed: no run log'))
            continue
        log = log_path.read_text(errors='replace')
        f = _log_figures(log)
        stop = re.search(r'(Timestep too small[^\n]*|[^\n]*aborted[^\n]*)', log)
        other = re.search(r'([Ee]rror[^\n]*)', log)
        decs = [f.get(f'dec{k}') for k in (1, 2, 3, 4)]
        off = f.get('cmp_offset_mv')
        if stop:
            rows.append((i, None, f'failed: {stop.group(1).strip()}'))
        elif off is None:
            rows.append((i, None, 'failed: no cmp_offset_mv printed'))
        elif abs(off) > 90:
            rows.append((i, None, 'failed: no flip on the -2..+2 mV staircase (99)'))
        elif other:
            rows.append((i, None, f'failed: {other.group(1).strip()}'))
        elif None in decs:
            rows.append((i, None, 'failed: dec1..dec4 not all printed'))
        else:
            # the four checks at +0.5, -0.5, +0.5, -0.5 mV must agree with the seed's own
            # offset (a seed offset beyond -0.5 mV rightly decides 1 at -0.5 mV); within one
            # staircase step of the offset either decision stands
            wrong = [k + 1 for k, (vin, dec) in enumerate(zip(DEC_INPUTS_MV, decs))
                     if abs(vin - off) > 0.1 and dec != (1 if vin > off else 0)]
            if wrong:
                rows.append((i, None, f'failed: dec1..dec4 = {decs} disagree with the '
                                      f'offset {off:+.2f} mV at check(s) {wrong}'))
            else:
                rows.append((i, off, f'dec1..dec4 {" ".join(str(int(d)) for d in decs)}, '
                                     f'i_cmp_ua {f.get("i_cmp_ua", float("nan")):.1f}'))
    return rows, proc.stdout + proc.stderr


def record(path, corners=('tt', 'fast_hot'), samples=16):
    lines = [f'# cmp_offset, {samples} fixed seeds a corner, schematic, '
             f'{datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC',
             f'# signoff sim {CONFIG} cmp_offset --corner C --samples {samples} -j 2 '
             '(make cmp-offset)',
             '# offset = the first staircase step decided high, -0.05 mV (0.1 mV steps); '
             'sigma and 3 sigma about the mean',
             f'# budget: 3 sigma <= {OFFSET_BUDGET_3SIGMA_MV} mV; a failed seed fails the '
             'corner', '# corner, seed, offset_mv, note']
    verdict = []
    for corner in corners:
        rows, log = offset_seeds(corner, samples)
        for seed, off, note in rows:
            lines.append(f'{corner}, {seed}, {"failed" if off is None else f"{off:+.2f}"}, '
                         f'{note}')
        vals = [off for _, off, _ in rows if off is not None]
        failed = len(rows) - len(vals)
        if len(vals) >= 2:
            mean, sd = statistics.mean(vals), statistics.stdev(vals)
            met = failed == 0 and 3 * sd <= OFFSET_BUDGET_3SIGMA_MV
            lines.append(f'# {corner}: {len(vals)} of {samples} seeds completed, mean '
                         f'{mean:+.3f} mV, sigma {sd:.3f} mV, 3 sigma {3 * sd:.3f} mV, range '
                         f'{min(vals):+.2f}..{max(vals):+.2f} mV: '
                         f'{"met" if met else "MISSED"}')
            verdict.append(met)
        else:
            lines.append(f'# {corner}: FAILED, {failed} of {samples} seeds failed')
            verdict.append(False)
        if failed:
            lines.append(f'# {corner}: {failed} seed(s) failed; signoff said: ' +
                         log.strip().replace('\n', ' | '))
    lines.append('# verdict: ' + ('offset budget met at ' + ' and '.join(corners)
                                  if all(verdict) else 'offset budget NOT met'))
    out = ROOT / path
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text('\n'.join(lines) + '\n')
    print(out.read_text())
    return all(verdict)


if __name__ == '__main__':
    if len(sys.argv) >= 3 and sys.argv[1] == 'record':
        sys.exit(0 if record(sys.argv[2]) else 1)
    sys.exit('usage: python3 tests/test_comparator.py record OUTFILE')
