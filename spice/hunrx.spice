* ----------------------------------------------------------------------------------------------
* hunrx.spice -- receiver top level, loops open and joined
* ----------------------------------------------------------------------------------------------

* ---- hunrx_open: every loop open on a pair of ports, tank nodes out --------------------------
.subckt hunrx_open rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd vss outp outn
+ lcmo lcmg iop ifp ion ifn icmo icmi qop qfp qon qfn qcmo qcmi
xfe   rfp rfn outp outn b2 b1 b0 vbp_mp vbn_id1 vbq vbp vxref lcmo lcmg en vdd vss frontend
xmix  outp outn lo0 lo90 lo180 lo270 ip in qp qn vcm en vdd vss mixer
xtiai ip in iop ion ifp ifn icmo icmi vcm vbn vbp vdd vss tia
xtiaq qp qn qop qon qfp qfn qcmo qcmi vcm vbn vbp vdd vss tia
xbias ibias en b2 vbn_id1 vbq vbp_mp vbn vbp vxref vcm vdd vss bias
* port-net wiring estimates of the schematic leaves (dropped when a leaf is drawn and extracted)
xwl_mix  outp outn lo0 lo90 lo180 lo270 ip in qp qn vcm vss wl_mixer
xwl_tiai ip in iop ion ifp ifn icmo icmi vss wl_tia
xwl_tiaq qp qn qop qon qfp qfn qcmo qcmi vss wl_tia
xwl_bias vbn_id1 vbq vbp_mp vbn vbp vxref vcm vss wl_bias
* wiring between the blocks (stays when leaves are drawn)
xwl_top  outp outn ip in qp qn iop ion qop qon vbn_id1 vbq vbp_mp vbn vbp vxref vcm vss wl_top
.ends hunrx_open

* ---- hunrx: the product, every loop joined ---------------------------------------------------
.subckt hunrx rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn b2 b1 b0 en ibias vdd vss
x1 rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd vss outp outn
+ lcm lcm bbip bbip bbin bbin icm icm bbqp bbqp bbqn bbqn qcm qcm hunrx_open
.ends hunrx
