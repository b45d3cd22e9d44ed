* supply_pin.inc: the stated pin model of every supply (architecture.md section 6, DR-14): the
* bond wire and its pad between the board's source and the die's rail, 0.5 nH and 0.5 ohm in
* series. A bench part, never inside the IP. Use: x<name> <board node> <die rail> supply_pin
.subckt supply_pin BOARD DIE
L1 BOARD n1 0.5n   ; bond wire and pad
R1 n1 DIE 0.5      ; its series resistance
.ends supply_pin
