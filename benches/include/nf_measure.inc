* nf_measure.inc: the noise figure at 24 and 60 GHz from .noise (measurement only; the deck's
* circuit is its own). Include it after the deck's netlist (and the trim search); it is a
* .control block of its own. The deck provides: VS, the AC source, in series with RS, the 50 ohm
* source resistor, and the output node rfout with its load.
* The source's own noise is switched off (noisy = 0) and put back at 290 K by hand:
*   F = 1 + inoise^2 / (4 k 290 K 50 ohm),
* inoise being the noise of the rest of the deck referred to VS. (ngspice-45 gives a resistor
* with an instance temp=T the noise of T + TNOM in kelvin, 317 K for temp=16.85 at the
* default TNOM of 27 C, whatever the circuit's temperature; so the source's temperature is
* not left to the simulator.) Printed as nf24_db and nf60_db, 99 when the sweep is not the
* one asked for. Default (sparse) solver: KLU breaks .noise. Tested by tests/test_measure_nf.py.
.control
option sparse
alter @rs[noisy] = 0
noise v(rfout) vs lin 37 24e9 60e9
* the first .noise of the run: noise1 holds the spectra, noise2 the integrated noise
setplot noise1
let nf24_db = 99
let nf60_db = 99
if length(inoise_spectrum) = 37
  let nfv = 10*log10(1 + inoise_spectrum^2 / (4*1.380649e-23*290*50))
  if abs(frequency[0] - 24e9) < 1e6
    let nf24_db = nfv[0]
  end
  if abs(frequency[36] - 60e9) < 1e6
    let nf60_db = nfv[36]
  end
end
print nf24_db nf60_db
.endc
