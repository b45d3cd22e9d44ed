"""DR-17: the capacitance lines of benches/esdcap.sp (benches/include/cj0_measure.inc, the same
file the bench includes) on capacitors of known value, in plain ngspice (no kit): the junction
part (scaled by the global vbic_cjc, as the kit's cjc and cjep terms are) is the difference of
the two runs; a card that vbic_cjc does not move gives the failing value -99."""
from pathlib import Path

import pytest

from test_measure_nf import ngspice

CASES = Path(__file__).resolve().parent / 'cases' / 'post'


def test_junction_part_of_known_capacitors(tmp_path):
    v, log = ngspice(CASES / 'cj0_known.sp', tmp_path)
    assert v['cterm_ff'] == pytest.approx(59.0, abs=0.01), log
    assert v['cj0_ff'] == pytest.approx(47.0, abs=0.01), log
    assert v['cnojunction_ff'] == pytest.approx(12.0, abs=0.01), log


def test_unmoved_capacitance_fails(tmp_path):
    v, log = ngspice(CASES / 'cj0_unmoved.sp', tmp_path)
    assert v['cterm_ff'] == pytest.approx(40.0, abs=0.01), log
    assert v['cj0_ff'] == -99.0, log
