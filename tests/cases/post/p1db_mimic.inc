* p1db_mimic.inc: a known circuit under benches/p1db.sp's node names, for the measurement
* lines of benches/include/p1db_measure.inc (tests/test_measure_p1db.py writes the deck around
* it with the .params below). Plain ngspice, no kit.
*   rfin   50 ohm to a DC level: v(rfin) = r_off + EMF / 2 from the 50 ohm source
*   b      b_off + g_b (v(rfin) - r_off)
*   rfout  with u = v(b) - b_off: gg (u - u^3 / (3 aa^2)) + c2 u^2 + 0.1 V, delayed by 31.125
*          periods of 24 GHz (a matched lossless line): its 24 GHz amplitude is
*          gg (U - U^3 / (4 aa^2)) for u = U sin(wt), the u^2 term and the DC adding none; the
*          delay puts it 45 degrees off the source (both DFT parts count) and leaves it zero
*          until 31.125 periods, so a DFT window reaching back more than 4.875 periods is seen
*   the V_CE probes' other nets: DC sources of the .params p_<net>
VS src 0 dc 0 sin(0 0 24e9)
RS src rfin 50
RL rfout 0 50
XL rfin b vddl 0 mimic_ladder
XA b rfout vb1 vb2 vcca 0 mimic_lna
xbias vrep mimic_bias
vvddl vddl 0 {p_vddl}
vvrep vrep 0 {p_vrep}

.subckt mimic_ladder rfin b vddl gnd
r1 rfin ro 50
vro ro 0 {2*r_off}
vrm rm 0 {r_off}
vbo bo 0 {b_off}
eb b bo rfin rm {g_b}
.ends

.subckt mimic_lna b rfout vb1 vb2 vcca gnd
* (products, not ^: ngspice-45's B-source takes x^3 of a negative x as |x|^3); twice the
* expression behind 50 ohm into the matched line, so rfout gets it once
bout pre 0 v = 2*(gg*((v(b)-b_off) - (v(b)-b_off)*(v(b)-b_off)*(v(b)-b_off)/(3*aa*aa))
+ + c2*(v(b)-b_off)*(v(b)-b_off) + 0.1)
rpre pre tin 50
tdel tin 0 rfout 0 z0=50 td={31.125/24e9}
vout1 out1 0 {p_out1}
xs1 0 mimic_stage p_mid={p_s1_mid} p_ei1={p_s1_ei1} p_ei2={p_s1_ei2} p_ei3={p_s1_ei3}
+ p_ei4={p_s1_ei4} p_c2=0 p_xcb={p_s1_xcb} p_y={p_s1_y}
xs2 0 mimic_stage p_mid={p_s2_mid} p_ei1={p_s2_ei1} p_ei2={p_s2_ei2} p_ei3={p_s2_ei3}
+ p_ei4={p_s2_ei4} p_c2={p_s2_c2} p_xcb={p_s2_xcb} p_y={p_s2_y}
.ends

.subckt mimic_stage gnd p_mid=0 p_ei1=0 p_ei2=0 p_ei3=0 p_ei4=0 p_c2=0 p_xcb=0 p_y=0
vmid mid 0 {p_mid}
vei1 ei1 0 {p_ei1}
vei2 ei2 0 {p_ei2}
vei3 ei3 0 {p_ei3}
vei4 ei4 0 {p_ei4}
vc2 c2 0 {p_c2}
vxcb xcb 0 {p_xcb}
vy y 0 {p_y}
.ends

.subckt mimic_bias vrep
vbl bl 0 {p_bl}
vem em 0 {p_em}
ver0 er0 0 {p_er0}
ver1 er1 0 {p_er1}
ver2 er2 0 {p_er2}
ver3 er3 0 {p_er3}
.ends
