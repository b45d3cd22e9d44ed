* p1db: input 1 dB compression at 24 GHz and the peak npn13G2 V_CE under a -20 dBm input
* The trim search finds the code on this corner's transistors; then single-tone 24 GHz
* transients, one per input power: a sine from 50 ohm (available power P, EMF amplitude
* sqrt(8 x 50 x P)) into RFIN, 50 ohm at RFOUT. Each run lasts 36 periods (1.5 ns); the output's
* 24 GHz amplitude is the DFT over the last 4 periods (160 steps a period). The steps go to
* p1db.dat (input dBm, output amplitude V); p1db_post.py takes the small-signal gain from the
* lowest step and prints ip1db_dbm, the input power at which the gain has fallen by 1 dB.
* vce_peak_v: the highest instantaneous V_CE of every npn13G2 in the deck (protection diodes,
* both stages with their cascode-bias diodes, the bias_dac's master and replica) over the
* whole -20 dBm run. The measurement is benches/include/p1db_measure.inc.
.include benches/include/bias_harness.inc
.include cells/ladder.spice
.include cells/lna.spice
VS src 0 dc 0 sin(0 0 24e9)
RS src rfin 50
RL rfout 0 50
XL rfin b vddl 0 ladder
XA b rfout vb1 vb2 vcca 0 lna
.include benches/include/trim_search.inc
.include benches/include/p1db_measure.inc
.end
