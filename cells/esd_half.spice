* esd_half: one half of the split input protection (DR-2, DR-7), with its VDDL decoupling (DR-14).
* npn13G2 base-collector diodes with the emitter tied to the base.
* Lower diode GND -> N: anode (base/emitter) at GND, cathode (collector) at N.
* Upper diode N -> VDDL: anode (base/emitter) at N, cathode (collector) at VDDL, so its
* V_CE = VDDL - V(N) <= 1.26 V in every state (an upper diode to VCCA would reach 1.83 V).
* Each Nx = 8: cjc + cjep = (1.53 + 3.56) fF x 8/4 = 10.2 fF of junction per diode,
* 20.4 fF per half, 40.7 fF for the two halves (spec >= 40 fF at typical; never shrunk).
* The upper diode returns the node's RF current to VDDL, the logic rail: two RF MIM units beside
* it hold VDDL at RF ground here (the rail's pin resonance is damped in bias_dac).
* Drawn by layout/core.py (build/gds/esd_half.gds): the extracted layout carries the wiring
* capacitance now, so this schematic holds the devices only (LVS refuses ideal elements).
.subckt esd_half N VDDL GND
XDL N GND GND GND npn13G2 Nx=8                 ; lower diode: 8 emitters, 10.2 fF junction, substrate to GND
XDU VDDL N N GND npn13G2 Nx=8                  ; upper diode: 8 emitters, 10.2 fF junction, substrate to GND
XCD1 VDDL GND GND cap_rfcmim w=20e-6 l=20e-6   ; 0.6 pF, ~18 pH: 1.2 ohm at 60 GHz, below 4 ohm over 24-60 GHz
XCD2 VDDL GND GND cap_rfcmim w=20e-6 l=20e-6   ; second unit: halves the impedance, the pair sits beside XDU
.ends esd_half
