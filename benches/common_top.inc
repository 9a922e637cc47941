* ----------------------------------------------------------------------------------------------
* common_top.inc -- the receiver's levels above the leaves
* ----------------------------------------------------------------------------------------------
.include spice/hunrx.spice
.include spice/frontend.spice
.include spice/coil.spice
.include spice/wire_loads.spice
