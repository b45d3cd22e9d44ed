* stage1: inductively degenerated npn13G2 cascode, first LNA stage (6 mA at J0 = 0.75 mA/emitter).
* B: CE bases (the ladder's output, protected by esd_half). E: common emitter node; the
* external Le (ind_q12, in lna) goes from E to GND. OUT: collector of the cascode, rppd load.
* LD: the load's top; lna's shunt-peaking inductor runs from VCCA to LD (outside the drawn core),
* so at 60 GHz the load branch rises above its resistance and less of the stage's current is lost
* in it. VB1: bias line (~1.1 V at tt) from bias_dac.
* J0 = 0.75 mA per emitter (f_T ~255 GHz at slow_hot, ~230 at 0.5 mA/emitter), eight emitters.
* Unit resistors (DR-13): every emitter resistor of the core, the master and the replica is the
* 267 ohm rppd unit RE_U (w = 1 um, l = 0.765 um; one per emitter, in parallel copies), every base
* feed the 8 kohm unit RB_U (w = 0.5 um, l = 15.48 um; R_B x emitters = 32 kohm), so the units'
* contact resistance and its temperature coefficient cancel in the core : replica ratio.
.subckt stage1 B E OUT LD VB1 VCCA GND
* --- base feed: 2 x RB_U in parallel = 4 kohm for 8 emitters (R_B x emitters = 32 kohm, DR-5),
*     >= 2 kohm so its noise costs <= 0.15 dB (DR-6)
XRB1 VB1 B GND rppd w=0.5e-6 l=15.48e-6        ; RB_U 8 kohm
XRB2 VB1 B GND rppd w=0.5e-6 l=15.48e-6        ; RB_U
* --- common-emitter core: 4 separate instances (independent mismatch, DR-1), Nx = 2 each,
*     1.5 mA each = 0.75 mA per emitter. 8 emitters; stage two takes 12 for its output P1dB (DR-9)
XQ1 MID B EI1 GND npn13G2 Nx=2
XQ2 MID B EI2 GND npn13G2 Nx=2
XQ3 MID B EI3 GND npn13G2 Nx=2
XQ4 MID B EI4 GND npn13G2 Nx=2
* R_E = 2 x RE_U in parallel = 133 ohm per instance: 0.2 V at 1.5 mA (R_E x Nx = 267 ohm, as the replica)
XRE1A EI1 E GND rppd w=1e-6 l=0.765e-6        ; RE_U 267 ohm
XRE1B EI1 E GND rppd w=1e-6 l=0.765e-6
XRE2A EI2 E GND rppd w=1e-6 l=0.765e-6
XRE2B EI2 E GND rppd w=1e-6 l=0.765e-6
XRE3A EI3 E GND rppd w=1e-6 l=0.765e-6
XRE3B EI3 E GND rppd w=1e-6 l=0.765e-6
XRE4A EI4 E GND rppd w=1e-6 l=0.765e-6
XRE4B EI4 E GND rppd w=1e-6 l=0.765e-6
* C_E: RF MIM across each R_E (bottom plate at E): at 60 GHz the degeneration is Le, not R_E;
*     small plates (DR-11: each plate's substrate part and inductance load E), a partial bypass at 24 GHz
XCE1 EI1 E GND cap_rfcmim w=16.35e-6 l=16.35e-6      ; ~0.2 pF
XCE2 EI2 E GND cap_rfcmim w=16.35e-6 l=16.35e-6
XCE3 EI3 E GND cap_rfcmim w=16.35e-6 l=16.35e-6
XCE4 EI4 E GND cap_rfcmim w=16.35e-6 l=16.35e-6
* --- common-base device: two Nx = 8 (16 emitters, 0.375 mA/emitter). Its V_BC is ~+0.15 V (base
*     1.88 V, collector 1.74 V): at 1 mA/emitter (one Nx = 6) it sat in high injection and the
*     60 GHz gain was 3.7 dB lower. Mismatch does not matter here, two instances for Nx <= 10.
XQC OUT XCB MID GND npn13G2 Nx=8
XQC2 OUT XCB MID GND npn13G2 Nx=8
* --- cascode base: Y = k x VCCA (k = 0.45 at tt with the diode current) plus one V_BE of a
*     diode-connected npn13G2 at about the bleeder's density, so the idle mid-node (EN low,
*     no core current) sits near Y and both devices stay below 1.4 V at 2.625 V (DR-3)
XR1 VCCA Y GND rppd w=1e-6 l=20.365e-6 b=1     ; 10.8 kohm (drawn bent once, = l 42.0 um straight), divider top (0.13 mA): Y 25 mV above the first cut's (DR-16)
XR2 Y GND GND rppd w=1e-6 l=14.5e-6 b=1        ; 7.8 kohm (bent once, = l 30.27 um straight), divider bottom: Y = 1.12 V = 0.45 VCCA at tt
XR3 VCCA XCB GND rppd w=1e-6 l=18.56e-6 b=3     ; 20 kohm (bent three times, = l 78.04 um straight), 28 uA: ~19 uA in the diode, the rest feeds the CB base
XQD XCB XCB Y GND npn13G2 Nx=1                 ; diode: one V_BE at ~19 uA/emitter (CB idle: 0.11 mA / 16 = 7 uA/emitter)
* CB base RF ground (DR-15): eight small RF MIM units, not one plate: each 10 um unit has ~13.5 pH
* (self-resonance ~110 GHz), so the base stays capacitive to 100 GHz (an inductive CB base reads
* as a negative resistance at the mid-node); 1.2 pF in all, 5.5 ohm at 24 GHz
XCX1 XCB GND GND cap_rfcmim w=10e-6 l=10e-6    ; 0.15 pF
XCX2 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX3 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX4 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX5 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX6 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX7 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
XCX8 XCB GND GND cap_rfcmim w=10e-6 l=10e-6
* --- permanent bleeder on the mid-node: ~0.11 mA whenever VCCA is up (DR-3)
XRBL MID GND GND rppd w=1e-6 l=5.425e-6 b=5    ; 10 kohm (bent five times, = l 38.89 um straight)
* --- load: ~130 ohm to LD, ~0.78 V drop at 6 mA (tuned with the equaliser and the peaking inductor)
XRL LD OUT GND rppd w=8e-6 l=3.03e-6        ; 126 ohm
* --- VCCA decoupling beside the load (DR-14): four 20 um RF MIM units hold the load's top at RF
*     ground (~0.2 - j2 ohm at 24 GHz, ~0.2 + j0.6 ohm at 60 GHz with stage two's four); a damped bulk
*     branch, 4 x 2.4 pF in series with 11.7 ohm, takes the Q out of the pin's 0.5 nH against the
*     die's VCCA decoupling: both stages give 4.8 pF undamped and 19.2 pF behind 5.8 ohm, q ~1.4
*     (supply_z). Bulk : undamped ~4 sets how far the damping reaches.
XCV1 VCCA GND GND cap_rfcmim w=20e-6 l=20e-6   ; 0.6 pF RF unit
XCV2 VCCA GND GND cap_rfcmim w=20e-6 l=20e-6
XCV3 VCCA GND GND cap_rfcmim w=20e-6 l=20e-6
XCV4 VCCA GND GND cap_rfcmim w=20e-6 l=20e-6
XRD VCCA VD GND rppd w=20e-6 l=0.63e-6         ; 11.7 ohm damping (contacts 3.5 ohm of it)
XCD1 VD GND GND cap_rfcmim w=40e-6 l=40e-6     ; 2.4 pF bulk
XCD2 VD GND GND cap_rfcmim w=40e-6 l=40e-6
XCD3 VD GND GND cap_rfcmim w=40e-6 l=40e-6
XCD4 VD GND GND cap_rfcmim w=40e-6 l=40e-6
* --- wiring: none here. The cell is drawn (layout/core.py, stage1()); every bench simulates its
*     extraction (signoff/okadualband.toml, [[cell]] stage1), which carries the wiring.
.ends stage1
