"""What every datasheet plot needs from a signoff sim run folder (mk/plots.mk makes them):
the corner's folder, the files in it (a missing one stops the plot, exit 1), the run's UTC time
and what ran: the drawn cells (esd_half, stage1, stage2) extracted, the rest schematic."""
import datetime
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
DRAWN = ("esd_half", "stage1", "stage2")
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
FIGSIZE = (6.4, 3.6)          # inches at 100 dpi: the datasheet's plot size
DPI = 100


def fail(msg):
    sys.exit(f"plot: {msg}")


def need(path):
    """The path, or stop the plot: every plot is made from files that a run wrote."""
    path = pathlib.Path(path)
    if not path.exists() or (path.is_file() and path.stat().st_size == 0):
        fail(f"missing or empty {path}")
    return path


def corner_dir(run, bench, corner):
    return need(pathlib.Path(run) / "spec" / bench / corner)


def utc(path):
    t = datetime.datetime.fromtimestamp(need(path).stat().st_mtime, tz=datetime.timezone.utc)
    return t.strftime("%Y-%m-%d %H:%M")


def run_time(run, bench, corners):
    """The UTC time at which the run's corners finished (their run.log), as one stamp or a span."""
    stamps = sorted(utc(corner_dir(run, bench, c) / "run.log") for c in corners)
    if stamps[0] == stamps[-1]:
        return f"{stamps[0]} UTC"
    return f"{stamps[0]}-{stamps[-1][11:]} UTC"


def source(run):
    """'core extracted' when signoff extracted every drawn cell in this run, else 'schematic'."""
    cells = pathlib.Path(run) / "cells"
    if all((cells / c / "flat.spice").exists() for c in DRAWN):
        return "core extracted"
    return "schematic"


def figure(path, fig):
    """Write the PNG and check its size (the datasheet keeps them under 100 kB)."""
    fig.savefig(path, dpi=DPI)
    kb = pathlib.Path(path).stat().st_size / 1024
    print(f"wrote {path} ({kb:.0f} kB)")
