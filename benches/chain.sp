* chain: the whole chain in one transient. Power-up, EN, the SAR calibration through the
* transistor comparator and DAC (as in cal), then 24 and 60 GHz tones together into RFIN
* for 3 ns; benches/chain_post.py takes the DFT of RFOUT at both tones over the last 2 ns
* (24 periods of the tones' common 12 GHz) and prints the transducer gains into 50 ohm.

.param iref = 100u
.param tr_sup = 0.4u
.param t_vl = 10n
.param t_vc = 0.2u
.param t_clk = 0.45u
.param t_en = 1.53u
* tones from 2.5 us after EN (the lock limit is 2 us), for 3 ns
.param t_tone = 4.03u
* -40 dBm available from the 50 ohm source per tone: EMF amplitude sqrt(8 x 50 ohm x 0.1 uW)
.param p_dbm = -40
.param v_tone = {sqrt(8*50*1e-3*pow(10, p_dbm/10))}

* RFIN: the two tones in series, DC-coupled through 50 ohm (0 V DC, DR-6)
vt24 rf_a 0 dc 0 sin(0 {v_tone} 24g {t_tone})
vt60 rf_s rf_a dc 0 sin(0 {v_tone} 60g {t_tone})
rrf rf_s rfin 50

* time-step guard (simulator control, no part of the circuit): a 0 V pulse whose corners put
* a breakpoint every 1 ps in the tone window, so a 60 GHz period gets >= 16 time points
vguard guard 0 pulse(0 0 {t_tone} 1p 1p 1p 4p)
rguard guard 0 1k

.include benches/loop.inc

.options method=gear reltol=1e-4

.control
save vvcca#branch vvccb#branch vvddl#branch v(vcca_s) v(vccb_s) v(vddl_s)
save v(en) v(done) v(sat) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(rfin) v(vddl) v(iref) v(xdut.vrep)
save v(rf_s) v(rfout)
* BEGIN vce saves (written by tests/netlist.py --write; do not edit)
* the c and e nets of 23 npn13G2 instances, protection diodes included
save v(rfin) v(vddl) v(xdut.b) v(xdut.vrep)
save v(xdut.xdac.bl) v(xdut.xdac.em) v(xdut.xdac.er0) v(xdut.xdac.er1)
save v(xdut.xdac.er2) v(xdut.xdac.er3) v(xdut.xlna.out1) v(xdut.xlna.xs1.ei1)
save v(xdut.xlna.xs1.ei2) v(xdut.xlna.xs1.ei3) v(xdut.xlna.xs1.ei4) v(xdut.xlna.xs1.mid)
save v(xdut.xlna.xs1.xcb) v(xdut.xlna.xs1.y) v(xdut.xlna.xs2.c2) v(xdut.xlna.xs2.ei1)
save v(xdut.xlna.xs2.ei2) v(xdut.xlna.xs2.ei3) v(xdut.xlna.xs2.ei4) v(xdut.xlna.xs2.mid)
save v(xdut.xlna.xs2.xcb) v(xdut.xlna.xs2.y)
* END vce saves (written by tests/netlist.py --write; do not edit)
tran 0.2n 4.033u
* BEGIN vce probes (written by tests/netlist.py --write; do not edit)
let vce = vector(23)
let vce[0] = vecmax(v(rfin)-0)
let vce[1] = vecmax(v(vddl)-v(rfin))
let vce[2] = vecmax(v(xdut.b)-0)
let vce[3] = vecmax(v(vddl)-v(xdut.b))
let vce[4] = vecmax(v(xdut.xlna.xs1.mid)-v(xdut.xlna.xs1.ei1))
let vce[5] = vecmax(v(xdut.xlna.xs1.mid)-v(xdut.xlna.xs1.ei2))
let vce[6] = vecmax(v(xdut.xlna.xs1.mid)-v(xdut.xlna.xs1.ei3))
let vce[7] = vecmax(v(xdut.xlna.xs1.mid)-v(xdut.xlna.xs1.ei4))
let vce[8] = vecmax(v(xdut.xlna.out1)-v(xdut.xlna.xs1.mid))
let vce[9] = vecmax(v(xdut.xlna.out1)-v(xdut.xlna.xs1.mid))
let vce[10] = vecmax(v(xdut.xlna.xs1.xcb)-v(xdut.xlna.xs1.y))
let vce[11] = vecmax(v(xdut.xlna.xs2.mid)-v(xdut.xlna.xs2.ei1))
let vce[12] = vecmax(v(xdut.xlna.xs2.mid)-v(xdut.xlna.xs2.ei2))
let vce[13] = vecmax(v(xdut.xlna.xs2.mid)-v(xdut.xlna.xs2.ei3))
let vce[14] = vecmax(v(xdut.xlna.xs2.mid)-v(xdut.xlna.xs2.ei4))
let vce[15] = vecmax(v(xdut.xlna.xs2.c2)-v(xdut.xlna.xs2.mid))
let vce[16] = vecmax(v(xdut.xlna.xs2.c2)-v(xdut.xlna.xs2.mid))
let vce[17] = vecmax(v(xdut.xlna.xs2.xcb)-v(xdut.xlna.xs2.y))
let vce[18] = vecmax(v(xdut.xdac.bl)-v(xdut.xdac.em))
let vce[19] = vecmax(v(xdut.vrep)-v(xdut.xdac.er0))
let vce[20] = vecmax(v(xdut.vrep)-v(xdut.xdac.er1))
let vce[21] = vecmax(v(xdut.vrep)-v(xdut.xdac.er2))
let vce[22] = vecmax(v(xdut.vrep)-v(xdut.xdac.er3))
let vce_max_v = vecmax(vce)
let vce_dev = vce[0]
echo "vce of xdut.xlad.xesdp.xdl: $&vce_dev V"
let vce_dev = vce[1]
echo "vce of xdut.xlad.xesdp.xdu: $&vce_dev V"
let vce_dev = vce[2]
echo "vce of xdut.xlad.xesdb.xdl: $&vce_dev V"
let vce_dev = vce[3]
echo "vce of xdut.xlad.xesdb.xdu: $&vce_dev V"
let vce_dev = vce[4]
echo "vce of xdut.xlna.xs1.xq1: $&vce_dev V"
let vce_dev = vce[5]
echo "vce of xdut.xlna.xs1.xq2: $&vce_dev V"
let vce_dev = vce[6]
echo "vce of xdut.xlna.xs1.xq3: $&vce_dev V"
let vce_dev = vce[7]
echo "vce of xdut.xlna.xs1.xq4: $&vce_dev V"
let vce_dev = vce[8]
echo "vce of xdut.xlna.xs1.xqc: $&vce_dev V"
let vce_dev = vce[9]
echo "vce of xdut.xlna.xs1.xqc2: $&vce_dev V"
let vce_dev = vce[10]
echo "vce of xdut.xlna.xs1.xqd: $&vce_dev V"
let vce_dev = vce[11]
echo "vce of xdut.xlna.xs2.xq1: $&vce_dev V"
let vce_dev = vce[12]
echo "vce of xdut.xlna.xs2.xq2: $&vce_dev V"
let vce_dev = vce[13]
echo "vce of xdut.xlna.xs2.xq3: $&vce_dev V"
let vce_dev = vce[14]
echo "vce of xdut.xlna.xs2.xq4: $&vce_dev V"
let vce_dev = vce[15]
echo "vce of xdut.xlna.xs2.xqc: $&vce_dev V"
let vce_dev = vce[16]
echo "vce of xdut.xlna.xs2.xqc2: $&vce_dev V"
let vce_dev = vce[17]
echo "vce of xdut.xlna.xs2.xqd: $&vce_dev V"
let vce_dev = vce[18]
echo "vce of xdut.xdac.xqm: $&vce_dev V"
let vce_dev = vce[19]
echo "vce of xdut.xdac.xqr0: $&vce_dev V"
let vce_dev = vce[20]
echo "vce of xdut.xdac.xqr1: $&vce_dev V"
let vce_dev = vce[21]
echo "vce of xdut.xdac.xqr2: $&vce_dev V"
let vce_dev = vce[22]
echo "vce of xdut.xdac.xqr3: $&vce_dev V"
* END vce probes (written by tests/netlist.py --write; do not edit)
print vce_max_v
wrdata chain.txt vvcca#branch vvccb#branch vvddl#branch v(vcca_s) v(vccb_s) v(vddl_s) v(en) v(done) v(sat) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(rfin) v(vddl) v(iref) v(xdut.vrep)
wrdata chain_rf.txt v(rf_s) v(rfout)
.endc
.end
