* ladder: dual-band protection ladder at RFIN (the two-resonance method of "Design of Dual-Band
* ESD Protection for 24-/60-GHz Millimeter-Wave Circuits", section II). Below the series branch's
* resonance (C_B, Ls into the base half and stage one's input) the branch is capacitive and Lsh
* resonates the pad node near 24 GHz; above it the branch is inductive and, in parallel with Lsh,
* resonates the pad capacitance near 60 GHz. Lsh, Ls, C_B and lna's Le were tuned together on the
* whole amplifier (ngspice .sp at tt) for equal worst S11 in 23-25 and 57-63 GHz with the
* reflection minima inside both bands (23.5 and 62.5 GHz at tt), and slow_hot's 60 GHz noise
* figure as a further goal.
.subckt ladder RFIN B VDDL GND
CPAD RFIN GND 20f                               ; estimated wire load: pad and feed (the kit's bondpad model is empty)
XESDP RFIN VDDL GND esd_half                    ; protection half at the pad: 20.4 fF of junction
XLSH RFIN GND ind_q12 L=2.115e-10                    ; Lsh to GND: pad DC at 0 V and ESD path (DR-6); 24 and 60 GHz resonances
XCB NB RFIN GND cap_rfcmim w=6e-05 l=6e-05 ; C_B ~1.8 pF RF MIM DC block (pad 0 V, base ~1.05 V), part of the series
*                                                branch; bottom plate (and its substrate part) on the pad side, where Lsh is
XLS NB B ind_q12 L=1.271e-10                         ; Ls: series branch; series resonance between the bands
XESDB B VDDL GND esd_half                       ; protection half at the base: 20.4 fF of junction
* estimated wire loads (the ladder is never drawn; TopMetal2 5 um wide, ~0.08 fF/um over substrate):
CWP RFIN GND 4f                                 ; RFIN: ~50 um from the pad to Lsh's port, the pad half and C_B
CWN NB GND 2f                                   ; NB: ~25 um from C_B to Ls's port
CWB B GND 3f                                    ; B: ~40 um from Ls's port to the base half and stage one
.ends ladder
