* esdcap: zero-bias junction capacitance of the input protection (DR-7)
* Both esd_half cells (pad half and base half) with every terminal at 0 V. cterm_ff is the
* terminal capacitance seen at the two N nodes (all the diodes' capacitance: junction,
* overlap cbco, the lower diodes' collector-substrate part). cj0_ff is the base-collector
* depletion part only (the card's cjc and cjep terms): the difference between a run with the
* global vbic_cjc at the corner's value and one with vbic_cjc = 0 (alterparam + reset).
* Simulated at 1 GHz, where the series resistances are negligible. The measurement is
* benches/include/cj0_measure.inc.
VN1 n1 0 dc 0 ac 1
VN2 n2 0 dc 0 ac 1
VDL vddl 0 dc 0
XP n1 vddl 0 esd_half
XB n2 vddl 0 esd_half
.include benches/include/cj0_measure.inc
.end
