* cmp_vds: headroom of every preamplifier device of the comparator at the balanced input (DR-12).
* The comparator alone, its inputs fed as in the top (and as in cmp_memory): INP = IREF node,
* Rref = 2 x 1.3 kohm rppd units in series from VDDL with the bench sinking IREF; INN = VREP,
* Rrep = 15 x 1.3 kohm units in parallel from VDDL with the bench sinking 30 IREF, so
* INP = INN = VDDL - IREF x Rref, on the corner's rppd (the input common mode is highest at
* the fast corners, where Rref is low and VDDL high). 10 MHz clock through 50 ohm and a stdcell
* buffer, as in the top.
* Every figure comes from the devices' own operating point in the transient (PSP's vds and
* vdss, read through @ probes), not from .op: the first 350 ns settle, then
*   vds_<dev>, vdsat_<dev>, margin_<dev>   V_DS, V_DS,sat and V_DS - V_DS,sat at 449 ns, the
*                                          settled balanced point (CLK high, latch in reset,
*                                          1 ns before the deciding falling edge at 450 ns);
*   kick_<dev>                             the smallest V_DS - V_DS,sat over 400..500 ns, a reset
*                                          half and a whole evaluation (the latch's gate charge
*                                          pulls stage three's outputs down when it fires);
*   vds_margin_min_v                       the smallest kick_<dev> over all devices (the figure);
*   vds_margin_settled_min_v               the smallest margin_<dev>;
*   settle_uv                              how far stage one's V_DS moved from 349 to 449 ns.
* Devices: XMB (bias diode), XMT1..XMT3 (tails), XM1/XM2, XM3/XM4, XM5/XM6 (the three pairs);
* the loads are rppd resistors. The @ probes name the schematic's devices: run with --schematic
* (signoff renumbers devices of a drawn cell; the comparator is not drawn yet).
.param iref = 100u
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
* Rrep: fifteen 1.3 kohm units in parallel (bias_dac), the replica's current 30 IREF (balance)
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
irep inn 0 {30*iref}
vclk clks 0 pulse({vddl} 0 50n 0.2n 0.2n 49.8n 100n)
rclk clks clka 50
xbclk clk clka vddl 0 sg13g2_buf_1
xc inp inn clk out vddl 0 comparator
xbo cmp_out out vddl 0 sg13g2_buf_1
.control
set devs = ( xmb xmt1 xmt2 xmt3 xm1 xm2 xm3 xm4 xm5 xm6 )
foreach d $devs
  save @n.xc.{$d}.nsg13_lv_nmos[vds] @n.xc.{$d}.nsg13_lv_nmos[vdss]
end
save v(inp) v(inn) v(xc.o1p) v(xc.o2p) v(xc.o3p)
tran 0.1n 500n
let kmin = 10
let smin = 10
foreach d $devs
  let vds = @n.xc.{$d}.nsg13_lv_nmos[vds]
  let marg = vds - @n.xc.{$d}.nsg13_lv_nmos[vdss]
  meas tran vds_$d find vds at=449n
  meas tran vdsat_$d find @n.xc.{$d}.nsg13_lv_nmos[vdss] at=449n
  meas tran margin_$d find marg at=449n
  meas tran kick_$d min marg from=400n to=500n
  if kick_$d < kmin
    let kmin = kick_$d
  end
  if margin_$d < smin
    let smin = margin_$d
  end
end
meas tran vds1_early find @n.xc.xm1.nsg13_lv_nmos[vds] at=349n
meas tran vds1_late find @n.xc.xm1.nsg13_lv_nmos[vds] at=449n
let settle_uv = abs(vds1_late - vds1_early) * 1e6
meas tran vcm_in find v(inp) at=449n
meas tran vo1 find v(xc.o1p) at=449n
meas tran vo2 find v(xc.o2p) at=449n
meas tran vo3 find v(xc.o3p) at=449n
let vds_margin_min_v = kmin
let vds_margin_settled_min_v = smin
print settle_uv vds_margin_settled_min_v vds_margin_min_v
.endc
.end
