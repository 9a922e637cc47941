conv -- HUNRX conversion gain and supply power, whole receiver on transistors, LO running
* RF at the LO frequency from a 100 ohm differential source (20 pF board coupling and 150 fF pad
* per pin), available amplitude Va = 4.47 mV (-40 dBm); its phase steps by 180 degrees halfway,
* at a zero crossing.  LO: four 25 % phases, 0..vdd, through 50 ohm, 40 ps edges.  Baseband
* load: 1 pF to ground on each output and 20 k across each pair.
* gain_db  = 20 log10(|dI + j dQ| / (2 Va)), dI and dQ the changes of the differential I and Q
*            levels, each averaged over the last 10 whole LO cycles of each half (the step
*            cancels DC offset and LO self-mixing)
* level_change_pct = the larger change of |I + jQ| between the last two five-cycle averages of a
*            half.  Each half lasts at least 70 ns (132-184 LO cycles): the TIA's step response
*            overshoots by 2 % and decays over some 50 ns at ss_hot (130 cycles at 2.62 GHz left
*            0.44 %)
* power_mw = vdd x mean supply current (the ibias source is fed from vdd) over the second half
* Parameters: band (0 = 2.30 GHz at the code nearest it), edge (0 lower, 1 upper band edge).
* lo_window_pct: the share of the LO period, over the last ten cycles, in which the gate of the
*   lo0 switch (I+ side) is above vdd/2; lo_on_pct: the share in which it is more than 0.45 V (a
*   nominal lvt threshold with body effect) above the switch's channel (the I+ TIA input).
* The deck writes conv.dat, conv_lo.dat and conv_params.txt; benches/measure.py conv gives the
* figures.
.param band=0 edge=0
.include benches/common_top.inc
.include spice/bands.spice
.param flo=band_flo tlo='1/flo' nhalf='ceil(70e-9*flo)' thalf='nhalf*tlo' tstop='2*thalf'
.param va=4.472e-3
.param tedge=40p pw='tlo/4-tedge'

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref vdd ibias 50u
Vb2 b2 0 {vdd*band_b2}
Vb1 b1 0 {vdd*band_b1}
Vb0 b0 0 {vdd*band_b0}

* LO phases through 50 ohm
Vl0 l0s 0 PULSE(0 {vdd} 0 {tedge} {tedge} {pw} {tlo})
Vl1 l1s 0 PULSE(0 {vdd} {tlo/4} {tedge} {tedge} {pw} {tlo})
Vl2 l2s 0 PULSE(0 {vdd} {tlo/2} {tedge} {tedge} {pw} {tlo})
Vl3 l3s 0 PULSE(0 {vdd} {3*tlo/4} {tedge} {tedge} {pw} {tlo})
Rl0 l0s lo0 50
Rl1 l1s lo90 50
Rl2 l2s lo180 50
Rl3 l3s lo270 50

* RF source: EMF +-va each side (2 va differential), 50 ohm each side, 180 degree step at thalf
Bsp sp 0 V = va*sin(2*pi*flo*time)*(time < thalf ? 1 : -1)
Bsn sn 0 V = -va*sin(2*pi*flo*time)*(time < thalf ? 1 : -1)
Rsp sp spp 50
Rsn sn snn 50
Ckp spp rfp 20p
Ckn snn rfn 20p
Cpp rfp 0 150f
Cpn rfn 0 150f

xdut rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn b2 b1 b0 en ibias vdd 0 hunrx
* baseband load
Cip bbip 0 1p
Cin bbin 0 1p
Cqp bbqp 0 1p
Cqn bbqn 0 1p
Rli bbip bbin 20k
Rlq bbqp bbqn 20k

* parameters handed to the control section as node voltages
Vptlo ptlo 0 {tlo}
Vpth pth 0 {thalf}
Vpva pva 0 {va}
Vpvdd pvdd 0 {vdd}
.save v(bbip) v(bbin) v(bbqp) v(bbqn) i(vdd) v(ptlo) v(pth) v(pva) v(pvdd)
+ v(xdut.x1.xmix.g0) v(xdut.x1.ip)
.tran {tlo/20} {tstop} 0 {tlo/20}

.control
set num_threads=1
run
let vbi = v(bbip) - v(bbin)
let vbq = v(bbqp) - v(bbqn)
let idd = i(vdd)
wrdata conv.dat vbi vbq idd
let vg0 = v(xdut.x1.xmix.g0)
let vch = v(xdut.x1.ip)
wrdata conv_lo.dat vg0 vch
let tlo = v(ptlo)[0]
let thalf = v(pth)[0]
let va = v(pva)[0]
let vsup = v(pvdd)[0]
echo "tlo = $&tlo" > conv_params.txt
echo "thalf = $&thalf" >> conv_params.txt
echo "va = $&va" >> conv_params.txt
echo "vdd = $&vsup" >> conv_params.txt
rusage time
.endc
.end
