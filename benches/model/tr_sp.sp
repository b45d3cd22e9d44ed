* model bench, transistors 1/3: the trim search, the calibrated operating point, .sp 1-100 GHz and
* the DAC's transfer. Template of benches/model_bench.py, which writes it into $SIGNOFF_DIR with
* the corner's header, the listed cells and the kit's stdcells (@...@ filled in).
* The RF path as benches/sparam.sp: the bias harness and the trim search on this corner's
* transistors, then .sp 1-100 GHz in 1 GHz steps (tr.s2p; sparam.sp's 0.5 GHz costs ~35 s more).
* Then the transfer as tests/cases/dac_curve.sp: DONE low, the codes @CODES@, one operating
* point a code, then the last with DONE high (tr_dac.txt, a row each: I_VCCA, the drop across
* Rrep, the drop across Rref).
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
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
op
let core_ma = -i(vsa) * 1e3
print core_ma
sp lin 100 1e9 100e9
wrs2p tr.s2p
* ---- the DAC's transfer, DONE low, at @NCODES@ codes (one operating point each, ~4 s on the whole
* path: the straight lines of the model need no more), then the last code with DONE high
alter vtdone = 0
op
let vl = v(vddl_src)
set accplot = $curplot
let icore = vector(@NROWS@)
let drep = vector(@NROWS@)
let dref = vector(@NROWS@)
let k = 0
foreach c @CODES@
  let b = floor($c/32) - 2*floor($c/64)
  alter vtc5 = b*vl
  let b = floor($c/16) - 2*floor($c/32)
  alter vtc4 = b*vl
  let b = floor($c/8) - 2*floor($c/16)
  alter vtc3 = b*vl
  let b = floor($c/4) - 2*floor($c/8)
  alter vtc2 = b*vl
  let b = floor($c/2) - 2*floor($c/4)
  alter vtc1 = b*vl
  let b = $c - 2*floor($c/2)
  alter vtc0 = b*vl
  op
  let ic = -i(vsa)
  let dp = v(vddl) - v(vrep)
  let df = v(vddl) - v(iref)
  set opplot = $curplot
  setplot $accplot
  let icore[k] = {$opplot}.ic
  let drep[k] = {$opplot}.dp
  let dref[k] = {$opplot}.df
  destroy $opplot
  let k = k + 1
end
alter vtdone = vl
op
let ic = -i(vsa)
let dp = v(vddl) - v(vrep)
let df = v(vddl) - v(iref)
set opplot = $curplot
setplot $accplot
let icore[k] = {$opplot}.ic
let drep[k] = {$opplot}.dp
let dref[k] = {$opplot}.df
* into a plot of their own (an op plot's scale is not the rows' index)
setplot new
let icore_w = {$accplot}.icore
let drep_w = {$accplot}.drep
let dref_w = {$accplot}.dref
wrdata tr_dac.txt icore_w drep_w dref_w
echo "tr_sp: done"
.endc
.end
