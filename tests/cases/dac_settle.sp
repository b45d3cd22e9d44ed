* dac_settle: replica settling after code changes (owner: bias). The harness's supplies and
* stdcell drivers, but PWL code sources: preset code 42 (DONE low), then 32, 48, 40, 44, 42, 43
* as a search would step them (one change every 200 ns, 0.2 ns edges through 1 kohm and a
* stdcell buffer), then 42 with DONE high. The lna loads vb1/vb2. I_rep = (VDDL - VREP) / 86.76 (Rrep, fifteen 1.3014 kohm units at tt).
* Prints lsb_ua (I_rep(43) - I_rep(42)), settleK_ns for each change (time to stay within 1/4 LSB
* of the value 180-195 ns after the change; negative = never entered) and settle_max_ns;
* writes dac_settle.txt (time, I_rep) for docs/plots/bias_plots.py.
vsa vcca_src 0 {vdd}
* supplies through the stated pin model (0.5 nH, 0.5 ohm; DR-14)
.include benches/include/supply_pin.inc
xpvcca vcca_src vcca supply_pin
vsb vccb_src 0 {vdd}
xpvccb vccb_src vccb supply_pin
vsl vddl_src 0 {vddl}
xpvddl vddl_src vddl supply_pin
itref iref 0 100u
vtc5 tc5 0 pwl(0 {1*vddl})
vtc4 tc4 0 pwl(0 {0*vddl} 500n {0*vddl} 500.2n {1*vddl} 700n {1*vddl} 700.2n {0*vddl})
vtc3 tc3 0 pwl(0 {1*vddl} 300n {1*vddl} 300.2n {0*vddl} 700n {0*vddl} 700.2n {1*vddl})
vtc2 tc2 0 pwl(0 {0*vddl} 900n {0*vddl} 900.2n {1*vddl} 1100n {1*vddl} 1100.2n {0*vddl})
vtc1 tc1 0 pwl(0 {1*vddl} 300n {1*vddl} 300.2n {0*vddl} 1100n {0*vddl} 1100.2n {1*vddl})
vtc0 tc0 0 pwl(0 {0*vddl} 1300n {0*vddl} 1300.2n {1*vddl} 1500n {1*vddl} 1500.2n {0*vddl})
vtdone tdone 0 pwl(0 {0*vddl} 1500n {0*vddl} 1500.2n {1*vddl})
rtc5 tc5 tc5r 1k
rtc4 tc4 tc4r 1k
rtc3 tc3 tc3r 1k
rtc2 tc2 tc2r 1k
rtc1 tc1 tc1r 1k
rtc0 tc0 tc0r 1k
rtdone tdone tdoner 1k
xbd5 d5 tc5r vddl 0 sg13g2_buf_1
xbd4 d4 tc4r vddl 0 sg13g2_buf_1
xbd3 d3 tc3r vddl 0 sg13g2_buf_1
xbd2 d2 tc2r vddl 0 sg13g2_buf_1
xbd1 d1 tc1r vddl 0 sg13g2_buf_1
xbd0 d0 tc0r vddl 0 sg13g2_buf_1
xbdn done tdoner vddl 0 sg13g2_buf_1
xbias d5 d4 d3 d2 d1 d0 done vrep iref vb1 vb2 vccb vddl 0 bias_dac
.include cells/ladder.spice
.include cells/lna.spice
rsrc rfin 0 50
rload rfout 0 50
xl rfin b vddl 0 ladder
xa b rfout vb1 vb2 vcca 0 lna
.control
save v(vddl) v(vrep) v(xbias.bl)
tran 0.1n 1700n
let irep = (v(vddl) - v(vrep)) / 86.76
* LSB from the 42 -> 43 step (changes 5 and 6)
meas tran i42 avg irep from=1280n to=1295n
meas tran i43 avg irep from=1480n to=1495n
let lsb = i43 - i42
let lsb_ua = lsb * 1e6
meas tran ifin1 avg irep from=480n to=495n
let err1 = abs(irep - ifin1) - lsb/4
let ts1 = -1
meas tran ts1 when err1=0 fall=last from=300n to=495n
let settle1_ns = (ts1 - 300e-9) * 1e9
meas tran ifin2 avg irep from=680n to=695n
let err2 = abs(irep - ifin2) - lsb/4
let ts2 = -1
meas tran ts2 when err2=0 fall=last from=500n to=695n
let settle2_ns = (ts2 - 500e-9) * 1e9
meas tran ifin3 avg irep from=880n to=895n
let err3 = abs(irep - ifin3) - lsb/4
let ts3 = -1
meas tran ts3 when err3=0 fall=last from=700n to=895n
let settle3_ns = (ts3 - 700e-9) * 1e9
meas tran ifin4 avg irep from=1080n to=1095n
let err4 = abs(irep - ifin4) - lsb/4
let ts4 = -1
meas tran ts4 when err4=0 fall=last from=900n to=1095n
let settle4_ns = (ts4 - 900e-9) * 1e9
meas tran ifin5 avg irep from=1280n to=1295n
let err5 = abs(irep - ifin5) - lsb/4
let ts5 = -1
meas tran ts5 when err5=0 fall=last from=1100n to=1295n
let settle5_ns = (ts5 - 1100e-9) * 1e9
meas tran ifin6 avg irep from=1480n to=1495n
let err6 = abs(irep - ifin6) - lsb/4
let ts6 = -1
meas tran ts6 when err6=0 fall=last from=1300n to=1495n
let settle6_ns = (ts6 - 1300e-9) * 1e9
meas tran ifin7 avg irep from=1680n to=1695n
let err7 = abs(irep - ifin7) - lsb/4
let ts7 = -1
meas tran ts7 when err7=0 fall=last from=1500n to=1695n
let settle7_ns = (ts7 - 1500e-9) * 1e9
let settle_max_ns = max(settle1_ns, max(settle2_ns, max(settle3_ns, max(settle4_ns, max(settle5_ns, max(settle6_ns, settle7_ns))))))
let half_unit_lsb = (ifin7 - i42) / lsb
wrdata dac_settle.txt irep
print lsb_ua half_unit_lsb settle1_ns settle2_ns settle3_ns settle4_ns settle5_ns settle6_ns settle7_ns settle_max_ns
.endc
.end
