"""DR-14: each die rail (VCCA, VCCB, VDDL) behind its pin model (0.5 nH, 0.5 ohm) is damped by
the on-chip decoupling, and is an RF ground where the RF path returns to it.

Runs the bench supply_z (benches/supply_z.sp: trim search, then a 1 A AC current into one rail
at a time) at tt and at the corners of the lowest and highest resistance. The pin resonance's
quality q = |Z|peak / (2 pi f_peak L_pin) must stay <= 1.5 (an undamped 0.5 nH against the die's
~25 pF reads q > 3; the first cut, with no decoupling at all, had none to damp), and VCCA and
VDDL, to which the loads and the upper protection diodes return, must stay below 2 ohm at 24
and 60 GHz."""
import pytest

from signoff_run import sim, JOBS

CORNERS = 'tt,slow_cold,fast_hot'
Q_MAX = 1.5
Z_RF_MAX = 2.0


@pytest.fixture(scope='module')
def supply_z():
    return sim('supply_z', CORNERS, jobs=JOBS)


@pytest.mark.parametrize('corner', CORNERS.split(','))
@pytest.mark.parametrize('rail', ['vcca', 'vccb', 'vddl'])
def test_pin_resonance_damped(supply_z, corner, rail):
    figures, log = supply_z
    f = figures.get(corner)
    assert f, log
    q, zpk, fpk = f[f'q_{rail}'], f[f'zpk_{rail}_ohm'], f[f'fpk_{rail}_ghz']
    print(f'supply_z {corner} {rail}: |Z| peak {zpk:.2f} ohm at {fpk:.2f} GHz, q = {q:.3f}')
    assert 0 < q <= Q_MAX


@pytest.mark.parametrize('corner', CORNERS.split(','))
@pytest.mark.parametrize('rail', ['vcca', 'vddl'])
def test_rail_is_rf_ground(supply_z, corner, rail):
    figures, log = supply_z
    f = figures.get(corner)
    assert f, log
    z24, z60 = f[f'z24_{rail}_ohm'], f[f'z60_{rail}_ohm']
    print(f'supply_z {corner} {rail}: |Z| {z24:.3f} ohm at 24 GHz, {z60:.3f} ohm at 60 GHz')
    assert 0 < z24 <= Z_RF_MAX and 0 < z60 <= Z_RF_MAX
