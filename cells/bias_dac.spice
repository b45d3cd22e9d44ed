* bias_dac: resistor-defined unit current, 6-bit binary current-steering DAC with a DONE
* half-unit, hv PMOS mirror into a degenerated diode-connected master npn13G2 that sets the
* bias line (VB1, VB2), the npn13G2 replica (4 x Nx=1) with Rrep, and Rref.
*   I_DAC = (code + DONE/2) * I_unit,  I_unit = I_R0 / 2  (~18 uA at tt)
*   master: one Nx=1 emitter at J0; replica: 4 emitters -> I_rep = 4 * I_master (same R_E*Nx,
*   same R_B*emitters); balance when I_rep * Rrep = IREF * Rref (Rref/Rrep = 30 -> 3 mA at
*   J0 = 0.75 mA per emitter).
* Voltage rules: every lv terminal sits at or below VDDL (lv switches hang below one hv
* cascode whose gate is VDDL; dump switches return to VDDL); npn13G2 V_CE: master ~0.9 V
* (diode-connected through its own base feed), replica VREP - V_E <= VDDL.
* Settling: bias line ~0.5 kohm (R_E + 1/gm + R_B/beta of the master) x 7.5 pF MIM -> tau ~4 ns.
.subckt bias_dac D5 D4 D3 D2 D1 D0 DONE VREP IREF VB1 VB2 VCCB VDDL GND

* ---- reference unit current: I_R0 = (VCCB - V_GS) / R0 into an lv diode (V_GS ~0.36 V), so
* ~2.14 V lies across R0: supply share of the spread +-6 %, V_GS share ~+-2 %; resistor
* defined, no start-up needed. R0 = 56 kohm rppd (w=1u) -> ~37 uA = 2 units (J0 = 0.75 mA at
* code ~44, tt: trim bench).
XR0 R0T VBN GND rppd w=1u l=217u
* VDDL-present switch: XMS (hv pmos, 4u/0.5u, ~1 kohm on, 25 mV of 2.14 V) feeds R0 only while
* VDDL is up: XMZ (gate VDDL) pulls Z low; with VDDL down the rhigh pull-up (580 kohm, 4 uA when
* VDDL is up) holds Z at VCCB at every point of the VCCB ramp, XMS is off and VBN stays at 0, so
* no lv gate rises above VDDL + 0.1 V when VCCB comes first.
XMS R0T Z VCCB VCCB sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRZ VCCB Z GND rhigh w=0.5u l=180u
XMZ Z VDDL GND GND sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reference diode: two unit devices (separate instances), the same geometry as every unit
XMR1 VBN VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMR2 VBN VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* VBN decoupling against switching kick-back: 1 pF MIM (25.8 um square)
XCVBN VBN GND cap_cmim w=25.8u l=25.8u

