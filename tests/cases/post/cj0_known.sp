* cj0_known: the capacitance lines of benches/esdcap.sp (benches/include/cj0_measure.inc) on
* capacitors of known value. The junction part scales with the global vbic_cjc, as the kit's
* cjc and cjep terms do; the rest does not. Known answer: cterm_ff = 21 + 7 + 26 + 5 = 59,
* cj0_ff = 21 + 26 = 47 (each node's junction part unequal, so a node left out is seen),
* cnojunction_ff = 12. Plain ngspice, no kit.
.param vbic_cjc = 1
VN1 n1 0 dc 0 ac 1
VN2 n2 0 dc 0 ac 1
CJ1 n1 0 {21f*vbic_cjc}
CX1 n1 0 7f
CJ2 n2 0 {26f*vbic_cjc}
CX2 n2 0 5f
.include ../../../benches/include/cj0_measure.inc
.end
