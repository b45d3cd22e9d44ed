* okadualband: dual-band 24/60 GHz receive input, top (parent) cell.
* The ESD ladder and the two-stage LNA carry RFIN to RFOUT; the 6-bit bias DAC with its
* npn13G2 replica, the latch comparator and the SAR search (rtl/sar_cal.sv, run by Icarus
* inside d_cosim) set the bias at enable.
*
* A bench .include's the parents itself (cells/ladder.spice, cells/lna.spice and this
* file); signoff supplies the listed leaf cells and the kit's stdcell netlist for the
* sg13g2_* instances.
*
* Logic pins: every digital signal between the cosimulated SAR and the transistors crosses
* at one of the bridges below, and each such node is driven or received by a kit stdcell
* buffer on VDDL, so the transistors only ever see a CMOS gate's real edges.
* The bridges are referenced to global ground (node 0); GND is tied to it by every bench.

.subckt okadualband RFIN RFOUT VCCA VCCB VDDL GND EN CLK IREF DONE SAT
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* ---- RF path ------------------------------------------------------------------------
xlad   RFIN B VDDL GND ladder
xlna   B RFOUT VB1 VB2 VCCA GND lna

* ---- bias loop (analog) --------------------------------------------------------------
* the DAC's switch inputs come from the d* buffers below; VREP and IREF meet at the
* comparator: OUT = 1 when V(IREF) > V(VREP), i.e. the replica current exceeds the reference
xdac   d5 d4 d3 d2 d1 d0 dn VREP IREF VB1 VB2 VCCB VDDL GND bias_dac
xcmp   IREF VREP clki cmpo VDDL GND comparator

* ---- input pins and comparator output: stdcell receivers ------------------------------
* buf_2 on CLK: it drives the comparator's clock input and the logic's clock
xbclk  clki CLK  VDDL GND sg13g2_buf_2
xben   eni0 EN   VDDL GND sg13g2_buf_1
* the search's enable is EN AND VCCB present (vccb_ok: held while the bias supply ramps)
xvok   eni0 eni VCCB VDDL GND vccb_ok
xbcmp  cmpi cmpo VDDL GND sg13g2_buf_1

* ---- the logic -----------------------------------------------------------------------
* one input vector in[2:0] = {cmp, en, clk} and one output vector
* out[7:0] = {sat, done, code[5:0]}; d_cosim maps an A-device's list to a vector MSB first.
* Threshold at VDDL/2 with no unknown band (an X on the clock would count as an edge);
* the bridges add 20 ps, the model 150 ps (a flop's clock-to-output), the dac_bridge a
* 100 ps ramp into the buffers.
aadc   [cmpi eni clki] [cmp_d en_d clk_d] sar_in
.model sar_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p
asar   [cmp_d en_d clk_d] [sat_d done_d c5_d c4_d c3_d c2_d c1_d c0_d] sar_rtl
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"] delay=150p
adac   [sat_d done_d c5_d c4_d c3_d c2_d c1_d c0_d] [sat_a done_a c5_a c4_a c3_a c2_a c1_a c0_a] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p

* ---- the logic's outputs: stdcell drivers ----------------------------------------------
* to the DAC's switches (buf_1: one gate load each)
xbd5   d5 c5_a   VDDL GND sg13g2_buf_1
xbd4   d4 c4_a   VDDL GND sg13g2_buf_1
xbd3   d3 c3_a   VDDL GND sg13g2_buf_1
xbd2   d2 c2_a   VDDL GND sg13g2_buf_1
xbd1   d1 c1_a   VDDL GND sg13g2_buf_1
xbd0   d0 c0_a   VDDL GND sg13g2_buf_1
xbdn   dn done_a VDDL GND sg13g2_buf_1
* to the pins (buf_2: a pad and the tester's probe)
xbo5   CODE5 c5_a   VDDL GND sg13g2_buf_2
xbo4   CODE4 c4_a   VDDL GND sg13g2_buf_2
xbo3   CODE3 c3_a   VDDL GND sg13g2_buf_2
xbo2   CODE2 c2_a   VDDL GND sg13g2_buf_2
xbo1   CODE1 c1_a   VDDL GND sg13g2_buf_2
xbo0   CODE0 c0_a   VDDL GND sg13g2_buf_2
xbodn  DONE  done_a VDDL GND sg13g2_buf_2
xbosat SAT   sat_a  VDDL GND sg13g2_buf_2

* ---- estimated wire loads on the nets between blocks (Metal2-3, ~0.1 fF/um over substrate); the
* RF nets and the bias lines carry theirs in ladder and lna, the blocks' inner nets in the blocks
cwd5   d5   GND 10f                     ; ~100 um from the buffer row to the DAC's switch column
cwd4   d4   GND 10f
cwd3   d3   GND 10f
cwd2   d2   GND 10f
cwd1   d1   GND 10f
cwd0   d0   GND 10f
cwdn   dn   GND 10f
cwclk  clki GND 15f                     ; ~150 um from the clock buffer to the comparator and the logic
cwcmp  cmpo GND 10f                     ; ~100 um from the comparator to its receiver
cwrep  VREP GND 10f                     ; ~100 um between bias_dac's VREP and the comparator's INN
.ends okadualband
