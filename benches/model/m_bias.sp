* model bench, model 3/3: the fitted okadualband_bias at the code that the transistors' trim search
* found (DONE high), and the comparator's decision at it and one code above (DONE low), as the
* search saw them. Template of benches/model_bench.py (@...@ filled in). IREF 100 uA sunk from the
* pin, VDDL at the corner's value. Writes m_bias.dat: I_core (mA) at the code with DONE high, then
* the decision (V) at the code and at the code + 1, DONE low (low, then high, as on the transistors).
.temp @TEMP@
.include @CARD@
vdd vdd 0 @VDDL@
iiref iref 0 100u
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vdn dn 0 0
Nbias d5 d4 d3 d2 d1 d0 dn iref vdd cmp icore biasfit
.control
pre_osdi @OSDI@
@SET_DONE@
op
let ic = v(icore)
set ic_s = "$&ic"
@SET_LOW@
op
let c0 = v(cmp)
set c0_s = "$&c0"
@SET_HIGH@
op
let c1 = v(cmp)
set c1_s = "$&c1"
echo $ic_s $c0_s $c1_s > m_bias.dat
echo "m_bias: done"
.endc
.end
