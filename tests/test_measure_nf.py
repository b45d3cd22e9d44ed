"""DR-17: the NF lines of benches/noise.sp (benches/include/nf_measure.inc, the same file the
bench includes) on passive networks of known noise figure, in plain ngspice (no kit).

A passive two-port at 290 K has F = 1 / G_A (G_A its available gain from 50 ohm), whatever its
load: a matched 6 dB pad reads 6.000 dB at both frequencies; a shunt R-C and a series R read
3.92 dB at 24 GHz and 6.53 dB at 60 GHz (G_A computed here from the elements). The decks'
source line is noise.sp's (RS ... temp=16.85)."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / 'cases' / 'post'


def ngspice(deck, cwd):
    """Run a deck in batch mode in cwd; {name: value} of its 'name = value' lines."""
    proc = subprocess.run(['ngspice', '-b', str(deck)], cwd=cwd, capture_output=True,
                          text=True, timeout=300)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log
    assert not re.search(r'^\s*error', log, re.M | re.I), log
    return {k: float(v) for k, v in re.findall(r'^(\w+)\s*=\s*(\S+)\s*$', proc.stdout, re.M)
            if re.fullmatch(r'[-+0-9.eE]+', v)}, log


def nf_db(f, rsh=20.0, csh=0.2e-12, rser=10.0, r0=50.0):
    """NF of the shunt R-C + series R network: F = 1 / G_A = Re(Z_out) / (r0 |V_th / V_s|^2)."""
    zsh = rsh + 1 / (1j * 2 * np.pi * f * csh)
    vth = zsh / (r0 + zsh)
    zth = r0 * zsh / (r0 + zsh) + rser
    return 10 * np.log10(zth.real / (r0 * abs(vth) ** 2))


def test_matched_pad_reads_its_loss(tmp_path):
    v, log = ngspice(CASES / 'nf_pad.sp', tmp_path)
    assert v['nf24_db'] == pytest.approx(6.0, abs=0.005), log
    assert v['nf60_db'] == pytest.approx(6.0, abs=0.005), log


def test_frequency_dependent_loss(tmp_path):
    v, log = ngspice(CASES / 'nf_shunt_rc.sp', tmp_path)
    assert nf_db(24e9) == pytest.approx(3.922, abs=0.001)
    assert nf_db(60e9) == pytest.approx(6.531, abs=0.001)
    assert v['nf24_db'] == pytest.approx(nf_db(24e9), abs=0.005), log
    assert v['nf60_db'] == pytest.approx(nf_db(60e9), abs=0.005), log
