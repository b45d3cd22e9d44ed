* bias_powerup: bias_dac and comparator voltage limits through power-up (owner: bias).
* Run A: VCCB ramps 0 -> {vdd} in 1 us from t = 0, VDDL 0 -> {vddl} in 1 us from t = 3 us, code
* 63 with DONE high. Run B: VDDL first, VCCB at 3 us, code 0 with DONE low. The code and DONE
* buffers take their input from VDDL (run A) or GND (run B) through 1 kohm; the 10 MHz clock runs.
* Prints, over each run: lv_over_a_v / lv_over_b_v = max over the lv-device nodes of
* V(node) - V(VDDL) (limit 0.1 V); vce_max_a_v / vce_max_b_v = max V_CE of the master and
* replica npn13G2 (limit 1.4 V).
.param tb=0 tl=3u hi=1
vsb vccb_src 0 pwl(0 0 {tb} 0 {tb+1u} {vdd})
* supplies through the stated pin model (0.5 nH, 0.5 ohm; DR-14)
.include benches/include/supply_pin.inc
xpvccb vccb_src vccb supply_pin
vsl vddl_src 0 pwl(0 0 {tl} 0 {tl+1u} {vddl})
xpvddl vddl_src vddl supply_pin
itref iref 0 100u
rhi vddl tcr {hi > 0.5 ? 1k : 1e12}
rlo tcr 0 {hi > 0.5 ? 1e12 : 1k}
xbd5 d5 tcr vddl 0 sg13g2_buf_1
xbd4 d4 tcr vddl 0 sg13g2_buf_1
xbd3 d3 tcr vddl 0 sg13g2_buf_1
xbd2 d2 tcr vddl 0 sg13g2_buf_1
xbd1 d1 tcr vddl 0 sg13g2_buf_1
xbd0 d0 tcr vddl 0 sg13g2_buf_1
xbdn done tcr vddl 0 sg13g2_buf_1
vtclk tclk 0 pulse(0 {vddl} 0 0.2n 0.2n 49.8n 100n)
rtclk tclk tclkr 50
xbclk clk_cmp tclkr vddl 0 sg13g2_buf_1
xbias d5 d4 d3 d2 d1 d0 done vrep iref vb1 vb2 vccb vddl 0 bias_dac
xcmp iref vrep clk_cmp cmp_raw vddl 0 comparator
* stages' base current on vb1/vb2 (~30 uA at the calibrated point)
xdl1 vb1 0 0 rppd w=0.5u l=128u
xdl2 vb2 0 0 rppd w=0.5u l=166u
.control
save v(vddl) v(xbias.x) v(xbias.xd) v(xbias.vbn) v(xbias.s5) v(xbias.s0) v(xbias.sh)
+ v(vrep) v(iref) v(xbias.bl) v(xbias.em) v(xbias.er0) v(xbias.er1) v(xbias.er2) v(xbias.er3)
foreach run 1 2
  set tag = a
  if $run = 2
    set tag = b
    alterparam tb=3u
    alterparam tl=0
    alterparam hi=0
    reset
  end
  tran 2n 6u
  let o = vecmax(v(xbias.x) - v(vddl))
  let t = vecmax(v(xbias.xd) - v(vddl))
  if t > o
    let o = t
  end
  let t = vecmax(v(xbias.vbn) - v(vddl))
  if t > o
    let o = t
  end
  let t = vecmax(v(xbias.s5) - v(vddl))
  if t > o
    let o = t
  end
  let t = vecmax(v(xbias.s0) - v(vddl))
  if t > o
    let o = t
  end
  let t = vecmax(v(xbias.sh) - v(vddl))
  if t > o
    let o = t
  end
  let t = vecmax(v(vrep) - v(vddl))
  if t > o
    let o = t
  end
  let t = vecmax(v(iref) - v(vddl))
  if t > o
    let o = t
  end
  let c = vecmax(v(xbias.bl) - v(xbias.em))
  let t = vecmax(v(vrep) - v(xbias.er0))
  if t > c
    let c = t
  end
  let t = vecmax(v(vrep) - v(xbias.er1))
  if t > c
    let c = t
  end
  let t = vecmax(v(vrep) - v(xbias.er2))
  if t > c
    let c = t
  end
  let t = vecmax(v(vrep) - v(xbias.er3))
  if t > c
    let c = t
  end
  let lv_over_{$tag}_v = o
  let vce_max_{$tag}_v = c
  print lv_over_{$tag}_v vce_max_{$tag}_v
end
.endc
.end
