* ----------------------------------------------------------------------------------------------
* brokendeck.sp -- a deck ngspice can't run: an unknown subcircuit
* ----------------------------------------------------------------------------------------------
Vdd   vdd   0    1.8
x1    vdd   0    no_such_cell
.control
op
.endc
.end
