* dac_curve: the DAC and replica transfer, code 0..63 with DONE low, then 63 with DONE high
* (owner: bias). The harness's drivers and the lna as the vb1/vb2 load; one operating point a
* code. I_DAC = (I_VCCB(code) - I_VCCB(0)) / 2 (the hv mirror doubles it on VCCB),
* I_rep = (VDDL - VREP) / 86.76 (Rrep at tt). Prints unit_ua (I_DAC(63) / 63), dnl_max_lsb (largest
* |step / mean step - 1| of I_DAC), half_lsb (the DONE half unit at code 63, in LSB),
* irep42_ma; writes dac_curve.txt (code, I_DAC, I_rep) for docs/plots/bias_plots.py.
.include benches/include/bias_harness.inc
.include cells/ladder.spice
.include cells/lna.spice
rsrc rfin 0 50
rload rfout 0 50
xl rfin b vddl 0 ladder
xa b rfout vb1 vb2 vcca 0 lna
.control
op
let vl = v(vddl_src)
let ivccb = vector(64)
let irep = vector(64)
set accplot = $curplot
let c = 0
while c < 64
  let b = floor(c/32) - 2*floor(c/64)
  alter vtc5 = b*vl
  let b = floor(c/16) - 2*floor(c/32)
  alter vtc4 = b*vl
  let b = floor(c/8) - 2*floor(c/16)
  alter vtc3 = b*vl
  let b = floor(c/4) - 2*floor(c/8)
  alter vtc2 = b*vl
  let b = floor(c/2) - 2*floor(c/4)
  alter vtc1 = b*vl
  let b = c - 2*floor(c/2)
  alter vtc0 = b*vl
  op
  let ib = -i(vsb)
  let ir = (v(vddl) - v(vrep)) / 86.76
  set opplot = $curplot
  setplot $accplot
  let ivccb[c] = {$opplot}.ib
  let irep[c] = {$opplot}.ir
  destroy $opplot
  let c = c + 1
end
alter vtdone = vl
op
let ibh = -i(vsb)
set opplot = $curplot
setplot $accplot
let idac = (ivccb - ivccb[0]) / 2
let unit = idac[63] / 63
let steps = idac[1,63] - idac[0,62]
let dnl = abs(steps / unit - 1)
let dnl_max_lsb = vecmax(dnl)
let unit_ua = unit * 1e6
let half_lsb = ({$opplot}.ibh - ivccb[63]) / 2 / unit
let irep42_ma = irep[42] * 1e3
print unit_ua dnl_max_lsb half_lsb irep42_ma
setplot new
let code = vector(64)
let i_dac = {$accplot}.idac
let i_rep = {$accplot}.irep
wrdata dac_curve.txt i_dac i_rep
.endc
.end
