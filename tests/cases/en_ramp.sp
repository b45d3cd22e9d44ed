* en_ramp: EN already high as the supplies come up (EN tied to VDDL), the clock running from the start of VCCA and VCCB's ramp
* A scratch copy of benches/cal.sp with only the timeline changed; the outcome is defined by
* cells/vccb_ok.spice (the search is held until VCCB is present). Recorded by `make en-ramp`.

.param iref = 100u
* timeline: VDDL ramps first (10 ns .. 0.41 us) and EN with it (tied to VDDL); VCCA and VCCB ramp
* 0.2 .. 0.6 us; the clock runs from 0.2 us, so without vccb_ok the search would run on the ramp;
* 3 us in all. Figures as cal's (benches/cal_post.py); lock_us counts from EN's ramp.
.param tr_sup = 0.4u
.param t_vl = 10n
.param t_vc = 0.2u
.param t_clk = 0.2u
.param t_en = 10n

* RFIN: DC-coupled 50 ohm source at 0 V (DR-6)
vrf rf_s 0 0
rrf rf_s rfin 50

.include benches/loop.inc

* gear integration: the self-heating npn13G2 stalled at zero current with the trapezoid rule
.options method=gear reltol=1e-4

.control
save vvcca#branch vvccb#branch vvddl#branch v(vcca_s) v(vccb_s) v(vddl_s)
save v(en) v(done) v(sat) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(rfin) v(vddl) v(iref) v(xdut.vrep)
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
* DR-5: both ends of every base feed (stage one, stage two, the replica's, the master's)
save v(xdut.vb1) v(xdut.vb2) v(xdut.xlna.xs2.b2) v(xdut.xdac.blr) v(xdut.xdac.br0)
save v(xdut.xdac.bm)
tran 0.2n 3.01u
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
* DR-5: the drops of the base feeds after calibration (the run's last point), side by side;
* equal R_B x emitters makes them equal, so they cancel between replica and core
let nlast = length(time) - 1
let feed_s1_mv = 1000*(v(xdut.vb1)[nlast] - v(xdut.b)[nlast])
let feed_s2_mv = 1000*(v(xdut.vb2)[nlast] - v(xdut.xlna.xs2.b2)[nlast])
let feed_rep_mv = 1000*(v(xdut.xdac.blr)[nlast] - v(xdut.xdac.br0)[nlast])
let feed_master_mv = 1000*(v(xdut.xdac.bl)[nlast] - v(xdut.xdac.bm)[nlast])
print feed_s1_mv feed_s2_mv feed_rep_mv feed_master_mv
* waveforms for benches/cal_post.py, which reads the .params from the deck as it ran (run.sp)
wrdata cal.txt vvcca#branch vvccb#branch vvddl#branch v(vcca_s) v(vccb_s) v(vddl_s) v(en) v(done) v(sat) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(rfin) v(vddl) v(iref) v(xdut.vrep)
.endc
.end
