* model bench, model 2/2: the fitted okadualband_rx in transients at @F0@ Hz: single tones stepping
* the input power (as the transistors' compression deck: 36 periods, DFT over the last 4), then two
* tones at @F0@ -/+ 100 MHz at @PTT@ dBm each (2 ns to settle, DFT over the next 10 ns, an
* integer number of periods of every tone and product). Template of benches/model_bench.py.
* Writes m_comp.dat (input dBm, output amplitude V) and m_tt.dat (per level: P a tone, the
* amplitudes at f1, f2, 2f1-f2, 2f2-f1).
.temp @TEMP@
.include @CARD@
VS1 s1 0 dc 0 sin(0 0 @F0@)
VS2 s2 s1 dc 0 sin(0 0 @F0@)
RS s2 rfin 50
RL rfout 0 50
Nrx rfin rfout 0 rxfit
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
pre_osdi @OSDI@
let tper = 1/@F0@
let tstep = tper/160
let tstop = 36*tper
let tfrom = tstop - 4*tper + tstep/2
set tstep_s = "$&tstep"
set tstop_s = "$&tstop"
set tfrom_s = "$&tfrom"
set steps = ( )
foreach pin @STEPS@
  let amp = sqrt(8*50*1e-3*10^($pin/10))
  set amp_s = "$&amp"
  alter @vs1[sin] = [ 0 $amp_s @F0@ ]
  tran $tstep_s $tstop_s 0 $tstep_s
  linearize v(rfout)
  let win = time gt $tfrom_s
  let wt = 2*pi*@F0@*time
  let re1 = 2*mean(v(rfout)*cos(wt)*win)/mean(win)
  let im1 = 2*mean(v(rfout)*sin(wt)*win)/mean(win)
  let a1 = sqrt(re1^2 + im1^2)
  set a1_s = "$&a1"
  set steps = ( $steps $pin $a1_s )
  destroy all
end
echo $steps > m_comp.dat
* ---- two tones (frequencies written in by the script: every vector goes with destroy all)
set tt = ( )
foreach ptt @PTT@
  let amp = sqrt(8*50*1e-3*10^($ptt/10))
  set amp_s = "$&amp"
  alter @vs1[sin] = [ 0 $amp_s @F1@ ]
  alter @vs2[sin] = [ 0 $amp_s @F2@ ]
  tran @TT_STEP@ 12n 0 @TT_STEP@
  linearize v(rfout)
  let win = time gt 2n
  set tt = ( $tt $ptt )
  foreach fx @F1@ @F2@ @FLO@ @FHI@
    let wt = 2*pi*$fx*time
    let re1 = 2*mean(v(rfout)*cos(wt)*win)/mean(win)
    let im1 = 2*mean(v(rfout)*sin(wt)*win)/mean(win)
    let ax = sqrt(re1^2 + im1^2)
    set ax_s = "$&ax"
    set tt = ( $tt $ax_s )
  end
  destroy all
end
echo $tt > m_tt.dat
echo "m_lin: done"
.endc
.end
