"""The calibration loop over the kit's mismatch at one corner: cal with 16 fixed seeds (DR-16,
issue record). Every sample's figures are written to the record, failures too.
Usage: python3 tests/cal_mismatch.py OUTFILE CORNER
The seeds are signoff's fixed mismatch draws (--samples 16), the same as the row
cal_error_mismatch uses at tt. A record, not a gate: the limits are printed beside the figures.
"""
import sys
from datetime import datetime, timezone
from pathlib import Path

from signoff_run import ROOT, CONFIG, JOBS
import re
import subprocess

SAMPLES = 16
LIMITS = {'err_pct': ('<=', 5.0), 'lock_us': ('<=', 2.0), 'vce_max_v': ('<=', 1.4)}
FIELDS = ['code', 'err_pct', 'lock_us', 'err_before_pct', 'vce_max_v', 'power_mw']


def main():
    out = Path(sys.argv[1])
    corner = sys.argv[2]
    folder = f'build/records/cal_mismatch_{corner}'
    cmd = ['signoff', 'sim', CONFIG, 'cal', '--corner', corner, '--samples', str(SAMPLES),
           '-j', str(JOBS), '--out', folder]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    # signoff prints one summary line for the samples; each run's figures are in its own
    # post.log (name = value) and run.log (vce_max_v)
    rows = {}
    base = ROOT / folder / 'spec' / 'cal'
    for key, name in [('nominal', corner)] + [(i, f'{corner}_sample_{i}') for i in range(1, SAMPLES + 1)]:
        vals = {}
        for log in ('run.log', 'post.log'):
            path = base / name / log
            if path.is_file():
                for m in re.finditer(r'^(\w+) = (\S+)$', path.read_text(errors='replace'), re.M):
                    try:
                        vals[m.group(1)] = float(m.group(2))
                    except ValueError:
                        pass
        if 'err_pct' in vals:
            rows[key] = vals
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open('w') as fh:
        # what signoff simulated: its own line names the cells run from their schematics (the
        # drawn cells of the models configuration run extracted)
        what = next((l for l in proc.stdout.splitlines() if l.startswith('Not a sign-off.')),
                    'signoff printed no line naming what it simulated')
        fh.write(f'# cal over {SAMPLES} fixed mismatch seeds, corner {corner}, '
                 f'{datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC\n# {what}\n')
        fh.write(f'# {" ".join(cmd)}\n')
        fh.write('# sample, ' + ', '.join(FIELDS) + '\n')
        misses = []
        for key in ['nominal'] + list(range(1, SAMPLES + 1)):
            f = rows.get(key)
            if f is None:
                fh.write(f'{key}, FAILED: no figures\n')
                misses.append(f'{key}: no figures')
                continue
            fh.write(f'{key}, ' + ', '.join(str(f.get(n, 'missing')) for n in FIELDS) + '\n')
            for n, (_, lim) in LIMITS.items():
                v = f.get(n)
                if not isinstance(v, float) or v > lim:
                    misses.append(f'{key}: {n} = {v} (limit {lim})')
        got = [rows[k] for k in rows if k != 'nominal']
        for n in ('err_pct', 'lock_us', 'vce_max_v'):
            vs = [f[n] for f in got if isinstance(f.get(n), float)]
            if vs:
                fh.write(f'# {n}: {min(vs):.4g} .. {max(vs):.4g} over {len(vs)} of {SAMPLES} samples\n')
        fh.write('# misses: ' + ('; '.join(misses) if misses else 'none') + '\n')
        if proc.returncode != 0:
            fh.write(f'# signoff sim exited {proc.returncode}\n# ' + proc.stderr[-2000:].replace('\n', '\n# ') + '\n')
    print(out.read_text())


if __name__ == '__main__':
    main()
