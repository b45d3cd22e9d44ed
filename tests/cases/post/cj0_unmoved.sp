* cj0_unmoved: the capacitance lines of benches/esdcap.sp (benches/include/cj0_measure.inc) on
* capacitors that vbic_cjc does not move (a card that ignores the global parameter): the
* junction part cannot be measured, so cj0_ff must print the failing value -99; cterm_ff = 40.
* Plain ngspice, no kit.
.param vbic_cjc = 1
VN1 n1 0 dc 0 ac 1
VN2 n2 0 dc 0 ac 1
CX1 n1 0 15f
CX2 n2 0 25f
.include ../../../benches/include/cj0_measure.inc
.end
