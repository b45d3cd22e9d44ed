* noise: noise figure of the whole receive input (ladder + lna) after calibration, from .noise
* The trim search finds the code on this corner's transistors; then .noise from 24 to 60 GHz
* in 1 GHz steps. The source resistor's own noise is switched off and counted at 290 K by hand,
* F = 1 + (input-referred noise of the rest)^2 / (4 k 290 K 50 ohm). The 50 ohm load at RFOUT is
* left noisy (it adds ~0.1 dB: conservative).
* The measurement (.noise and the NF lines) is benches/include/nf_measure.inc.
.include benches/include/bias_harness.inc
.include cells/ladder.spice
.include cells/lna.spice
VS src 0 dc 0 ac 1
RS src rfin 50
RL rfout 0 50
XL rfin b vddl 0 ladder
XA b rfout vb1 vb2 vcca 0 lna
.include benches/include/trim_search.inc
.include benches/include/nf_measure.inc
.end
