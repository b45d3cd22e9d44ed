* supply_z: the die's supply rails seen through their pins (DR-14). After the trim search on this
* corner's transistors, a 1 A AC current is injected into one die rail at a time (VCCA, VCCB,
* VDDL) with the board sources held and every rail behind its pin model (0.5 nH, 0.5 ohm); the
* rail's voltage is its impedance Z(f), 10 MHz to 100 GHz. Printed per rail: the peak |Z| and
* its frequency, the resonance's quality q = |Z|peak / (2 pi f_peak x 0.5 nH) (an undamped pin
* resonance reads q >> 1; damped, q <= 1.5), and |Z| at 24 and 60 GHz (the rail as an RF ground).
.include benches/include/bias_harness.inc
.include cells/ladder.spice
.include cells/lna.spice
rsrc rfin 0 50
rload rfout 0 50
xl rfin b vddl 0 ladder
xa b rfout vb1 vb2 vcca 0 lna
izvcca 0 vcca dc 0 ac 0
izvccb 0 vccb dc 0 ac 0
izvddl 0 vddl dc 0 ac 0
.include benches/include/trim_search.inc
.control
foreach rail vcca vccb vddl
  alter @iz{$rail}[acmag] = 1
  ac dec 40 1e7 1e11
  let zr = abs(v($rail))
  let zpk = vecmax(zr)
  let ipk = 0
  let i = 0
  while i < length(zr)
    if zr[i] = zpk
      let ipk = i
    end
    let i = i + 1
  end
  let fpk = real(frequency[ipk])
  let q = zpk / (2*pi*fpk*0.5e-9)
  meas ac z24_{$rail}_ohm find zr at=24e9
  meas ac z60_{$rail}_ohm find zr at=60e9
  let zpk_{$rail}_ohm = zpk
  let fpk_{$rail}_ghz = fpk/1e9
  let q_{$rail} = q
  print zpk_{$rail}_ohm fpk_{$rail}_ghz q_{$rail} z24_{$rail}_ohm z60_{$rail}_ohm
  alter @iz{$rail}[acmag] = 0
  destroy $curplot
end
.endc
.end
