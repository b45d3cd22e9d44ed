* sparam: S-parameters of the whole receive input (ladder + lna) after calibration
* The bias harness (bias_dac, comparator, supplies, IREF) and the trim search find the code on
* this corner's transistors; the RF ports are then swept 1-100 GHz in 0.5 GHz steps. RFIN is the
* 50 ohm port 1 (DC-coupled, 0 V), RFOUT the 50 ohm port 2. wrs2p writes lna.s2p into the run
* folder; sparam_post.py reads it with scikit-rf and prints s11_24_db s11_60_db gain24_db
* gain60_db k_min (with delta_max) mu_min ripple24_db ripple60_db.
.include benches/include/bias_harness.inc
.include cells/ladder.spice
.include cells/lna.spice
.csparam Rbase=50
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XL rfin b vddl 0 ladder
XA b rfout vb1 vb2 vcca 0 lna
.include benches/include/trim_search.inc
.control
* the calibrated operating point, for the record
op
let core_ma = -i(vsa) * 1e3
let vb1_v = v(vb1)
print core_ma vb1_v
sp lin 199 1e9 100e9
wrs2p lna.s2p
.endc
.end
