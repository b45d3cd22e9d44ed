* p1db_measure.inc: the measurement of benches/p1db.sp (the deck's circuit is its own). Include
* it after the deck's netlist and the trim search; it is a .control block of its own.
* The deck provides: VS, a sine source (its amplitude is altered for each step) behind a 50 ohm
* source resistor into rfin, the output node rfout, and the nets of the V_CE probes below.
* For each available input power P (dBm) it sets the EMF amplitude sqrt(8 x 50 ohm x P), runs
* 36 periods of 24 GHz (160 steps a period) and takes the 24 GHz amplitude of v(rfout) by a DFT
* over the last 4 periods; the pairs (P, amplitude) go to p1db.dat on one line, for
* benches/p1db_post.py. vce_peak_v: the highest instantaneous V_CE of every npn13G2 of the deck
* over the whole -20 dBm run. Tested by tests/test_measure_p1db.py.
.control
let f0 = 24e9
let tper = 1/f0
let tstep = tper/160
let tstop = 36*tper
let tfrom = tstop - 4*tper + tstep/2
set tstep_s = "$&tstep"
set tstop_s = "$&tstop"
set tfrom_s = "$&tfrom"
let vce_peak_v = 99
set steps = ( )
save rfin b vddl rfout xa.out1 xa.xs1.mid xa.xs1.ei1 xa.xs1.ei2 xa.xs1.ei3 xa.xs1.ei4 xa.xs1.xcb xa.xs1.y xa.xs2.c2 xa.xs2.mid xa.xs2.ei1 xa.xs2.ei2 xa.xs2.ei3 xa.xs2.ei4 xa.xs2.xcb xa.xs2.y xbias.bl xbias.em vrep xbias.er0 xbias.er1 xbias.er2 xbias.er3
foreach pin -40 -30 -25 -22 -20 -19 -18 -17 -16 -15 -14 -12
  let amp = sqrt(8*50*1e-3*10^($pin/10))
  set amp_s = "$&amp"
  alter @vs[sin] = [ 0 $amp_s 24e9 ]
  tran $tstep_s $tstop_s 0 $tstep_s
  if $pin = -20
*   peak V_CE of every npn13G2 over the whole run
    let vpk = vecmax(v(rfin))
    let vx = vecmax(v(vddl) - v(rfin))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(b))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(vddl) - v(b))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.xs1.mid) - v(xa.xs1.ei1))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.xs1.mid) - v(xa.xs1.ei2))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.xs1.mid) - v(xa.xs1.ei3))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.xs1.mid) - v(xa.xs1.ei4))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.out1) - v(xa.xs1.mid))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.xs1.xcb) - v(xa.xs1.y))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.xs2.mid) - v(xa.xs2.ei1))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.xs2.mid) - v(xa.xs2.ei2))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.xs2.mid) - v(xa.xs2.ei3))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.xs2.mid) - v(xa.xs2.ei4))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.xs2.c2) - v(xa.xs2.mid))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xa.xs2.xcb) - v(xa.xs2.y))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(xbias.bl) - v(xbias.em))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(vrep) - v(xbias.er0))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(vrep) - v(xbias.er1))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(vrep) - v(xbias.er2))
    if vx > vpk
      let vpk = vx
    end
    let vx = vecmax(v(vrep) - v(xbias.er3))
    if vx > vpk
      let vpk = vx
    end
    set vpk_s = "$&vpk"
  end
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
echo $steps > p1db.dat
let vce_peak_v = $vpk_s
print vce_peak_v
.endc
