* model bench, transistors 3/3: single-tone 24 GHz compression at the code that tr_sp.sp's trim
* search found on this corner's transistors (set here, DONE high). Template of
* benches/model_bench.py. As benches/p1db.sp: a sine from 50 ohm (available power P, EMF amplitude
* sqrt(8 x 50 ohm x P)) into RFIN, 50 ohm at RFOUT; each step @NPER@ periods, the output's 24 GHz
* amplitude by a DFT over the last 4 (@NSTEP@ steps a period; p1db.sp takes 36 and 160, which costs
* ~2 min a step on the whole path: this deck must stay short in CI). Steps (dBm): @STEPS@.
* Writes tr_comp.dat (input dBm, output amplitude V, pairs on one line).
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include benches/include/bias_harness.inc
.include cells/ladder.spice
.include cells/lna.spice
VS src 0 dc 0 sin(0 0 24e9)
RS src rfin 50
RL rfout 0 50
XL rfin b vddl 0 ladder
XA b rfout vb1 vb2 vcca 0 lna
.control
@SETCODE@
op
let f0 = 24e9
let tper = 1/f0
let tstep = tper/@NSTEP@
let tstop = @NPER@*tper
let tfrom = tstop - 4*tper + tstep/2
set tstep_s = "$&tstep"
set tstop_s = "$&tstop"
set tfrom_s = "$&tfrom"
set steps = ( )
save rfout
foreach pin @STEPS@
  let amp = sqrt(8*50*1e-3*10^($pin/10))
  set amp_s = "$&amp"
  alter @vs[sin] = [ 0 $amp_s 24e9 ]
  tran $tstep_s $tstop_s 0 $tstep_s
  linearize v(rfout)
  let win = time gt $tfrom_s
  let wt = 2*pi*24e9*time
  let re1 = 2*mean(v(rfout)*cos(wt)*win)/mean(win)
  let im1 = 2*mean(v(rfout)*sin(wt)*win)/mean(win)
  let a1 = sqrt(re1^2 + im1^2)
  set a1_s = "$&a1"
  set steps = ( $steps $pin $a1_s )
  destroy all
end
echo $steps > tr_comp.dat
echo "tr_comp: done"
.endc
.end
