* loop.inc: the bench around the top cell okadualband shared by cal, chain and the logic's
* own tests (tests/cases/). The including deck sets, before this file:
*   t_vl, t_vc     start of the VDDL and of the VCCA/VCCB ramps (s); tr_sup: ramp time
*   t_clk, t_en    first clock edge and EN's rising edge (s)
*   iref           the current the bench sinks from IREF (A); 0 leaves IREF open
* and drives RFIN itself (node rfin, through its own 50 ohm).

* K, a constant of the design: the target I_VCCA = K x IREF = 20 emitters x 0.75 mA + the VCCA
* bleeders and cascode-bias dividers (0.543 mA, icore_standby_ma of cal at tt with EN low), over
* IREF = 100 uA. The posts read it from the deck as it ran (run.sp).
.param K = 155.43

.include cells/ladder.spice
.include cells/lna.spice
.include cells/okadualband.spice

* ---- supplies: real ramps from the board, each through the stated pin model (0.5 nH and 0.5 ohm,
* benches/include/supply_pin.inc; DR-14) onto the die's rail; currents are read from the
* V sources (i(vvcca) is the core current)
.include benches/include/supply_pin.inc
vvcca vcca_s 0 pwl(0 0 {t_vc} 0 {t_vc+tr_sup} {vdd})
xpvcca vcca_s vcca supply_pin
vvccb vccb_s 0 pwl(0 0 {t_vc} 0 {t_vc+tr_sup} {vdd})
xpvccb vccb_s vccb supply_pin
vvddl vddl_s 0 pwl(0 0 {t_vl} 0 {t_vl+tr_sup} {vddl})
xpvddl vddl_s vddl supply_pin

* ---- clock: 10 MHz, 0.5 ns edges, 50 ohm source; EN: 1 ns edge, 50 ohm source
vclk clk_s 0 pulse(0 {vddl} {t_clk} 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 50
* EN cannot rise faster than the rail that drives it: tied to VDDL (t_en = t_vl) it follows VDDL's ramp
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+max(1n, t_vl+tr_sup-t_en)} {vddl})
ren en_s en 50

* ---- reference: the bench sinks IREF from the pin; a real sink has no compliance below
* its rail, so it comes up with VDDL
iiref iref 0 pwl(0 0 {t_vl} 0 {t_vl+tr_sup} {iref})

* ---- the device under test; GND is the bench ground
xdut rfin rfout vcca vccb vddl 0 en clk iref done sat code5 code4 code3 code2 code1 code0
+ okadualband

* ---- loads: RFOUT into 50 ohm; each logic output pin into a 100 fF probe
rout rfout 0 50
cdone done 0 100f
csat  sat  0 100f
cc5 code5 0 100f
cc4 code4 0 100f
cc3 code3 0 100f
cc2 code2 0 100f
cc1 code1 0 100f
cc0 code0 0 100f