* ---- unit current sources: lv nmos W/L = 12u/6u (ng=3), weak inversion (V_GS ~0.36 V at tt), so
* they stay saturated from V_DS ~0.2 V at every corner (3u/6u units lost 10 % at slow_hot at
* V_DS 0.28 V); sigma(I)/I ~1.2 % (Avt 3.9 mV um on 72 um^2, gm/Id ~25), MSB-step DNL ~0.1 LSB
* (1 sigma); 2^k separate instances per bit, no m=.
* bit 0: 1 unit(s) into node S0
XMU0_0 S0 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* bit 1: 2 unit(s) into node S1
XMU1_0 S1 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU1_1 S1 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* bit 2: 4 unit(s) into node S2
XMU2_0 S2 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU2_1 S2 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU2_2 S2 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU2_3 S2 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* bit 3: 8 unit(s) into node S3
XMU3_0 S3 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU3_1 S3 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU3_2 S3 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU3_3 S3 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU3_4 S3 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU3_5 S3 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU3_6 S3 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU3_7 S3 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* bit 4: 16 unit(s) into node S4
XMU4_0 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_1 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_2 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_3 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_4 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_5 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_6 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_7 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_8 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_9 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_10 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_11 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_12 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_13 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_14 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU4_15 S4 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* bit 5: 32 unit(s) into node S5
XMU5_0 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_1 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_2 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_3 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_4 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_5 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_6 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_7 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_8 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_9 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_10 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_11 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_12 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_13 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_14 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_15 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_16 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_17 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_18 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_19 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_20 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_21 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_22 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_23 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_24 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_25 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_26 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_27 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_28 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_29 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_30 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMU5_31 S5 VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* half unit (DR-4): two unit devices in series (L doubled), switched on by DONE
XMUH1 SH VBN SHM GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMUH2 SHM VBN GND GND sg13_lv_nmos w=12u l=6u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* ---- steering switches: lv nmos, gate = D (to the output node X) or its complement (to the
* dump node XD), W = 2^k x 0.55u so every bit sees the same drop (~30 mV at Vgs ~0.7 V).
* Both switch drains stay <= VDDL: X = VDDL - V_GS(cascode), XD = VDDL - V_GS(dump diode).
XSO0 X D0 S0 GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XSD0 XD DB0 S0 GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XSO1 X D1 S1 GND sg13_lv_nmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XSD1 XD DB1 S1 GND sg13_lv_nmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XSO2 X D2 S2 GND sg13_lv_nmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XSD2 XD DB2 S2 GND sg13_lv_nmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XSO3 X D3 S3 GND sg13_lv_nmos w=4.4u l=0.13u as=1.496p ad=1.496p ps=9.48u pd=9.48u
XSD3 XD DB3 S3 GND sg13_lv_nmos w=4.4u l=0.13u as=1.496p ad=1.496p ps=9.48u pd=9.48u
XSO4 X D4 S4 GND sg13_lv_nmos w=8.8u l=0.13u as=2.992p ad=2.992p ps=18.28u pd=18.28u
XSD4 XD DB4 S4 GND sg13_lv_nmos w=8.8u l=0.13u as=2.992p ad=2.992p ps=18.28u pd=18.28u
XSO5 X D5 S5 GND sg13_lv_nmos w=17.6u l=0.13u as=5.984p ad=5.984p ps=35.88u pd=35.88u
XSD5 XD DB5 S5 GND sg13_lv_nmos w=17.6u l=0.13u as=5.984p ad=5.984p ps=35.88u pd=35.88u
XSOH X DONE SH GND sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSDH XD DONEB SH GND sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* complements: one lv inverter per bit (stdcell-like sizes, 0.84u/0.55u), on VDDL
XIP0 DB0 D0 VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XIN0 DB0 D0 GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XIP1 DB1 D1 VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XIN1 DB1 D1 GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XIP2 DB2 D2 VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XIN2 DB2 D2 GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XIP3 DB3 D3 VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XIN3 DB3 D3 GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XIP4 DB4 D4 VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XIN4 DB4 D4 GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XIP5 DB5 D5 VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XIN5 DB5 D5 GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XIP6 DONEB DONE VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XIN6 DONEB DONE GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u

* ---- one shared hv cascode: gate at VDDL, so X <= VDDL - V_GS and the lv switches never see
* the mirror node (~1.2-1.5 V); 300u/0.45u keeps the units saturated up to full scale (1.2 mA):
* dac_curve's largest step error 0.06 LSB at slow_cold, 0.04 at fast_hot.
XMC PD VDDL X GND sg13_hv_nmos w=300u l=0.45u ng=15 as=60p ad=60p ps=326u pd=326u
* ---- dump: a diode-connected hv nmos of the cascode's size from VDDL, so XD ~ X and a unit's
* drain moves little when its bit steers (less kick into VBN, faster settling).
XMCD VDDL VDDL XD GND sg13_hv_nmos w=300u l=0.45u ng=15 as=60p ad=60p ps=326u pd=326u
* ---- hv PMOS 1:1 mirror from VCCB into the bias line: 200u/1u, V_SG ~1.15 V at 0.8 mA so the
* diode node stays >= 1.2 V at slow_cold (cascode in saturation); output V_SD ~1.4 V.
XMPD PD PD VCCB VCCB sg13_hv_pmos w=200u l=1u ng=9 as=41.33p ad=41.33p ps=225.9u pd=225.9u
XMPO BL PD VCCB VCCB sg13_hv_pmos w=200u l=1u ng=9 as=41.33p ad=41.33p ps=225.9u pd=225.9u

