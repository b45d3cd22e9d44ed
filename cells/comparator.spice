* comparator: three resistively loaded NMOS preamplifier stages, a StrongARM latch and a NOR SR
* hold, all sg13_lv at VDDL. OUT = 1 when V(INP) > V(INN). The latch evaluates while CLK is low
* (PHI = not CLK), so it decides on the falling CLK edge; while CLK is high the latch resets
* (both outputs high) and the SR pair holds, so OUT holds to the next falling edge.
* Headroom (DR-12): INP = VREF = VDDL - IREF x Rref sits 0.23 V (fast corners, Rref low) to
* 0.29 V (slow) under VDDL, and a pair's drain must stay V_DS,sat (~0.14 V at fast_hot, weak
* inversion) above its source = VREF - V_GS (V_GS ~0.20 V at fast_hot). So a stage's load drop
* is held near 0.2 V (0.22 V at tt, 0.25 V at fast_hot) and its gain to (gm/I) x drop ~ 3..5;
* the offset is won back with area and a third stage, not with gain per stage. V_DS - V_DS,sat
* of every preamp device >= 0.063 V settled and >= 0.036 V over a whole clock period (the
* latch's kick included), at all five corners (bench cmp_vds, schematic).
* Offset (1.2 mV at 3 sigma): input pair 504 um^2, 0.25 mV sigma; stage two 70 um^2, 0.66 mV
* / 4.4 = 0.15 mV; stage three 30 um^2, 1.0 mV / 15 = 0.07 mV; latch 2.9 mV / 41 = 0.07 mV
* (gains of tt); loads < 0.05 mV -> ~0.31 mV sigma expected. Measured (cmp_offset, 16 fixed
* seeds, make cmp-offset, docs/records/cmp_offset.txt): sigma 0.236 mV, 3 sigma 0.71 mV at tt;
* sigma 0.260 mV, 3 sigma 0.78 mV at fast_hot; all 32 runs completed.
* Memory: group delay of the three stages 3.05 ns at tt, 3.3 ns at slow_hot (scratch AC,
* balanced input), so a trial settling with 10 ns from the previous trial's 60 mV overdrive
* is decided right at every corner (cmp_memory, mem_ok = 1).
* Supply current 0.33 mA at tt, 0.41 mA at fast_hot, with the bench's clock and output stdcell
* buffers (cmp_offset, no mismatch): the third stage and the faster first stage cost 70 uA
* over the 0.26 mA of the first cut.
.subckt comparator INP INN CLK OUT VDDL GND

* ---- bias: 75 kohm rppd (w=1u) into a 4u/2u lv diode, 10.9 uA at tt (8.8..13.3 uA over the
* corners: the drop I x R_L follows (VDDL - V_GS)/R_B, R cancels, +13 % at fast_hot); tails
* mirror x14 / x8 / x5 (L = 2u; tail nodes >= 0.53 V against V_DS,sat 0.14..0.23 V: margin
* >= 0.39 V, cmp_vds)
XRB VDDL NB GND rppd w=1u l=288u
XMB NB NB GND GND sg13_lv_nmos w=4u l=2u
XMT1 T1 NB GND GND sg13_lv_nmos w=56u l=2u ng=14
XMT2 T2 NB GND GND sg13_lv_nmos w=32u l=2u ng=8
XMT3 T3 NB GND GND sg13_lv_nmos w=20u l=2u ng=5

* ---- stage one: pair 360u/1.4u (ng=20, 504 um^2: sigma(dVt) 0.25 mV for the pair, the
* offset's main term), 82 uA a side at tt in weak inversion (0.33 uA/sq, gm/I ~28/V at tt);
* its gate charge kicks the 2.6 kohm VREF input by ~0.2 mV of the old sign at a decision
* (cmp_memory, tt). Separate instances so their mismatch is independent.
XM1 O1N INP T1 GND sg13_lv_nmos w=360u l=1.4u ng=20
XM2 O1P INN T1 GND sg13_lv_nmos w=360u l=1.4u ng=20
* loads 2.64 kohm rppd (6u wide: load mismatch x nUt < 0.05 mV): drop 0.22 V at tt, 0.245 V at
* fast_hot, where the pair keeps V_DS 0.203 V against V_DS,sat 0.139 V (cmp_vds, fast_hot);
* gain 4.4 (tt) / 3.9 (fast_hot), tau 1.7 ns into stage two's gates
XRL1 VDDL O1N GND rppd w=6u l=60.5u
XRL2 VDDL O1P GND rppd w=6u l=60.5u

* ---- stage two: pair 70u/1u (ng=10, 70 um^2: 0.66 mV / 4.4 at the input; at 100 um^2 its
* gates slowed stage one to 2.0 ns and cmp_memory's +1 mV trial at slow_cold reached the latch
* with the old sign, -1.2 mV), 47 uA a side; loads 4.25 kohm (drop 0.20 V, ~20 mV under stage
* one's: V_DS >= 0.296 V, margin >= 0.15 V settled, 0.12 V over the period, cmp_vds); gain
* 3.4 (tt) / 3.1 (fast_hot), O2P rises when INP > INN.
XM3 O2P O1N T2 GND sg13_lv_nmos w=70u l=1u ng=10
XM4 O2N O1P T2 GND sg13_lv_nmos w=70u l=1u ng=10
XRL3 VDDL O2P GND rppd w=3u l=49u
XRL4 VDDL O2N GND rppd w=3u l=49u

* ---- stage three: pair 30u/1u (ng=3, 1.0 mV / 15 at the input), 29 uA a side, loads
* 5.85 kohm (drop 0.17 V, 0.03 V under stage two's: V_DS >= 0.32 V, margin >= 0.16 V settled,
* which the latch's kick eats down to 0.036 V at fast_hot for ~1 ns as it fires, cmp_vds);
* gain 2.75 (tt) / 2.47 (fast_hot), total 41 / 30; O3P rises when INP > INN. It drives the
* latch's input pair directly (no filter caps: with 50 fF on each input cmp_memory's +1 mV
* trial at slow_cold reached the latch with 1.3 mV, without them 3.9 mV). Without this stage
* the latch's offset (~9 mV with its first-cut 0.13u devices, 2.9 mV now) / the two stages'
* gain of ~12 at fast_hot would have cost ~0.25 mV sigma.
XM5 O3P O2N T3 GND sg13_lv_nmos w=30u l=1u ng=3
XM6 O3N O2P T3 GND sg13_lv_nmos w=30u l=1u ng=3
XRL5 VDDL O3P GND rppd w=2u l=45u
XRL6 VDDL O3N GND rppd w=2u l=45u

* ---- clock: PHI = not CLK (lv inverter, 1.68u/1.1u to drive the latch tail and resets)
XMCP PHI CLK VDDL VDDL sg13_lv_pmos w=1.68u l=0.13u as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
XMCN PHI CLK GND GND sg13_lv_nmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u

* ---- StrongARM latch: input pair 8u/1u, cross-coupled 4u/0.5u (nmos and pmos), tail 1u/1u on
* PHI, 4u/0.13u reset PMOS on the outputs and the inner nodes. Input-referred offset 2.9 mV
* sigma (scratch deck: the latch alone, 16 seeds, tt); the first cut's latch gave 8.3 mV there
* (11 of 16 seeds within +-15 mV) and a 4x wider copy still 7.2 mV: the kit's mismatch adds
* an absolute dL (2 nm sigma, 1.5 % of 0.13u) that width does not shrink, so the cross-coupled
* devices are 0.5u long. The slow 1u/1u tail lets the input pair integrate before the cross-coupled
* pairs regenerate, and keeps the losing side's common-mode fall from reaching the buffers.
* The side whose input is higher discharges first: LA falls when O3P > O3N (INP > INN).
XM7 PA O3P TL GND sg13_lv_nmos w=8u l=1u
XM8 PB O3N TL GND sg13_lv_nmos w=8u l=1u
XM9 TL PHI GND GND sg13_lv_nmos w=1u l=1u
XM10 LA LB PA GND sg13_lv_nmos w=4u l=0.5u
XM11 LB LA PB GND sg13_lv_nmos w=4u l=0.5u
XM12 LA LB VDDL VDDL sg13_lv_pmos w=4u l=0.5u
XM13 LB LA VDDL VDDL sg13_lv_pmos w=4u l=0.5u
XM14 LA PHI VDDL VDDL sg13_lv_pmos w=4u l=0.13u
XM15 LB PHI VDDL VDDL sg13_lv_pmos w=4u l=0.13u
XM16 PA PHI VDDL VDDL sg13_lv_pmos w=4u l=0.13u
XM17 PB PHI VDDL VDDL sg13_lv_pmos w=4u l=0.13u

* ---- latch buffers: identical inverters on LA and LB, so both latch outputs see the same,
* state-independent load (a NAND SR loaded LA and LB differently with its state, which made a
* >12 mV hysteresis). SA = not LA, SB = not LB: both low in reset, one rises on a decision.
* Skewed low (pmos 0.42u, nmos 1.1u, threshold ~0.4 V): the winning side dips to 0.56 V at
* slow_cold while the latch regenerates; the losing buffer's glitch stays <= 0.04 V (cmp_vds
* scratch copy, balanced input, five corners).
XIAP SA LA VDDL VDDL sg13_lv_pmos w=0.42u l=0.13u
XIAN SA LA GND GND sg13_lv_nmos w=1.1u l=0.13u
XIBP SB LB VDDL VDDL sg13_lv_pmos w=0.42u l=0.13u
XIBN SB LB GND GND sg13_lv_nmos w=1.1u l=0.13u
* ---- SR hold: two NOR2 (series PMOS 1.68u, NMOS 0.55u). QB = NOR(SA, Q), Q = NOR(SB, QB):
* SA high (INP > INN) clears QB and sets Q; both low (reset) holds.
XR1P1 R1 SA VDDL VDDL sg13_lv_pmos w=1.68u l=0.13u as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
XR1P2 QB Q R1 VDDL sg13_lv_pmos w=1.68u l=0.13u as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
XR1N1 QB SA GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XR1N2 QB Q GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XR2P1 R2 SB VDDL VDDL sg13_lv_pmos w=1.68u l=0.13u as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
XR2P2 Q QB R2 VDDL sg13_lv_pmos w=1.68u l=0.13u as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
XR2N1 Q SB GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XR2N2 Q QB GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u

* ---- output: OUT = not QB (= Q), one inverter; a matching inverter on Q keeps both SR nodes
* equally loaded.
XMOP OUT QB VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XMON OUT QB GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XMDP QD Q VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XMDN QD Q GND GND sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u

* ---- estimated wire loads (the comparator is never drawn; Metal1-2 lines ~0.1 fF/um over
* substrate, the devices' own junctions are in their lines): the preamp nodes run along their
* wide pairs, the latch nodes are short
CWI1 INP GND 5f                               ; INP: ~50 um from the IREF pin's node to the 360 um pair
CWI2 INN GND 5f                               ; INN: ~50 um from VREP to the pair
CW1P O1P GND 4f                               ; O1P/O1N: ~40 um along stage one's loads and stage two's gates
CW1N O1N GND 4f
CW2P O2P GND 3f                               ; O2P/O2N: ~30 um
CW2N O2N GND 3f
CW3P O3P GND 2f                               ; O3P/O3N: ~20 um to the latch inputs
CW3N O3N GND 2f
CWT1 T1 GND 3f                                ; tails: ~30 um across each pair
CWT2 T2 GND 2f
CWT3 T3 GND 2f
CWNB NB GND 5f                                ; NB: ~50 um, the bias line to three tails
CWLA LA GND 1f                                ; latch nodes: ~10 um each
CWLB LB GND 1f
CWPH PHI GND 3f                               ; PHI: ~30 um to the latch tail and the resets
.ends comparator
