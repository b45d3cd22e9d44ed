* nf_pad: the NF lines of benches/include/nf_measure.inc on a matched 6 dB T pad at 290 K
* Known answer: a passive two-port whose every resistor is at 290 K has F = 1 / G_A, G_A its
* available gain; for a matched pad that is its loss, so NF = 6.000 dB at 24 and at 60 GHz. The
* circuit runs at 290 K (.temp 16.85); the source is noise.sp's line as it stands. The load is
* noiseless (noisy=0): the noise figure of a two-port does not count its load (the bench's noisy
* load is the bench's choice, not the measurement's). Plain ngspice, no kit.
.temp 16.85
.param loss_db = 6
.param kk = {pow(10, loss_db/20)}
.param rser = {50*(kk-1)/(kk+1)}
.param rsh = {2*50*kk/(kk*kk-1)}
VS src 0 dc 0 ac 1
RS src rfin 50 temp=16.85
R1 rfin m {rser}
R3 m 0 {rsh}
R2 m rfout {rser}
RL rfout 0 50 noisy=0
.include ../../../benches/include/nf_measure.inc
.end
