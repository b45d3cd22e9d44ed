* lna: stage one + stage two with their inductors (ind_q12, outside the drawn core).
.subckt lna B RFOUT VB1 VB2 VCCA GND
XS1 B E OUT1 LD1 VB1 VCCA GND stage1
XLE E GND ind_q12 L=5.111e-11                        ; Le: Re(Zin) = w_T Le ~ 110 ohm at the base; the ladder steps 50 ohm up to it,
*                                              so the base current at a given input power is lower: stage one P1dB (DR-9)
XLP OUT1 IN2 ind_q12 L=3.095e-10                    ; Lp: interstage series peaking with C_EQ and stage two's input, lifts 60 GHz (DR-8);
*                                              the resonance moves with C_EQ (MIM wcs / bcs +-10 %): 309.5 pH sits between the MIM
*                                              corners, the 60 GHz gain at slow transistors within ~1.4 dB with either (crossings.toml)
XS2 IN2 RFOUT LD2 VB2 VCCA GND stage2
XLL1 VCCA LD1 ind_q12 L=4.215e-10                   ; stage one's shunt peaking: the load branch rises at 60 GHz (NF and gain at 60 GHz);
*                                              421.5 pH lifts stage one's 60 GHz gain over both MIM corners, so stage two's noise
*                                              counts less: NF_60 at slow transistors with fast passives (crossings.toml)
XLL2 VCCA LD2 ind_q12 L=8.072e-11                   ; stage two's shunt peaking: the output load rises at 60 GHz (gain at 60 GHz)
* estimated wire loads on the nets to the inductors' ports (TopMetal1 4 um wide, ~0.1 fF/um):
CWE E GND 3f                                   ; E: ~30 um from stage one's emitter port to Le
CWO OUT1 GND 3f                                ; OUT1: ~30 um from stage one's output port to Lp
CWI IN2 GND 3f                                 ; IN2: ~30 um from Lp to stage two's input port
CWL1 LD1 GND 3f                                ; LD1: ~30 um from stage one's load port to its peaking inductor
CWL2 LD2 GND 3f                                ; LD2: ~30 um from stage two's load port to its peaking inductor
* the output pad and its feed (the kit's bondpad model is empty), and the bias lines from bias_dac:
CPADO RFOUT GND 20f                            ; RFOUT: pad and ~50 um of TopMetal2 feed, as RFIN's estimate
CWV1 VB1 GND 20f                               ; VB1: ~200 um of Metal3 from bias_dac's tap to stage one
CWV2 VB2 GND 20f                               ; VB2: ~200 um of Metal3 from bias_dac's tap to stage two
.ends lna
