* dr1_ratio: the DR-1 own test. Replica (inside bias_dac) and core (stage1's and stage2's CE
* devices, in lna, behind the ladder) at the code that the trim search finds on this corner's and
* this sample's transistors, with DONE high. Prints ratio = I_core / I_rep, where I_core is
* the VCCA supply current (the CE devices plus the fixed bleeders and cascode dividers, the
* quantity that calibration sets: I_VCCA = K IREF) and I_rep = (VDDL - VREP) / Rrep with
* Rrep = Rref / 30 by the units' count, Rref read from the bench's 100 uA through it (as the
* trim bench does; the units' own mismatch, ~0.1 %, is small beside the spread under test).
* Run over fixed seeds by
* tests/test_dr1_ratio.py (tt) and tests/dr1_corners.py (slow_hot, fast_cold, recorded).
.include benches/include/bias_harness.inc
.include cells/ladder.spice
.include cells/lna.spice
rsrc rfin 0 50
rload rfout 0 50
xl rfin b vddl 0 ladder
xa b rfout vb1 vb2 vcca 0 lna
.include benches/include/trim_search.inc
.control
op
let i_core_ma = -i(vsa) * 1e3
let rref = (v(vddl) - v(iref)) / 100u
let i_rep_ma = (v(vddl) - v(vrep)) * 30 / rref * 1e3
let ratio = i_core_ma / i_rep_ma
let v_bl = v(xbias.bl)
print i_core_ma i_rep_ma ratio v_bl
.endc
.end
