* trim_search.inc: the SAR trim search on this deck's own transistors (owner: bias). Include it
* after bias_harness.inc and the deck's netlist, before the deck's own .control block; it is a
* .control block of its own and runs first. For bit 5 down to 0 it sets the trial code with
* alter on vtc5..vtc0 (DONE low), runs a 40 ns tran in which the clock falls once (20 ns),
* reads the comparator's held, buffered output at the end: high (replica above reference)
* clears the bit, low keeps it. It leaves the sources at the found code with DONE high, prints
* "code = N" and sets the variable trim_code for the deck.
* Its transients integrate with gear at reltol 1e-4: with the trapezoid rule the master npn13G2
* (0.75 mA, self-heating) stopped on "timestep too small" in 2 of 16 mismatch samples (dr1_ratio,
* tt), with gear alone in 1 of 16 at tt and 1 of 16 at slow_hot; the deck's own analyses after the
* search run with the default trapezoid rule and reltol again. The step is capped at 50 ps: with
* ngspice's default cap (the 0.1 ns print step) gear still stopped on "timestep too small" at the
* master in a quiescent circuit (no node moved before the clock edge) at slow_cold and fast_cold
* (trial 56, 3.6 ns) and in 2 of 16 dr1_ratio seeds at tt; 50 ps and 25 ps both ran through.
.control
op
option method=gear reltol=1e-4
let trim_v = v(vddl_src)
set trim_vl = "$&trim_v"
set trim_code = 0
alter vtdone = 0
foreach trim_bit 32 16 8 4 2 1
  let trim_try = $trim_code + $trim_bit
  let trim_b = floor(trim_try/32) - 2*floor(trim_try/64)
  alter vtc5 = trim_b*$trim_vl
  let trim_b = floor(trim_try/16) - 2*floor(trim_try/32)
  alter vtc4 = trim_b*$trim_vl
  let trim_b = floor(trim_try/8) - 2*floor(trim_try/16)
  alter vtc3 = trim_b*$trim_vl
  let trim_b = floor(trim_try/4) - 2*floor(trim_try/8)
  alter vtc2 = trim_b*$trim_vl
  let trim_b = floor(trim_try/2) - 2*floor(trim_try/4)
  alter vtc1 = trim_b*$trim_vl
  let trim_b = trim_try - 2*floor(trim_try/2)
  alter vtc0 = trim_b*$trim_vl
  set trim_trial = "$&trim_try"
  tran 0.1n 40n 0 50p
  let trim_n = length(v(cmp_out))
  let trim_o = v(cmp_out)[trim_n - 1]
  if trim_o < $trim_vl/2
    set trim_code = $trim_trial
    echo "trim: trial $trim_trial kept (replica below reference)"
  else
    echo "trim: trial $trim_trial cleared (replica above reference)"
  end
  destroy $curplot
end
let trim_c = $trim_code
let trim_b = floor(trim_c/32) - 2*floor(trim_c/64)
alter vtc5 = trim_b*$trim_vl
let trim_b = floor(trim_c/16) - 2*floor(trim_c/32)
alter vtc4 = trim_b*$trim_vl
let trim_b = floor(trim_c/8) - 2*floor(trim_c/16)
alter vtc3 = trim_b*$trim_vl
let trim_b = floor(trim_c/4) - 2*floor(trim_c/8)
alter vtc2 = trim_b*$trim_vl
let trim_b = floor(trim_c/2) - 2*floor(trim_c/4)
alter vtc1 = trim_b*$trim_vl
let trim_b = trim_c - 2*floor(trim_c/2)
alter vtc0 = trim_b*$trim_vl
alter vtdone = $trim_vl
option method=trapezoidal reltol=1e-3
echo "code = $trim_code"
.endc
