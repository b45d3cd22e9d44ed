* cmp_offset: the comparator alone (owner: bias). INP is fed like VREF (2.6 kohm rppd from a
* VDDL-referred source), INN like VREP (87 ohm, Rrep); the 10 MHz clock passes 50 ohm and a stdcell
* buffer, OUT a stdcell buffer. Periods 1-4: INP - INN = +0.5, -0.5, +0.5, -0.5 mV (1 mV apart);
* then a staircase from -2.0 to +2.0 mV in 0.1 mV steps, one decision a step: the first
* step decided high is the offset (+-0.05 mV). Prints dec1..dec4 (1 = OUT high) and
* cmp_offset_mv (99 when no decision flips).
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
* common mode VREF = VDDL - 0.26 V
vcm cm 0 {vddl - 0.26}
vdif dp cm pwl(
+ 0 0.5m 100.8n 0.5m 101n -0.5m 200.8n -0.5m 201n 0.5m 300.8n 0.5m 301n -0.5m 400.8n -0.5m
+ 401n -2.0m 500.8n -2.0m 501n -1.9m 600.8n -1.9m 601n -1.8m 700.8n -1.8m 701n -1.7m 800.8n -1.7m
+ 801n -1.6m 900.8n -1.6m 901n -1.5m 1000.8n -1.5m 1001n -1.4m 1100.8n -1.4m 1101n -1.3m 1200.8n -1.3m
+ 1201n -1.2m 1300.8n -1.2m 1301n -1.1m 1400.8n -1.1m 1401n -1.0m 1500.8n -1.0m 1501n -0.9m 1600.8n -0.9m
+ 1601n -0.8m 1700.8n -0.8m 1701n -0.7m 1800.8n -0.7m 1801n -0.6m 1900.8n -0.6m 1901n -0.5m 2000.8n -0.5m
+ 2001n -0.4m 2100.8n -0.4m 2101n -0.3m 2200.8n -0.3m 2201n -0.2m 2300.8n -0.2m 2301n -0.1m 2400.8n -0.1m
+ 2401n 0.0m 2500.8n 0.0m 2501n 0.1m 2600.8n 0.1m 2601n 0.2m 2700.8n 0.2m 2701n 0.3m 2800.8n 0.3m
+ 2801n 0.4m 2900.8n 0.4m 2901n 0.5m 3000.8n 0.5m 3001n 0.6m 3100.8n 0.6m 3101n 0.7m 3200.8n 0.7m
+ 3201n 0.8m 3300.8n 0.8m 3301n 0.9m 3400.8n 0.9m 3401n 1.0m 3500.8n 1.0m 3501n 1.1m 3600.8n 1.1m
+ 3601n 1.2m 3700.8n 1.2m 3701n 1.3m 3800.8n 1.3m 3801n 1.4m 3900.8n 1.4m 3901n 1.5m 4000.8n 1.5m
+ 4001n 1.6m 4100.8n 1.6m 4101n 1.7m 4200.8n 1.7m 4201n 1.8m 4300.8n 1.8m 4301n 1.9m 4400.8n 1.9m
+ 4401n 2.0m 4500.8n 2.0m
+ )
xrp dp inp 0 rppd w=2u l=19.82u
xrn cm inn 0 rppd w=2u l=0.40u
vclk clks 0 pulse({vddl} 0 50n 0.2n 0.2n 49.8n 100n)
rclk clks clka 50
xbclk clk clka vddl 0 sg13g2_buf_1
xc inp inn clk out vddl 0 comparator
xbo cmp_out out vddl 0 sg13g2_buf_1
.control
save v(cmp_out) v(inp) v(inn) v(vddl_src) i(vsl)
tran 0.1n 4500n
meas tran vdec1 find v(cmp_out) at=95n
meas tran vdec2 find v(cmp_out) at=195n
meas tran vdec3 find v(cmp_out) at=295n
meas tran vdec4 find v(cmp_out) at=395n
let dec1 = floor(vdec1 / mean(v(vddl_src)) + 0.5)
let dec2 = floor(vdec2 / mean(v(vddl_src)) + 0.5)
let dec3 = floor(vdec3 / mean(v(vddl_src)) + 0.5)
let dec4 = floor(vdec4 / mean(v(vddl_src)) + 0.5)
print dec1 dec2 dec3 dec4
* staircase: step k (k = 0..40, -2.0 + 0.1 k mV) is decided at 450 + 100 k ns; the first rise
* of cmp_out after 400 ns marks the first step decided high; offset = midpoint below it.
let tflip = -1
meas tran tflip when v(cmp_out)=0.6 rise=1 from=400n
if tflip > 0
  let kflip = floor((tflip - 401e-9) / 100e-9)
  let cmp_offset_mv = -2.0 + 0.1*kflip - 0.05
else
  let cmp_offset_mv = 99
end
let i_cmp_ua = -mean(i(vsl)) * 1e6
print cmp_offset_mv i_cmp_ua
.endc
.end
