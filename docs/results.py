#!/usr/bin/env python3
"""Write the README's table of results from a finished `signoff run`.

Reads build/signoff/okadualband/spec/values.csv (every row's figure at every corner and
sample) and the run's report.json, and rewrites the part of README.md between the markers
<!-- results:begin --> and <!-- results:end -->. The table it writes says that it is
generated, from which run (date and commit) and, row by row, on which netlist (the run's own
record: schematic, or extracted where a drawn cell is in the row's bench), so the README never
carries a figure without its run.

    python3 docs/results.py            after `signoff run signoff/okadualband.toml`
"""
import csv
import hashlib
import datetime
import json
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/okadualband"
CROSS_RUN = ROOT / "build/signoff/crossings"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold"]
# where each bench's figures come from, in this configuration (signoff/okadualband.toml): the
# drawn cells run extracted in every bench that holds them, the rest of the circuit schematic
SOURCE = {
    "esdcap": "extracted (esd_half)",
    "sparam": "core extracted",
    "noise": "core extracted",
    "p1db": "core extracted",
    "cal": "core extracted, SAR RTL in d_cosim",
    "chain": "core extracted, SAR RTL in d_cosim",
    "model": "model against core extracted",
    "logic": "SAR RTL (Icarus) around the model",
    "flow": "routed gates (OpenROAD, sg13g2_stdcell)",
}
# rows whose source is not their bench's usual one
SOURCE_ROW = {"iip3_24": "model (two-tone run)", "logic_reset": "SAR RTL, Icarus reset test"}

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def limits():
    """{row: (min, max, unit, stretch)} from the locked limits copy."""
    import tomllib
    data = tomllib.loads((ROOT / "signoff/okadualband.limits.toml").read_text())
    return {row["name"]: (row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False),
                          row.get("samples", 0)) for row in data["spec"]}


def figure_of(name):
    """The row's figure (BENCH.NAME) in the locked limits copy."""
    import tomllib
    data = tomllib.loads((ROOT / "signoff/okadualband.limits.toml").read_text())
    return next(row["figure"] for row in data["spec"] if row["name"] == name)


def bound_text(low, high, unit):
    """A row's limit as the tables print it, e.g. '≥ 12 dB' or '≤ -7 dB'."""
    return (" ".join(filter(None, [f"≥ {low:g}" if low is not None else "",
                                   f"≤ {high:g}" if high is not None else ""])) + f" {unit}").strip()


def holds(values, low, high):
    """Every figure within the row's limits."""
    return all((low is None or v >= low) and (high is None or v <= high) for v in values)


def corner_text(corner):
    """A corner of a configuration in words: process, bipolars, passives, supplies, temperature."""
    return (f"MOS {corner['process']}, npn13G2 {corner.get('hbt', 'typ')}, rppd {corner.get('res', 'typ')}, "
            f"MIM {corner.get('cap', 'typ')}, {corner['vdd']} V / {corner.get('params', {}).get('vddl', '')} V, "
            f"{corner['temp']} °C")


def crossing_lines():
    """The table of signoff/crossings.toml's run (the RF rows at the crossings of passives against
    transistors), or a line saying that no finished run of it is here."""
    import tomllib
    values, report = CROSS_RUN / "spec/values.csv", CROSS_RUN / "report.json"
    if not values.is_file() or not report.is_file():
        return ["", "*No finished run of `signoff run signoff/crossings.toml` was here when this table was written.*"]
    conf = tomllib.loads((ROOT / "signoff/crossings.toml").read_text())
    corners = [c["name"] for c in conf["corner"]]
    table = defaultdict(dict)
    for row in csv.DictReader(values.open()):
        table[row["row"]][row["where"]] = float(row["value"])
    stamp, commit = run_stamp(report)
    verdict = json.loads(report.read_text())["verdict"]
    lines = ["", "*The same RF rows at the crossings of passives against transistors (`signoff/crossings.toml`: "
             + "; ".join(f"{c['name']}: {corner_text(c)}" for c in conf["corner"]) + "), core extracted, from "
             f"`signoff run signoff/crossings.toml` of {stamp} ({commit}, verdict {verdict}).*", "",
             "| row | limit | " + " | ".join(corners) + " | state |", "|---|---|" + "---|" * len(corners) + "---|"]
    for spec in conf["spec"]:
        low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
        got = table.get(spec["name"], {})
        state = ("met" if holds(got.values(), low, high) else "missed") if got else "not measured in this run"
        lines.append(f"| {spec['name']} | {bound_text(low, high, unit)} | " + " | ".join(f"{got[c]:.4g}" if c in got else "" for c in corners)
                     + f" | {state} |")
    return lines


