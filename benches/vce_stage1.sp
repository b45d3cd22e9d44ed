* vce (stage1): the highest collector-emitter voltage of every npn13G2 in stage one alone, over a
* DC sweep of its bias line from zero current (EN low) to above the top code's level.
* VCCA: the corner's supply through the pin model. The bias line: a copy of bias_dac's master
* (npn13G2 Nx=1, RE_U emitter unit, 4 x RB_U feed, diode-connected) fed by a DC current swept
* from 0 to 1.0 mA (the top code with the half unit is ~0.83 mA at tt, 63.5 units), into stage
* one's tap (2 x TAP_U), as bias_dac drives VB1 (its line capacitor does nothing at DC). Loads as
* in the amplifier (cells/lna.spice): Le from E to GND; the load's top LD through the shunt-peaking
* inductor to VCCA; OUT through Lp into the 50 ohm-terminated equaliser port (at DC only the load,
* its inductor and Lp matter; stage two's input is MIM-coupled). B: fed by the stage's own base
* feed only (the ladder's protection half there is reverse-biased at DC and is left out).
* Prints vce_max_v (over every device and the whole sweep) and each device's own highest V_CE.
.include benches/include/supply_pin.inc
.include cells/ind_q12.spice
vsa vcca_s 0 {vdd}
xpa vcca_s vcca supply_pin
vsl vddl_s 0 {vddl}
xpl vddl_s vddl supply_pin
* bias line: bench copy of bias_dac's master and stage one's tap
idac vddl bl dc 0
xqm bl bm em 0 npn13G2 Nx=1
xrbm1 bl bm1 0 rppd w=0.5u l=15.48u
xrbm2 bm1 bm2 0 rppd w=0.5u l=15.48u
xrbm3 bm2 bm3 0 rppd w=0.5u l=15.48u
xrbm4 bm3 bm 0 rppd w=0.5u l=15.48u
xrem em 0 0 rppd w=1u l=0.765u
xrv1a bl vb1 0 rppd w=4u l=0.964u
xrv1b bl vb1 0 rppd w=4u l=0.964u
* the device under test and its loads (inductor values as in cells/lna.spice)
xdut b e out ld vb1 vcca 0 stage1
xle e 0 ind_q12 L=68.92p
xll vcca ld ind_q12 L=385p
xlp out in2 ind_q12 L=221.2p
rin2 in2 0 50k
.control
save vsa#branch v(vcca) v(b) v(e) v(out) v(xdut.mid) v(xdut.xcb) v(xdut.y) v(xdut.ei1) v(xdut.ei2) v(xdut.ei3) v(xdut.ei4) v(bl)
dc idac 0 1.0m 10u
let vq1 = vecmax(v(xdut.mid) - v(xdut.ei1))
let vq2 = vecmax(v(xdut.mid) - v(xdut.ei2))
let vq3 = vecmax(v(xdut.mid) - v(xdut.ei3))
let vq4 = vecmax(v(xdut.mid) - v(xdut.ei4))
let vqc = vecmax(v(out) - v(xdut.mid))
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
let n = length(v(out)) - 1
let vce_cb_idle_v = v(out)[0] - v(xdut.mid)[0]
let vce_ce_idle_v = v(xdut.mid)[0] - v(xdut.ei1)[0]
let vce_cb_top_v = v(out)[n] - v(xdut.mid)[n]
let vce_ce_top_v = v(xdut.mid)[n] - v(xdut.ei1)[n]
print vq1 vq2 vq3 vq4 vqc vqd vce_cb_idle_v vce_ce_idle_v vce_cb_top_v vce_ce_top_v vce_max_v
.endc
.end
