* model bench, model 1/2: the fitted okadualband_rx in ngspice, .sp 1-100 GHz (model.s2p) and
* .noise (m_nf.txt) as the transistors' decks run them. Template of benches/model_bench.py
* (@...@ filled in: the compiled model, the fitted .model card, the corner's temperature).
.temp @TEMP@
.include @CARD@
.csparam Rbase=50
* the .sp copy: 50 ohm ports at RFIN and RFOUT
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Nrx rfin rfout 0 rxfit
* the .noise copy: VS behind RS (its own noise off; counted at 290 K by the script), RL noisy
VS src 0 dc 0 ac 1
RS src nin 50
RL nout 0 50
Nrxn nin nout 0 rxfit
.control
pre_osdi @OSDI@
sp lin 100 1e9 100e9
wrs2p model.s2p
option sparse
alter @rs[noisy] = 0
noise v(nout) vs lin @NF_N@ @NF_F1@ @NF_F2@
setplot noise1
wrdata m_nf.txt inoise_spectrum
echo "m_rf: done"
.endc
.end
