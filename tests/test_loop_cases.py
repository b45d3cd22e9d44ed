"""DR-3: the other supply order and IREF open, on the transistors with the logic in the loop,
at the high-supply corners where the V_CE limit bites (and typical).

Each case is a deck in tests/cases/ listed as a bench that no row uses; signoff supplies the
corner. Needs build/rtl/sar_cal.vvp (make rtl). Slow: about two minutes a run.
"""
import pytest

from signoff_run import sim, JOBS

CORNERS = 'tt,fast_cold,fast_hot'
VCE_MAX = 1.4


@pytest.fixture(scope='module')
def supply_order():
    return sim('supply_order', CORNERS, jobs=JOBS)


@pytest.fixture(scope='module')
def iref_open():
    return sim('iref_open', CORNERS, jobs=JOBS)


@pytest.mark.parametrize('corner', CORNERS.split(','))
def test_supply_order_vce_and_calibration(supply_order, corner):
    figures, log = supply_order
    f = figures.get(corner)
    assert f, log
    print(f'supply_order {corner}: vce_max_v = {f["vce_max_v"]}, code = {f["code"]}, '
          f'done = {f["done"]}, sat = {f["sat"]}, err_pct = {f["err_pct"]}')
    assert f['vce_max_v'] <= VCE_MAX
    # VDDL late must not upset the search once EN rises
    assert f['done'] == 1 and f['sat'] == 0
    assert f['err_pct'] <= 5


@pytest.mark.parametrize('corner', CORNERS.split(','))
def test_iref_open_ends_at_zero_with_sat(iref_open, corner):
    figures, log = iref_open
    f = figures.get(corner)
    assert f, log
    print(f'iref_open {corner}: vce_max_v = {f["vce_max_v"]}, code = {f["code"]}, '
          f'done = {f["done"]}, sat = {f["sat"]}')
    assert f['vce_max_v'] <= VCE_MAX
    assert f['code'] == 0 and f['sat'] == 1 and f['done'] == 1
