"""signoff/crossings.toml copies the RF rows of the locked limits (it cannot include that file,
whose corners would add to its own): every row it holds names the same figure with the same
limits as the locked row of that name, so a copy never eases a limit."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rows(path):
    return {r["name"]: r for r in tomllib.loads((ROOT / path).read_text())["spec"]}


def test_crossing_rows_equal_the_locked_rows():
    locked, cross = rows("signoff/okadualband.limits.toml"), rows("signoff/crossings.toml")
    assert cross, "signoff/crossings.toml holds no row"
    for name, row in cross.items():
        assert name in locked, f"{name}: no locked row of that name"
        for key in ("figure", "min", "max", "stretch"):
            assert row.get(key) == locked[name].get(key), f"{name}: {key} {row.get(key)!r} against the locked {locked[name].get(key)!r}"