def run_stamp(report):
    """(UTC time of the run, what its inputs are): the commit only when every input of the run
    (report.json: file -> sha256) is unchanged here and committed."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    inputs = json.loads(report.read_text())["inputs"]
    changed = [f for f, digest in inputs.items()
               if not (ROOT / f).is_file() or hashlib.sha256((ROOT / f).read_bytes()).hexdigest() != digest]
    if changed:
        commit = f"{commit} with {len(changed)} inputs changed since the run: {', '.join(changed)}"
    elif subprocess.run(["git", "status", "--porcelain", "--"] + list(inputs),
                        cwd=ROOT, capture_output=True, text=True).stdout.strip():
        commit = f"{commit}, inputs not committed"
    else:
        commit = f"inputs as in {commit}"
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return stamp, commit


def main():
    values = RUN / "spec/values.csv"
    report = RUN / "report.json"
    if not values.is_file() or not report.is_file():
        sys.exit(f"results: no finished signoff run in {RUN} (run `signoff run signoff/okadualband.toml` first)")
    verdict = json.loads(report.read_text())["verdict"]
    table = defaultdict(dict)
    netlist = {}
    for row in csv.DictReader(values.open()):
        table[row["row"]][row["where"]] = float(row["value"])
        netlist[row["row"]] = row["netlist"]
    # the run's own notes naming the cells simulated from their SPICE netlists
    schematic_notes = set(re.findall(r"([\w, ]+): simulated from the SPICE netlist, with no layout extracted",
                                     report.read_text()))
    stamp, commit = run_stamp(report)
    lines = [BEGIN,
             f"*Generated by `docs/results.py` from `signoff run signoff/okadualband.toml` of {stamp} "
             f"({commit}, verdict {verdict}). The state column names each row's netlist as the run "
             "recorded it. signoff writes 'schematic' for a bench in which any cell ran from its "
             "SPICE netlist; in this configuration the drawn cells (esd_half, stage1, stage2) run "
             "extracted in every bench, and the run's notes name the cells that did not: "
             + "; ".join(sorted(schematic_notes)) + ". Such rows read 'core extracted'. "
             "The mismatch rows are 16 fixed seeds at tt. "
             "Pending rows are listed in signoff/pending.*", "",
             "| row | limit | " + " | ".join(CORNERS) + " | mismatch (16 seeds, worst) | state |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, (low, high, unit, stretch, samples) in limits().items():
        got = table.get(name, {})
        def worst(numbers):
            return min(numbers) if low is not None and high is None else max(numbers)

        cells = [f"{got[c]:.4g}" if c in got else "" for c in CORNERS]
        seeds = [v for where, v in got.items() if "sample" in where]
        mism = f"{worst(seeds):.4g}" if seeds else ""
        if not got:
            state = "not built yet"
        else:
            ok = holds(got.values(), low, high)
            where = netlist.get(name, "schematic")
            bench = figure_of(name).split(".")[0]
            source = SOURCE_ROW.get(name) or SOURCE.get(bench) or ('core extracted' if where == 'schematic' else where)
            state = ("met" if ok else "missed") + f" ({source})"
        if samples:
            cells = [""] * len(CORNERS)
        lines.append(f"| {name}{' (stretch)' if stretch else ''} | {bound_text(low, high, unit)} | " + " | ".join(cells) + f" | {mism} | {state} |")
    lines += crossing_lines()
    lines.append(END)
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    readme.write_text(head + "\n".join(lines) + rest.split(END, 1)[1])
    print(f"results: README.md table rewritten from the run of {stamp}")


if __name__ == "__main__":
    main()
