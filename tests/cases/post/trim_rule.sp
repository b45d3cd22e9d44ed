* trim_rule: the decision rule of benches/include/trim_search.inc (the bench's own file) on a
* comparator of known decisions. The harness's sources stand under their names (VDDL on
* vddl_src, the code bits vtc5..vtc0, DONE vtdone); the comparator's buffered output cmp_out is a
* behavioural source: until the clock falls (20 ns) it shows the opposite of its decision, after
* it the decision, high (replica above reference) when the trial code is above code_true. So the
* search must read the output at the end of each trial, keep every trial at or below code_true,
* and end at code_true, with the bits and DONE left on the sources. tests/test_measure_trim.py
* runs it for several code_true. Plain ngspice, no kit.
.param code_true = 37
.param vl = 1.2
vsl vddl_src 0 {vl}
vtc5 tc5 0 0
vtc4 tc4 0 0
vtc3 tc3 0 0
vtc2 tc2 0 0
vtc1 tc1 0 0
vtc0 tc0 0 0
vtdone tdone 0 0
* the trial code, read from the bits as the bias_dac's buffers would (VDDL / 2). No braces in
* the B-source expressions: ngspice-45 reads v(a) - {b + c} there as v(a) - b + c.
bcode code 0 v = 32*u(v(tc5)-vl/2) + 16*u(v(tc4)-vl/2) + 8*u(v(tc3)-vl/2) + 4*u(v(tc2)-vl/2)
+ + 2*u(v(tc1)-vl/2) + u(v(tc0)-vl/2)
bdec dec 0 v = u(v(code) - code_true - 0.5)
bcmp cmp_out 0 v = vl * (u(time - 20.5n) * v(dec) + (1 - u(time - 20.5n)) * (1 - v(dec)))
.include ../../../benches/include/trim_search.inc
.control
op
let code_left = 32*(v(tc5) gt 0.6) + 16*(v(tc4) gt 0.6) + 8*(v(tc3) gt 0.6) + 4*(v(tc2) gt 0.6) + 2*(v(tc1) gt 0.6) + (v(tc0) gt 0.6)
let done_left = v(tdone)
print code_left done_left
.endc
.end