* ---- unit resistors (DR-13): every emitter resistor of the master, the replica and the stages is
* the 267 ohm rppd unit RE_U (w=1u l=0.765u, one per emitter), every base feed the 8 kohm unit RB_U
* (w=0.5u l=15.48u; 4 in series = 32 kohm per emitter here, 2 and 3 in parallel in the stages),
* every bias-line tap the 80 ohm unit TAP_U (w=4u l=0.964u): one w and l a family, so the units'
* contact resistance (35 ohm um an end, its own temperature coefficient) cancels in the ratios.
* ---- master: one npn13G2 Nx=1 at J0 = 0.75 mA, diode-connected through its own 32 kohm base
* feed (R_B x emitters = 32 kohm), R_E = 267 ohm (0.2 V): V_BL ~1.1 V, V_CE = V_BE + I_B R_B ~0.9 V.
XQM BL BM EM GND npn13G2 Nx=1
XRBM1 BL BM1 GND rppd w=0.5u l=15.48u           ; RB_U, 4 in series: 32 kohm
XRBM2 BM1 BM2 GND rppd w=0.5u l=15.48u
XRBM3 BM2 BM3 GND rppd w=0.5u l=15.48u
XRBM4 BM3 BM GND rppd w=0.5u l=15.48u
XREM EM GND GND rppd w=1u l=0.765u              ; RE_U 267 ohm
* bias line decoupling, 2.5 pF MIM (40.8 um square, 2.6 ohm at 24 GHz; 3 x 2.5 pF settled the
* first cut's replica in <= 33 ns at the slow corners, 3 x 4 pF took 44.5 ns; with the re-cut and
* the extracted stages dac_settle reads 62.7 / 70.7 / 76.4 ns at tt / slow_hot / slow_cold against
* the 45 ns budget: listed in signoff/pending). Each tap leaves the
* line through its own rppd with equal R x emitters (320 ohm emitter) and, for VB1/VB2, its own
* 2.5 pF MIM: the stages' feeds are isolated at RF and every tap drops the same (< 0.5 mV).
XCBL BL GND cap_cmim w=40.8u l=40.8u
* VB1 tap, stage one (8 emitters): 40 ohm
XRV1A BL VB1 GND rppd w=4u l=0.964u            ; 2 x TAP_U in parallel: 40 ohm
XRV1B BL VB1 GND rppd w=4u l=0.964u
XCV1 VB1 GND cap_cmim w=40.8u l=40.8u
* VB2 tap, stage two (12 emitters): 26.7 ohm
XRV2A BL VB2 GND rppd w=4u l=0.964u            ; 3 x TAP_U in parallel: 26.7 ohm
XRV2B BL VB2 GND rppd w=4u l=0.964u
XRV2C BL VB2 GND rppd w=4u l=0.964u
XCV2 VB2 GND cap_cmim w=40.8u l=40.8u
* replica tap (4 emitters): 80 ohm
XRVR BL BLR GND rppd w=4u l=0.964u             ; 1 x TAP_U: 80 ohm

* ---- replica: 4 separate npn13G2 Nx=1 (DR-1), each R_E = RE_U and a 4 x RB_U feed from the
* replica tap BLR, the same density rule as the core; collectors on VREP.
XQR0 VREP BR0 ER0 GND npn13G2 Nx=1
XRBR0A BLR BR0A GND rppd w=0.5u l=15.48u       ; RB_U, 4 in series: 32 kohm
XRBR0B BR0A BR0B GND rppd w=0.5u l=15.48u
XRBR0C BR0B BR0C GND rppd w=0.5u l=15.48u
XRBR0D BR0C BR0 GND rppd w=0.5u l=15.48u
XRER0 ER0 GND GND rppd w=1u l=0.765u            ; RE_U 267 ohm
XQR1 VREP BR1 ER1 GND npn13G2 Nx=1
XRBR1A BLR BR1A GND rppd w=0.5u l=15.48u       ; RB_U, 4 in series: 32 kohm
XRBR1B BR1A BR1B GND rppd w=0.5u l=15.48u
XRBR1C BR1B BR1C GND rppd w=0.5u l=15.48u
XRBR1D BR1C BR1 GND rppd w=0.5u l=15.48u
XRER1 ER1 GND GND rppd w=1u l=0.765u            ; RE_U 267 ohm
XQR2 VREP BR2 ER2 GND npn13G2 Nx=1
XRBR2A BLR BR2A GND rppd w=0.5u l=15.48u       ; RB_U, 4 in series: 32 kohm
XRBR2B BR2A BR2B GND rppd w=0.5u l=15.48u
XRBR2C BR2B BR2C GND rppd w=0.5u l=15.48u
XRBR2D BR2C BR2 GND rppd w=0.5u l=15.48u
XRER2 ER2 GND GND rppd w=1u l=0.765u            ; RE_U 267 ohm
XQR3 VREP BR3 ER3 GND npn13G2 Nx=1
XRBR3A BLR BR3A GND rppd w=0.5u l=15.48u       ; RB_U, 4 in series: 32 kohm
XRBR3B BR3A BR3B GND rppd w=0.5u l=15.48u
XRBR3C BR3B BR3C GND rppd w=0.5u l=15.48u
XRBR3D BR3C BR3 GND rppd w=0.5u l=15.48u
XRER3 ER3 GND GND rppd w=1u l=0.765u            ; RE_U 267 ohm

