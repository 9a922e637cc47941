* ----------------------------------------------------------------------------------------------
* frontend.spice -- LNA, tank, coil and tank bus
* ----------------------------------------------------------------------------------------------
* The LNA's common-mode loop stays open here (cmo, cmg): the level above joins it.
.subckt frontend rfp rfn outp outn b2 b1 b0 vbp vbn_id1 vbq vbpc vxref cmo cmg en vdd vss
xlna  rfp rfn outp outn vbp vbn_id1 vbq vbpc vxref cmo cmg en vdd vss lna
xtank toutp toutn b2 b1 b0 vdd vss tank
xcoil coutp coutn vdd coil
* tank bus: coil ends, array and LNA drains in a row (stays when the leaves are drawn)
xbus  outp outn toutp toutn coutp coutn vss wl_bus
.ends frontend
