* vce (stage2): the highest collector-emitter voltage of every npn13G2 in stage two alone, over a
* DC sweep of its bias line from zero current (EN low) to above the top code's level.
* VCCA: the corner's supply through the pin model. The bias line: a copy of bias_dac's master
* (npn13G2 Nx=1, RE_U emitter unit, 4 x RB_U feed, diode-connected) fed by a DC current swept
* from 0 to 1.0 mA (the top code with the half unit is ~0.83 mA at tt, 63.5 units), into stage
* two's tap (3 x TAP_U), as bias_dac drives VB2. Loads as in the amplifier (cells/lna.spice): the
* load's top LD fed from VCCA through the shunt-peaking inductor (ind_q12, 161 pH); OUT (RFOUT,
* MIM-coupled) into 50 ohm; IN fed through Lp (221.2 pH) from stage one's collector node, here
* stage one's load (126 ohm rppd) under its own peaking inductor (385 pH) from VCCA (at DC the
* equaliser input is MIM-coupled to the base).
* Prints vce_max_v (over every device and the whole sweep) and each device's own highest V_CE.
.include benches/include/supply_pin.inc
.include cells/ind_q12.spice
vsa vcca_s 0 {vdd}
xpa vcca_s vcca supply_pin
vsl vddl_s 0 {vddl}
xpl vddl_s vddl supply_pin
* bias line: bench copy of bias_dac's master and stage two's tap
idac vddl bl dc 0
xqm bl bm em 0 npn13G2 Nx=1
xrbm1 bl bm1 0 rppd w=0.5u l=15.48u
xrbm2 bm1 bm2 0 rppd w=0.5u l=15.48u
xrbm3 bm2 bm3 0 rppd w=0.5u l=15.48u
xrbm4 bm3 bm 0 rppd w=0.5u l=15.48u
xrem em 0 0 rppd w=1u l=0.765u
xrv2a bl vb2 0 rppd w=4u l=0.964u
xrv2b bl vb2 0 rppd w=4u l=0.964u
xrv2c bl vb2 0 rppd w=4u l=0.964u
* the device under test and its loads
xll1 vcca ld1 ind_q12 L=385p
xrl1 ld1 out1 0 rppd w=8e-6 l=3.8e-6
xlp out1 in ind_q12 L=221.2p
xll2 vcca ld ind_q12 L=161p
xdut in rfout ld vb2 vcca 0 stage2
rout rfout 0 50
.control
save vsa#branch v(vcca) v(xdut.c2) v(xdut.mid) v(xdut.xcb) v(xdut.y) v(xdut.ei1) v(xdut.ei2) v(xdut.ei3) v(xdut.ei4) v(bl)
dc idac 0 1.0m 10u
let vq1 = vecmax(v(xdut.mid) - v(xdut.ei1))
let vq2 = vecmax(v(xdut.mid) - v(xdut.ei2))
let vq3 = vecmax(v(xdut.mid) - v(xdut.ei3))
let vq4 = vecmax(v(xdut.mid) - v(xdut.ei4))
let vqc = vecmax(v(xdut.c2) - v(xdut.mid))
let vqd = vecmax(v(xdut.xcb) - v(xdut.y))
let vce_max_v = vecmax(vq1)
if vq2 > vce_max_v
  let vce_max_v = vq2
end
if vq3 > vce_max_v
  let vce_max_v = vq3
end
if vq4 > vce_max_v
  let vce_max_v = vq4
end
if vqc > vce_max_v
  let vce_max_v = vqc
end
if vqd > vce_max_v
  let vce_max_v = vqd
end
* at zero current and at the top of the sweep, for the record
let n = length(v(xdut.c2)) - 1
let vce_cb_idle_v = v(xdut.c2)[0] - v(xdut.mid)[0]
let vce_ce_idle_v = v(xdut.mid)[0] - v(xdut.ei1)[0]
let vce_cb_top_v = v(xdut.c2)[n] - v(xdut.mid)[n]
let vce_ce_top_v = v(xdut.mid)[n] - v(xdut.ei1)[n]
print vq1 vq2 vq3 vq4 vqc vqd vce_cb_idle_v vce_ce_idle_v vce_cb_top_v vce_ce_top_v vce_max_v
.endc
.end
