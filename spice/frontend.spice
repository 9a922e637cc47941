* frontend -- HUNRX RF front end: combined-feedback LNA, switched-MIM tank and coil.
* Hand-written level above the xschem leaves lna and tank; coil is the lumped model in coil.spice.
* The LNA's common-mode loop is open here (cmo, cmg are ports); hunrx_open passes it up and
* hunrx joins it, so a bench can put a Tian probe at the break without touching the IP.
*
* Ports: rfp rfn   RF inputs (DC 0.45 V, the LNA's own)
*        outp outn tank nodes (DC vdd through the coil)
*        b2 b1 b0  band code (0 = most capacitance = lowest band)
*        vbp vbn_id1 vbpc vxref  bias lines from the bias leaf
*        cmo cmg   LNA CMFB output and M1 gate feed (the loop's break point)
*        en vdd vss
.subckt frontend rfp rfn outp outn b2 b1 b0 vbp vbn_id1 vbpc vxref cmo cmg en vdd vss
xlna  rfp rfn outp outn vbp vbn_id1 vbpc vxref cmo cmg en vdd vss lna
xtank toutp toutn b2 b1 b0 vdd vss tank
xcoil coutp coutn vdd coil
* tank bus: coil ends, array and LNA drains in a row (stays when the leaves are drawn)
xbus  outp outn toutp toutn coutp coutn vss wl_bus
.ends frontend
