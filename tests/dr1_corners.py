"""DR-1 and DR-13: the replica-to-core ratio over 16 fixed mismatch seeds at slow_hot and at
fast_cold, beside tt, recorded (a record, not a gate; failures are written too).

The core's and the replica's emitter resistors and base feeds are one rppd unit each (DR-13),
so the ratio's mean should not move with the corner's resistance and temperature; its spread is
DR-1's random line (1.9 % at 3 sigma). Usage: python3 tests/dr1_corners.py OUTFILE"""
import statistics
import sys
from datetime import datetime, timezone
from pathlib import Path

from signoff_run import JOBS
from test_dr1_ratio import ROOT, SAMPLES, run_samples

CORNERS = ('tt', 'slow_hot', 'fast_cold')


def main():
    out = Path(sys.argv[1])
    lines = [f'# DR-1 ratio I_core / I_rep over {SAMPLES} fixed seeds a corner, bias_dac from its '
             f'schematic, the stages extracted, {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC',
             f'# signoff sim signoff/okadualband.toml dr1_ratio --corner C --samples 16 -j {JOBS}',
             '# corner, samples, mean, sigma/mean %, 3 sigma %, worst deviation %, mean vs tt %']
    ref = None
    for corner in CORNERS:
        try:
            ratios, _ = run_samples(corner, ROOT / 'build' / 'records' / f'dr1_{corner}')
        except AssertionError as exc:
            lines.append(f'{corner}, FAILED: {str(exc)[:300]}')
            continue
        vals = list(ratios.values())
        mean, sigma = statistics.fmean(vals), statistics.stdev(vals)
        worst = max(abs(v / mean - 1) for v in vals)
        ref = mean if corner == 'tt' else ref
        shift = f'{100 * (mean / ref - 1):+.2f}' if ref else 'no tt reference'
        lines.append(f'{corner}, {len(vals)}, {mean:.4f}, {100 * sigma / mean:.2f}, '
                     f'{300 * sigma / mean:.2f}, {100 * worst:.2f}, {shift}')
    lines.append('# budget line: 3 sigma <= 1.9 % (architecture.md section 4, replica-to-core area)')
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text('\n'.join(lines) + '\n')
    print(out.read_text())


if __name__ == '__main__':
    main()
