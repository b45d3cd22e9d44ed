* nf_shunt_rc: the NF lines of benches/include/nf_measure.inc on a lossy network whose loss
* changes with frequency: a shunt 20 ohm + 0.2 pF at rfin, then 10 ohm in series to rfout, at
* 290 K, into a noiseless 50 ohm load. Known answer, F = 1 / G_A (tests/test_measure_nf.py
* computes G_A from the elements): 3.92 dB at 24 GHz, 6.53 dB at 60 GHz, so the two
* frequencies' figures cannot be swapped unseen. Plain ngspice, no kit.
.temp 16.85
VS src 0 dc 0 ac 1
RS src rfin 50 temp=16.85
RSH rfin m 20
CSH m 0 0.2p
RSER rfin rfout 10
RL rfout 0 50 noisy=0
.include ../../../benches/include/nf_measure.inc
.end
