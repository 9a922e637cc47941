* ----------------------------------------------------------------------------------------------
* wire_loads.spice -- estimated wiring capacitance and tank bus
* ----------------------------------------------------------------------------------------------
* Hand-written estimates, not extracted.  A leaf's own subcircuit is dropped once it is drawn.

* ---- mixer's own wiring ----------------------------------------------------------------------
.subckt wl_mixer outp outn lo0 lo90 lo180 lo270 ip in qp qn vcm vss
Coutp    outp    vss  5f
Coutn    outn    vss  5f
* LO phase lines from the pins into the buffers
Clo0     lo0     vss  10f
Clo90    lo90    vss  10f
Clo180   lo180   vss  10f
Clo270   lo270   vss  10f
* switch outputs: each joins four switch drains
Cip      ip      vss  10f
Cin      in      vss  10f
Cqp      qp      vss  10f
Cqn      qn      vss  10f
Cvcm     vcm     vss  2f
.ends wl_mixer

* ---- TIA's own wiring ------------------------------------------------------------------------
.subckt wl_tia inp inn op on fp fn cmo cmi vss
Cinp     inp     vss  8f
Cinn     inn     vss  8f
Cop      op      vss  10f
Con      on      vss  10f
Cfp      fp      vss  5f
Cfn      fn      vss  5f
Ccmo     cmo     vss  3f
Ccmi     cmi     vss  5f
.ends wl_tia

* ---- bias's own wiring -----------------------------------------------------------------------
.subckt wl_bias vbn_id1 vbq vbp_mp vbn vbp vxref vcm vss
Cvbn_id1 vbn_id1 vss  3f
Cvbq     vbq     vss  3f
Cvbp_mp  vbp_mp  vss  3f
Cvbn     vbn     vss  3f
Cvbp     vbp     vss  3f
Cvxref   vxref   vss  3f
Cvcm     vcm     vss  3f
.ends wl_bias

* ---- between the blocks (stays) --------------------------------------------------------------
.subckt wl_top outp outn ip in qp qn iop ion qop qon vbn_id1 vbq vbp_mp vbn vbp vxref vcm vss
* mixer outputs to the TIA inputs: about 80 um
Cip      ip      vss  12f
Cin      in      vss  12f
Cqp      qp      vss  12f
Cqn      qn      vss  12f
* TIA outputs to the baseband pins: about 100 um
Ciop     iop     vss  15f
Cion     ion     vss  15f
Cqop     qop     vss  15f
Cqon     qon     vss  15f
* bias distribution: about 300 um each
Cvbn_id1 vbn_id1 vss  30f
Cvbq     vbq     vss  30f
Cvbp_mp  vbp_mp  vss  30f
Cvbn     vbn     vss  30f
Cvbp     vbp     vss  30f
Cvxref   vxref   vss  30f
Cvcm     vcm     vss  30f
.ends wl_top

* ---- tank bus (stays) ------------------------------------------------------------------------
.subckt wl_bus outp outn toutp toutn coutp coutn vss
* tank bus per side, metal5 10 um wide (0.0275 ohm/sq) with its vias:
* coil end to array 100 um, array to LNA drains and mixer 60 um
Rcp   coutp toutp 0.3
Rcn   coutn toutn 0.3
Rtp   toutp outp  0.2
Rtn   toutn outn  0.2
Ccp   coutp vss   10f
Ccn   coutn vss   10f
Ctp   toutp vss   10f
Ctn   toutn vss   10f
Clp   outp  vss   5f
Cln   outn  vss   5f
.ends wl_bus
