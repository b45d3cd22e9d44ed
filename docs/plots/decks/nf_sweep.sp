* nf_sweep: noise figure of the whole receive input (ladder + lna) after calibration, 10-80 GHz,
* for the datasheet's NF plot (docs/plots/plot_nf.py, make plot-nf). No row reads it.
* The set-up is benches/noise.sp's: the bias harness and the trim search find the code on this
* corner's transistors, then .noise with the source resistor's own noise switched off and counted
* at 290 K by hand, F = 1 + inoise^2 / (4 k 290 K 50 ohm) (benches/include/nf_measure.inc says
* why the source's temperature is not left to ngspice). Default (sparse) solver: KLU breaks .noise.
* Only the sweep differs: 10-80 GHz in 1 GHz steps (71 points, 24 and 60 GHz on the grid), written
* with wrdata to nf_sweep.txt (frequency in Hz, NF in dB at 290 K) in the run folder; nf24_db and
* nf60_db are printed as the noise bench prints them, 99 when the sweep is not the one asked for.
.include benches/include/bias_harness.inc
.include cells/ladder.spice
.include cells/lna.spice
VS src 0 dc 0 ac 1
RS src rfin 50
RL rfout 0 50
XL rfin b vddl 0 ladder
XA b rfout vb1 vb2 vcca 0 lna
.include benches/include/trim_search.inc
.control
option sparse
alter @rs[noisy] = 0
noise v(rfout) vs lin 71 10e9 80e9
setplot noise1
let nf24_db = 99
let nf60_db = 99
if length(inoise_spectrum) = 71
  let nfv = 10*log10(1 + inoise_spectrum^2 / (4*1.380649e-23*290*50))
  if abs(frequency[14] - 24e9) < 1e6
    let nf24_db = nfv[14]
  end
  if abs(frequency[50] - 60e9) < 1e6
    let nf60_db = nfv[50]
  end
  wrdata nf_sweep.txt nfv
end
print nf24_db nf60_db
.endc
.end
