* ----------------------------------------------------------------------------------------------
* power.sp -- supply power by block, LO running, no RF
* ----------------------------------------------------------------------------------------------
* parameters before this text: flo, cb2 cb1 cb0 (the code)
.param tlo='1/flo' tedge=40p pw='tlo/4-tedge' tstop='100e-9'

* ---- hunrx_open with a supply pin a block (tests/test_power_deck.py keeps it in step) ----------
.subckt hunrx_meter rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd_fe vdd_mix vdd_tia
+ vdd_bias vss outp outn lcmo lcmg iop ifp ion ifn icmo icmi qop qfp qon qfn qcmo qcmi
xfe   rfp rfn outp outn b2 b1 b0 vbp_mp vbn_id1 vbq vbp vxref lcmo lcmg en vdd_fe vss frontend
xmix  outp outn lo0 lo90 lo180 lo270 ip in qp qn vcm en vdd_mix vss mixer
xtiai ip in iop ion ifp ifn icmo icmi vcm vbn vbp vdd_tia vss tia
xtiaq qp qn qop qon qfp qfn qcmo qcmi vcm vbn vbp vdd_tia vss tia
xbias ibias en b2 vbn_id1 vbq vbp_mp vbn vbp vxref vcm vdd_bias vss bias
xwl_mix  outp outn lo0 lo90 lo180 lo270 ip in qp qn vcm vss wl_mixer
xwl_tiai ip in iop ion ifp ifn icmo icmi vss wl_tia
xwl_tiaq qp qn qop qon qfp qfn qcmo qcmi vss wl_tia
xwl_bias vbn_id1 vbq vbp_mp vbn vbp vxref vcm vss wl_bias
xwl_top  outp outn ip in qp qn iop ion qop qon vbn_id1 vbq vbp_mp vbn vbp vxref vcm vss wl_top
.ends hunrx_meter

* ---- supplies: one meter a block; the reference is fed from the bias meter ---------------------
Vdd    vdd      0        {vdd}
Vfe    vdd      vdd_fe   0
Vmix   vdd      vdd_mix  0
Vtia   vdd      vdd_tia  0
Vbias  vdd      vdd_bias 0
Ven    en       0        {vdd}
Iref   vdd_bias ibias    50u
Vb2    b2       0        {vdd*cb2}
Vb1    b1       0        {vdd*cb1}
Vb0    b0       0        {vdd*cb0}

* ---- LO: four 25 % phases through 50 ohm, 40 ps edges -----------------------------------------
Vl0   l0s   0    PULSE(0 {vdd} 0         {tedge} {tedge} {pw} {tlo})
Vl1   l1s   0    PULSE(0 {vdd} {tlo/4}   {tedge} {tedge} {pw} {tlo})
Vl2   l2s   0    PULSE(0 {vdd} {tlo/2}   {tedge} {tedge} {pw} {tlo})
Vl3   l3s   0    PULSE(0 {vdd} {3*tlo/4} {tedge} {tedge} {pw} {tlo})
Rl0   l0s   lo0   50
Rl1   l1s   lo90  50
Rl2   l2s   lo180 50
Rl3   l3s   lo270 50

* ---- RF source idle: 100 ohm differential, coupling and pad -----------------------------------
Rsp   0     spp   50
Rsn   0     snn   50
Ckp   spp   rfp   20p
Ckn   snn   rfn   20p
Cpp   rfp   0     150f
Cpn   rfn   0     150f

xdut  rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd_fe vdd_mix vdd_tia vdd_bias 0
+     outp outn lcm lcm bbip bbip bbin bbin icm icm bbqp bbqp bbqn bbqn qcm qcm hunrx_meter

* ---- baseband load ----------------------------------------------------------------------------
Cip   bbip  0     1p
Cin   bbin  0     1p
Cqp   bbqp  0     1p
Cqn   bbqn  0     1p
Rli   bbip  bbin  20k
Rlq   bbqp  bbqn  20k
Vptlo ptlo  0     {tlo}

.save i(vfe) i(vmix) i(vtia) i(vbias) i(vdd) v(ptlo)
.tran {tlo/20} {tstop} 0 {tlo/20}

.control
set num_threads=1
set numdgt=10
run
let ife = i(vfe)
let imix = i(vmix)
let itia = i(vtia)
let ibias = i(vbias)
let itot = i(vdd)
wrdata power.dat ife imix itia ibias itot
let tlo = v(ptlo)[0]
echo "tlo = $&tlo" > power_params.txt
.endc
.end
