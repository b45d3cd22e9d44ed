"""DR-15: unconditional stability from 1 to 100 GHz with the RF MIM models, at every corner.

The row `stability` holds Rollett's K alone (K > 1); K > 1 is sufficient only with |Delta| < 1,
and the single test is mu > 1 (the edge stability factor). This runs the bench sparam (trim
search on the corner's transistors, then .sp 1-100 GHz) at the five corners and checks all three
figures that benches/sparam_post.py prints: k_min > 1, delta_max < 1, mu_min > 1. The design aim
K >= 1.2 is printed beside them (a miss of the aim is listed in signoff/pending, not failed here)."""
import pytest

from signoff_run import sim, JOBS

CORNERS = 'tt,slow_hot,slow_cold,fast_hot,fast_cold'


@pytest.fixture(scope='module')
def sparam():
    return sim('sparam', CORNERS, jobs=JOBS)


@pytest.mark.parametrize('corner', CORNERS.split(','))
def test_unconditionally_stable(sparam, corner):
    figures, log = sparam
    f = figures.get(corner)
    assert f, log
    k, d, mu = f['k_min'], f['delta_max'], f['mu_min']
    print(f'sparam {corner}: k_min = {k:.4g}, delta_max = {d:.4g}, mu_min = {mu:.4g} '
          f'(aim K >= 1.2: {"met" if k >= 1.2 else "missed"})')
    assert k > 1 and d < 1 and mu > 1