* ---- Rrep and Rref: seventeen identical rppd units of 1.3 kohm (w=2u), common centroid in one row:
*   dummy | P1 .. P7 | F1 | P8 | F2 | P9 .. P15 | dummy
* Rrep = P1..P15 in parallel (86.7 ohm, 0.2 mA per unit), Rref = F1 + F2 in series (2.6 kohm);
* Rref/Rrep = 30 from the unit ratio alone, so sheet and contact spreads cancel.
XRP1 VDDL VREP GND rppd w=2u l=9.789u
XRP2 VDDL VREP GND rppd w=2u l=9.789u
XRP3 VDDL VREP GND rppd w=2u l=9.789u
XRP4 VDDL VREP GND rppd w=2u l=9.789u
XRP5 VDDL VREP GND rppd w=2u l=9.789u
XRP6 VDDL VREP GND rppd w=2u l=9.789u
XRP7 VDDL VREP GND rppd w=2u l=9.789u
XRP8 VDDL VREP GND rppd w=2u l=9.789u
XRP9 VDDL VREP GND rppd w=2u l=9.789u
XRP10 VDDL VREP GND rppd w=2u l=9.789u
XRP11 VDDL VREP GND rppd w=2u l=9.789u
XRP12 VDDL VREP GND rppd w=2u l=9.789u
XRP13 VDDL VREP GND rppd w=2u l=9.789u
XRP14 VDDL VREP GND rppd w=2u l=9.789u
XRP15 VDDL VREP GND rppd w=2u l=9.789u
XRF1 VDDL RFM GND rppd w=2u l=9.789u
XRF2 RFM IREF GND rppd w=2u l=9.789u

* ---- supply decoupling (DR-14). VCCB, the mirror's rail: one undamped 0.6 pF RF unit and a damped
* bulk branch, 2 x 2.4 pF in series with 11.8 ohm, q ~1.2 against the pin's 0.5 nH (supply_z).
* VDDL, the logic rail, which also returns the upper protection diodes (their 2 x 1.2 pF of RF
* units sit in esd_half): the die's damped VDDL bulk is here, 6 x 2.4 pF in series with 6.6 ohm
* (bulk : undamped ~6), q ~1.3, beside the replica and the comparator.
XDBR VCCB DBV GND rppd w=20u l=0.64u             ; 11.8 ohm damping (contacts 3.5 ohm of it)
XDBC1 DBV GND GND cap_rfcmim w=40u l=40u         ; 2.4 pF bulk
XDBC2 DBV GND GND cap_rfcmim w=40u l=40u
XDBU1 VCCB GND GND cap_rfcmim w=20u l=20u        ; 0.6 pF RF unit
XDLR VDDL DLV GND rppd w=40u l=0.746u            ; 6.6 ohm damping
XDLC1 DLV GND GND cap_rfcmim w=40u l=40u         ; 2.4 pF bulk
XDLC2 DLV GND GND cap_rfcmim w=40u l=40u
XDLC3 DLV GND GND cap_rfcmim w=40u l=40u
XDLC4 DLV GND GND cap_rfcmim w=40u l=40u
XDLC5 DLV GND GND cap_rfcmim w=40u l=40u
XDLC6 DLV GND GND cap_rfcmim w=40u l=40u

* ---- estimated wire loads (bias_dac is never drawn; Metal2-3 lines ~0.1 fF/um over substrate,
* MOS drains' own junctions are in the device lines)
CWX X GND 15f                                   ; X: ~150 um, the cascode source to 7 switch pairs
CWXD XD GND 15f                                 ; XD: ~150 um, the dump diode to 7 switch pairs
CWS5 S5 GND 30f                                 ; S5: ~300 um along 32 unit drains
CWS4 S4 GND 15f                                 ; S4: ~150 um along 16 units
CWS3 S3 GND 8f                                  ; S3: ~80 um along 8 units
CWS2 S2 GND 4f                                  ; S2: ~40 um
CWS1 S1 GND 2f                                  ; S1: ~20 um
CWS0 S0 GND 2f                                  ; S0: ~20 um
CWVBN VBN GND 60f                               ; VBN: ~600 um, the gate line of 66 unit devices
CWPD PD GND 10f                                 ; PD: ~100 um, the mirror's gate line
CWBL BL GND 10f                                 ; BL: ~100 um, the bias line to the master and the taps
CWBLR BLR GND 5f                                ; BLR: ~50 um, the replica tap to four feeds
CWREP VREP GND 10f                              ; VREP: ~100 um, four collectors, fifteen Rrep units, the comparator
CWREF IREF GND 10f                              ; IREF: ~100 um, Rref to the pin and the comparator
.ends bias_dac
