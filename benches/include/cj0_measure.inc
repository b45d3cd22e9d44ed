* cj0_measure.inc: the zero-bias capacitance at two nodes and its junction part (measurement
* only; the deck's circuit is its own). Include it after the deck's netlist; it is a .control
* block of its own. The deck drives the two nodes from VN1 and VN2 (dc 0, ac 1, every other
* terminal at 0 V) and takes the junction capacitance from the global parameter vbic_cjc.
*   cterm_ff        all the capacitance at both nodes, from -Im(I) / (2 pi f) at 1 GHz
*   cj0_ff          its junction part: the run at the corner's vbic_cjc less a run at vbic_cjc = 0
*                   (alterparam + reset); -99 when vbic_cjc moves less than 0.1 fF
*   cnojunction_ff  the rest (overlap, collector-substrate)
* Tested by tests/test_measure_cj0.py.
.control
ac lin 1 1e9 1e9
let ct = -imag(i(vn1) + i(vn2)) / (2*pi*1e9) * 1e15
set ct_full = "$&ct"
alterparam vbic_cjc = 0
reset
ac lin 1 1e9 1e9
let cz = -imag(i(vn1) + i(vn2)) / (2*pi*1e9) * 1e15
let cterm_ff = $ct_full
let cj0_ff = $ct_full - cz
let cnojunction_ff = cz
if cj0_ff < 0.1
  echo esdcap: vbic_cjc did not move the capacitance
  let cj0_ff = -99
end
print cterm_ff cj0_ff cnojunction_ff
.endc
