* stage2: interstage RC equaliser + degenerated npn13G2 cascode driving the 50 ohm port RFOUT.
* IN: stage one's collector (DC ~1.70 V), through lna's Lp. OUT: RFOUT, MIM-coupled. VB2: bias line.
* LD: the load's top; lna's shunt-peaking inductor runs from VCCA to LD (outside the drawn core).
* 9 mA at J0 = 0.75 mA/emitter (12 emitters): the larger stage, for the output P1dB (DR-9).
* Unit resistors as in stage1 (DR-13): R_E from the 267 ohm unit RE_U, the feed from the 8 kohm RB_U.
* Drawn by layout/core.py (build/gds/stage2.gds): the extracted layout carries the wiring
* capacitance now, so this schematic holds the devices only (LVS refuses ideal elements). The
* drawing puts RE_U at l = 0.765 um and RB_U at 15.48 um, both on the kit's 5 nm grid.
.subckt stage2 IN OUT LD VB2 VCCA GND
* --- interstage equaliser (DR-8): series R_EQ || C_EQ, then the MIM coupling C_C into the base.
*     Driven through lna's interstage inductor Lp: C_EQ in series with the base capacitance
*     resonates with Lp above 24 GHz, R_EQ damps it and passes the low frequencies, so the
*     24 GHz gain drops while 60 GHz keeps its gain.
XREQ IN NEQ GND rppd w=2e-6 l=24.44e-6        ; R_EQ 2.3 kohm
XCEQ IN NEQ GND cap_rfcmim w=4.905e-6 l=4.905e-6   ; C_EQ ~46 fF
XCC B2 NEQ GND cap_rfcmim w=35.35e-6 l=35.35e-6      ; C_C 0.6 pF coupling (DC block, 1.7 V -> 1.05 V)
* --- base feed: 3 x RB_U in parallel = 2.667 kohm for 12 emitters (R_B x emitters = 32 kohm)
XRB1 VB2 B2 GND rppd w=0.5e-6 l=15.48e-6      ; RB_U 8 kohm
XRB2 VB2 B2 GND rppd w=0.5e-6 l=15.48e-6
XRB3 VB2 B2 GND rppd w=0.5e-6 l=15.48e-6
* --- common-emitter core: 4 separate instances, Nx = 3 each, 2.25 mA each (0.75 mA/emitter)
XQ1 MID B2 EI1 GND npn13G2 Nx=3
XQ2 MID B2 EI2 GND npn13G2 Nx=3
XQ3 MID B2 EI3 GND npn13G2 Nx=3
XQ4 MID B2 EI4 GND npn13G2 Nx=3
* R_E = 3 x RE_U in parallel = 89 ohm per instance (0.2 V at 2.25 mA), bypassed by C_E from ~32 GHz
* up (R_E C_E corner): the rest of the tilt correction, deeper degeneration at 24 than at 60 GHz
XRE1A EI1 GND GND rppd w=1e-6 l=0.765e-6       ; RE_U 267 ohm
XRE1B EI1 GND GND rppd w=1e-6 l=0.765e-6
XRE1C EI1 GND GND rppd w=1e-6 l=0.765e-6
XRE2A EI2 GND GND rppd w=1e-6 l=0.765e-6
XRE2B EI2 GND GND rppd w=1e-6 l=0.765e-6
XRE2C EI2 GND GND rppd w=1e-6 l=0.765e-6
XRE3A EI3 GND GND rppd w=1e-6 l=0.765e-6
XRE3B EI3 GND GND rppd w=1e-6 l=0.765e-6
XRE3C EI3 GND GND rppd w=1e-6 l=0.765e-6
XRE4A EI4 GND GND rppd w=1e-6 l=0.765e-6
XRE4B EI4 GND GND rppd w=1e-6 l=0.765e-6
XRE4C EI4 GND GND rppd w=1e-6 l=0.765e-6
XCE1 EI1 GND GND cap_rfcmim w=7.46e-6 l=7.46e-6  ; ~55 fF: 1/(2 pi R_E C_E) ~ 32 GHz: deeper degeneration at
*   24 GHz takes back the 24 GHz gain that the larger Lpk1 and Lp add at fast_cold (p1db_24)
XCE2 EI2 GND GND cap_rfcmim w=7.46e-6 l=7.46e-6
XCE3 EI3 GND GND cap_rfcmim w=7.46e-6 l=7.46e-6
XCE4 EI4 GND GND cap_rfcmim w=7.46e-6 l=7.46e-6
* --- common-base device: two Nx = 8 (0.5 mA/emitter), out of high injection at its low V_BC
XQC C2 XCB MID GND npn13G2 Nx=8
XQC2 C2 XCB MID GND npn13G2 Nx=8
* --- cascode base: k x VCCA plus one diode V_BE, as in stage1 (DR-3)
XR1 VCCA Y GND rppd w=1e-6 l=41.0e-6           ; 10.5 kohm: Y ~15 mV above the first cut's, idle CB 1.345 V at fast_cold (DR-16)
XR2 Y GND GND rppd w=1e-6 l=30.27e-6           ; 7.8 kohm
XR3 VCCA XCB GND rppd w=1e-6 l=78.04e-6        ; 20 kohm, 28 uA: ~16 uA in the diode, the rest feeds the CB base
XQD XCB XCB Y GND npn13G2 Nx=1                 ; diode at ~16 uA/emitter, near the CB's idle density
* CB base RF ground (DR-15): eight 10 um RF MIM units (as stage1), capacitive to 100 GHz
XCX1 XCB GND GND cap_rfcmim w=10e-6 l=10e-6    ; 0.15 pF
XCX2 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX3 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX4 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX5 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX6 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX7 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX8 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XRBL MID GND GND rppd w=1e-6 l=38.89e-6        ; 10 kohm bleeder (DR-3)
* --- load, sized with the 50 ohm port: 100 ohm || 50 ohm = 33 ohm at RF, 0.9 V drop at 9 mA;
*     9 mA x 33 ohm = 0.3 V peak at the port sets the output P1dB (DR-9)
XRL LD C2 GND rppd w=10e-6 l=3.13e-6        ; 100 ohm
* --- output block (bottom plate on the port side, which the 50 ohm load holds)
XCO C2 OUT GND cap_rfcmim w=26.72e-6 l=26.72e-6      ; 0.6 pF
* --- VCCA decoupling beside the load (DR-14), as in stage1: four RF units and a damped bulk branch
XCV1 VCCA GND GND cap_rfcmim w=20e-6 l=20e-6   ; 0.6 pF RF unit
XCV2 VCCA GND GND cap_rfcmim w=20e-6 l=20e-6
XCV3 VCCA GND GND cap_rfcmim w=20e-6 l=20e-6
XCV4 VCCA GND GND cap_rfcmim w=20e-6 l=20e-6
XRD VCCA VD GND rppd w=20e-6 l=0.63e-6         ; 11.7 ohm damping (contacts 3.5 ohm of it)
XCD1 VD GND GND cap_rfcmim w=40e-6 l=40e-6     ; 2.4 pF bulk
XCD2 VD GND GND cap_rfcmim w=40e-6 l=40e-6
XCD3 VD GND GND cap_rfcmim w=40e-6 l=40e-6
XCD4 VD GND GND cap_rfcmim w=40e-6 l=40e-6
.ends stage2
