* ----------------------------------------------------------------------------------------------
* coil.spice -- lumped centre-tapped tank coil
* ----------------------------------------------------------------------------------------------
* The kit has no inductor model: a behavioural stand-in of ideal elements, halves not coupled.

.subckt coil outp outn vdd
* ---- half p ----------------------------------------------------------------------------------
Lp   outp np  5.5n          $ 5.5 nH per side: sets the band with the capacitor array
Rsp  np   vdd 3.76          $ series loss, wL/Rs = 20.4 at 2.22 GHz
Rpp  outp vdd 1562          $ parallel loss, Rp/wL = 20.4 at 2.22 GHz
Cpp  outp 0   40f           $ self-capacitance per side to ground
* ---- half n ----------------------------------------------------------------------------------
Ln   outn nn  5.5n          $ 5.5 nH per side, not coupled to Lp
Rsn  nn   vdd 3.76          $ series loss, as half p
Rpn  outn vdd 1562          $ parallel loss, as half p
Cpn  outn 0   40f           $ self-capacitance per side to ground
.ends coil
