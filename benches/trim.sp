* trim: the SAR trim search alone (owner: bias). The harness's bias_dac and comparator find the
* code on this corner's transistors; the deck prints the code, the replica current at that code
* with DONE high, the power of the bias supply and the VDDL domain, and the replica's V_CE beside
* the core CE devices' (DR-1).
* Load on vb1/vb2: the RF owner's ladder and lna (RFIN DC-coupled to a 50 ohm source at 0 V,
* RFOUT into 50 ohm), so the bias line carries the stages' real base current.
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
let vl = v(vddl)
let rref = (v(vddl) - v(iref)) / 100u
let irep = (v(vddl) - v(vrep)) * 30 / rref
let irep_ma = irep * 1e3
let irep_err_pct = (irep / 3m - 1) * 100
let p_vccb_mw = -i(vsb) * v(vccb_src) * 1e3
let p_vddl_mw = -i(vsl) * v(vddl_src) * 1e3
let p_vcca_mw = -i(vsa) * v(vcca_src) * 1e3
let core_ma = -i(vsa) * 1e3
let v_bl = v(xbias.bl)
* DR-1: the replica's V_CE beside the core CE devices' (stage one and stage two, first instance)
let vce_rep_v = v(vrep) - v(xbias.er0)
let vce_ce1_v = v(xa.xs1.mid) - v(xa.xs1.ei1)
let vce_ce2_v = v(xa.xs2.mid) - v(xa.xs2.ei1)
print irep_ma irep_err_pct p_vccb_mw p_vddl_mw p_vcca_mw core_ma v_bl vce_rep_v vce_ce1_v vce_ce2_v
.endc
.end
