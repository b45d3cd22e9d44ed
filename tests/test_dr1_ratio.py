"""DR-1 own test: the spread of I_core / I_rep over 16 fixed mismatch seeds at tt.

Runs the bench dr1_ratio (tests/cases/dr1_ratio.sp: replica in bias_dac, core = the lna's CE
devices, at the code each sample's own trim search finds) through signoff, reads each sample's `ratio`, and prints and records
the mean, sigma/mean and the worst deviation from the mean. The architecture's budget line for
this spread is 1.9 % (3 sigma, random, replica-to-core area); a miss is printed and recorded
here, not hidden. The test fails only when a simulation fails (or prints no ratio).

signoff gets -j JOBS (tests/signoff_run.py: all cores but one, at most 5)."""
import json
import pathlib
import re
import statistics
import subprocess

from signoff_run import JOBS

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tests" / "dr1"
SAMPLES = 16


def run_samples(corner="tt", out=OUT):
    cmd = ["signoff", "sim", "signoff/okadualband.toml", "dr1_ratio", "--corner", corner,
           "--samples", str(SAMPLES), "-j", str(JOBS), "--out", str(out.relative_to(ROOT))]
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    print(run.stdout[-2000:])
    assert run.returncode == 0, run.stdout + run.stderr
    ratios, currents = {}, {}
    for log in sorted((out / "spec" / "dr1_ratio").glob(f"{corner}_sample_*/run.log")):
        text = log.read_text(errors="replace")
        m = re.search(r"^ratio\s*=\s*(\S+)", text, re.M)
        assert m, f"{log}: no ratio printed"
        n = int(log.parent.name.rsplit("_", 1)[1])
        ratios[n] = float(m.group(1))
        core = re.search(r"^i_core_ma\s*=\s*(\S+)", text, re.M)
        rep = re.search(r"^i_rep_ma\s*=\s*(\S+)", text, re.M)
        currents[n] = (float(core.group(1)), float(rep.group(1)))
    assert len(ratios) == SAMPLES, f"{len(ratios)} of {SAMPLES} samples printed a ratio"
    return ratios, currents


def test_dr1_ratio_spread():
    ratios, currents = run_samples()
    vals = list(ratios.values())
    mean = statistics.fmean(vals)
    sigma = statistics.stdev(vals)
    worst = max(abs(v / mean - 1) for v in vals)
    summary = {
        "samples": SAMPLES,
        "ratio_mean": mean,
        "sigma_over_mean_pct": 100 * sigma / mean,
        "three_sigma_pct": 300 * sigma / mean,
        "worst_dev_pct": 100 * worst,
        "budget_three_sigma_pct": 1.9,
        "per_sample": {n: {"ratio": r, "i_core_ma": currents[n][0], "i_rep_ma": currents[n][1]}
                       for n, r in sorted(ratios.items())},
    }
    (OUT / "dr1_spread.json").write_text(json.dumps(summary, indent=1))
    for n, r in sorted(ratios.items()):
        print(f"sample {n:2d}: I_core = {currents[n][0]:.4f} mA  I_rep = {currents[n][1]:.4f} mA"
              f"  ratio = {r:.4f}  ({100 * (r / mean - 1):+.2f} %)")
    print(f"ratio mean = {mean:.4f}, sigma/mean = {100 * sigma / mean:.2f} % "
          f"(3 sigma {300 * sigma / mean:.2f} % against the 1.9 % budget line), "
          f"worst deviation from the mean = {100 * worst:.2f} %")
    if 300 * sigma / mean > 1.9:
        print("MISS: the replica-to-core spread exceeds its budget line (recorded, not hidden)")


if __name__ == "__main__":
    test_dr1_ratio_spread()
