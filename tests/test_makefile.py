"""The Makefile stops with a clear error on an unknown bench or corner name.

Runs `make -n`-free: the bench target checks its names before it simulates anything,
so these calls return at once (set-up is skipped by asking for the check alone).
"""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make(*args):
    return subprocess.run(["make", "--no-print-directory", "check-names", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_unknown_bench_stops():
    done = make("B=nobench", "C=tt")
    assert done.returncode != 0
    assert "unknown bench 'nobench'" in done.stderr


def test_unknown_corner_stops():
    done = make("B=sparam", "C=nocorner")
    assert done.returncode != 0
    assert "unknown corner 'nocorner'" in done.stderr


def test_known_names_pass():
    done = make("B=sparam", "C=slow_hot")
    assert done.returncode == 0, done.stderr


def test_crossing_corner_takes_its_benches():
    done = make("B=noise", "C=cross_slow_hot")
    assert done.returncode == 0, done.stderr


def test_crossing_corner_refuses_other_benches():
    done = make("B=p1db", "C=cross_fast_cold")
    assert done.returncode != 0
    assert "is not run at the crossing 'cross_fast_cold'" in done.stderr
