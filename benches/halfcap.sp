* halfcap: zero-bias junction capacitance of ONE protection half (esd_half, row cj0_half)
* Measured as benches/esdcap.sp measures the pair: every terminal at 0 V, N driven with 1 V
* of AC at 1 GHz (series resistances negligible there). cterm_ff is all the capacitance seen
* at N (junctions, overlap cbco, the lower diode's collector-substrate part and, on the
* extracted netlist, the wiring of N). cj0_ff is the base-collector depletion part only (the
* card's cjc and cjep terms): the difference between a run with the global vbic_cjc at the
* corner's value and one with vbic_cjc = 0 (alterparam + reset); wiring cancels in it.
VN n 0 dc 0 ac 1
VDL vddl 0 dc 0
XH n vddl 0 esd_half
.control
ac lin 1 1e9 1e9
let ct = -imag(i(vn)) / (2*pi*1e9) * 1e15
set ct_full = "$&ct"
alterparam vbic_cjc = 0
reset
ac lin 1 1e9 1e9
let cz = -imag(i(vn)) / (2*pi*1e9) * 1e15
let cterm_ff = $ct_full
let cj0_ff = $ct_full - cz
let cnojunction_ff = cz
if cj0_ff < 0.1
  echo halfcap: vbic_cjc did not move the capacitance
  let cj0_ff = -99
end
print cterm_ff cj0_ff cnojunction_ff
.endc
.end
