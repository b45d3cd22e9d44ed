* cmp_memory: does the comparator decide on the previous trial's overdrive? (owner: bias)
* The comparator alone, its inputs fed through the real source impedances of the top:
*   INP = IREF node: Rref = 2 x 1.3 kohm rppd units in series from VDDL, the bench sinks IREF;
*   INN = VREP node: Rrep = 15 x 1.3 kohm rppd units in parallel from VDDL, the replica sinks
*   I_rep. The replica is a collector (hundreds of kohm, ~60 fF against 87 ohm): here a bench
*   current sink whose steps settle exponentially with the replica's ~10 ns time constant from
*   each rising CLK edge. INP - INN = VREF - VREP = (I_rep - 30 IREF) x Rrep (0 at 3 mA).
* 10 MHz clock through 50 ohm and a stdcell buffer, as in the top; the input moves on the
* rising edge (100 n, 200 n, ...), the comparator decides on the falling edge 50 ns later.
* Settled INP - INN per period (nominal Rrep), decided at 150, 250, ... 850 ns:
*   +60  -1  -60  +1  +60  -1  -60  +1 mV   -> expected 1 0 0 1 1 0 0 1
* (at t < 100 ns the input sits at -60 mV, so the first trial also swings 120 mV.)
* At a decision the -1 / +1 mV trials still carry 61 mV x exp(-5) = 0.4 mV of the step.
* Prints dec1..dec8 (1 = OUT high), mem_ok (1 when all eight are right) and the input at the
* pins and the latch's input (the last preamp stage's output, O3P - O3N) just before each
* decision (vin_k, vdl_k, mV, INP side +).
.param iref = 100u
.param rrep = 86.7
.param tau = 10n
* VDDL: the board's source through the stated pin model (benches/include/supply_pin.inc, DR-14).
* The die's own VDDL decoupling sits in bias_dac and esd_half, which this deck leaves out; as the
* stand-in for the rest of the die: 4 x 2.4 pF cap_rfcmim (40u x 40u, 9.6 pF at tt) behind a 5 ohm
* rppd damping resistor (40u x 0.5u), and 1.0 pF undamped (one 26u x 26u unit) on the rail.
vsl vddl_src 0 {vddl}
.include benches/include/supply_pin.inc
xpl vddl_src vddl supply_pin
xdr vddl vdc 0 rppd w=40u l=0.5u
xdc1 vdc 0 0 cap_rfcmim w=40u l=40u
xdc2 vdc 0 0 cap_rfcmim w=40u l=40u
xdc3 vdc 0 0 cap_rfcmim w=40u l=40u
xdc4 vdc 0 0 cap_rfcmim w=40u l=40u
xdc5 vddl 0 0 cap_rfcmim w=26u l=26u
* Rref: two 1.3 kohm units (as in bias_dac), IREF sink
xrf1 vddl rfm 0 rppd w=2u l=9.789u
xrf2 rfm inp 0 rppd w=2u l=9.789u
isink inp 0 {iref}
* Rrep: fifteen 1.3 kohm units in parallel (bias_dac)
xrp1 vddl inn 0 rppd w=2u l=9.789u
xrp2 vddl inn 0 rppd w=2u l=9.789u
xrp3 vddl inn 0 rppd w=2u l=9.789u
xrp4 vddl inn 0 rppd w=2u l=9.789u
xrp5 vddl inn 0 rppd w=2u l=9.789u
xrp6 vddl inn 0 rppd w=2u l=9.789u
xrp7 vddl inn 0 rppd w=2u l=9.789u
xrp8 vddl inn 0 rppd w=2u l=9.789u
xrp9 vddl inn 0 rppd w=2u l=9.789u
xrp10 vddl inn 0 rppd w=2u l=9.789u
xrp11 vddl inn 0 rppd w=2u l=9.789u
xrp12 vddl inn 0 rppd w=2u l=9.789u
xrp13 vddl inn 0 rppd w=2u l=9.789u
xrp14 vddl inn 0 rppd w=2u l=9.789u
xrp15 vddl inn 0 rppd w=2u l=9.789u
* replica current: 30 IREF + dV/Rrep (a larger replica current pulls INN down); each step an exponential from its rising edge
* (INP - INN = dV: -60 -> +60 -> -1 -> -60 -> +1 -> +60 -> -1 -> -60 -> +1 mV)
irep0 inn 0 {30*iref - 60m/rrep}
irep1 inn 0 exp(0 {120m/rrep} 100n {tau} 10u {tau})
irep2 inn 0 exp(0 {-61m/rrep} 200n {tau} 10u {tau})
irep3 inn 0 exp(0 {-59m/rrep} 300n {tau} 10u {tau})
irep4 inn 0 exp(0 {61m/rrep} 400n {tau} 10u {tau})
irep5 inn 0 exp(0 {59m/rrep} 500n {tau} 10u {tau})
irep6 inn 0 exp(0 {-61m/rrep} 600n {tau} 10u {tau})
irep7 inn 0 exp(0 {-59m/rrep} 700n {tau} 10u {tau})
irep8 inn 0 exp(0 {61m/rrep} 800n {tau} 10u {tau})
vclk clks 0 pulse({vddl} 0 50n 0.2n 0.2n 49.8n 100n)
rclk clks clka 50
xbclk clk clka vddl 0 sg13g2_buf_1
xc inp inn clk out vddl 0 comparator
xbo cmp_out out vddl 0 sg13g2_buf_1
.control
save v(cmp_out) v(inp) v(inn) v(vddl_src) v(xc.o3p) v(xc.o3n)
tran 0.1n 900n
let vd = mean(v(vddl_src))
let vdl = v(xc.o3p) - v(xc.o3n)
let vdin = v(inp) - v(inn)
let want = vector(8)
let want[0] = 1
let want[1] = 0
let want[2] = 0
let want[3] = 1
let want[4] = 1
let want[5] = 0
let want[6] = 0
let want[7] = 1
let nok = 0
let k = 0
while k < 8
  let tr = 195e-9 + 100e-9 * k
  let tl = 150e-9 + 100e-9 * k - 0.3e-9
  meas tran vdec find v(cmp_out) at=$&tr
  meas tran vol find vdl at=$&tl
  meas tran vin find vdin at=$&tl
  let dec = floor(vdec / vd + 0.5)
  let kk = k + 1
  let ex = want[k]
  let volmv = vol * 1e3
  let vinmv = vin * 1e3
  echo "dec$&kk = $&dec"
  echo "vin$&kk = $&vinmv"
  echo "vdl_$&kk = $&volmv"
  if dec = ex
    let nok = nok + 1
  end
  let k = k + 1
end
let mem_ok = 0
if nok = 8
  let mem_ok = 1
end
print mem_ok nok
.endc
.end
