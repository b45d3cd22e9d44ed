* model bench, transistors 2/3: .noise of the receive path at the code that tr_sp.sp's trim search
* found on this corner's transistors (set here, DONE high). Template of benches/model_bench.py.
* As benches/noise.sp and nf_measure.inc: VS (ac 1) behind RS = 50 ohm, whose own noise is
* switched off (the script counts the source at 290 K); RL = 50 ohm at RFOUT stays noisy.
* Default (sparse) solver: KLU breaks .noise. Writes tr_nf.txt (frequency, input-referred noise
* density in V/sqrt(Hz)).
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include benches/include/bias_harness.inc
.include cells/ladder.spice
.include cells/lna.spice
VS src 0 dc 0 ac 1
RS src rfin 50
RL rfout 0 50
XL rfin b vddl 0 ladder
XA b rfout vb1 vb2 vcca 0 lna
.control
@SETCODE@
op
let core_ma = -i(vsa) * 1e3
print core_ma
option sparse
alter @rs[noisy] = 0
noise v(rfout) vs lin @NF_N@ @NF_F1@ @NF_F2@
setplot noise1
wrdata tr_nf.txt inoise_spectrum
echo "tr_noise: done"
.endc
.end
