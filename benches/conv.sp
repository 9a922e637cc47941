* ----------------------------------------------------------------------------------------------
* conv.sp -- conversion gain and supply power, LO running
* ----------------------------------------------------------------------------------------------
.param band=0 edge=0
.include benches/common_top.inc
.include spice/bands.spice

* ---- timing and source level -----------------------------------------------------------------
* Each half lasts at least 55 ns: the TIA's step response settles with R_F C_F (7.0-7.5 ns at
* ss_cold and ss_hot) and is within 0.05 % of the step by then (0.007 dB of gain at ss_cold).
.param flo=band_flo tlo='1/flo' nhalf='ceil(55e-9*flo)' thalf='nhalf*tlo' tstop='2*thalf'
.param va=4.472e-3                   $ EMF amplitude a side: -40 dBm available
.param tedge=40p pw='tlo/4-tedge'    $ 25 % LO phases

* ---- supply, reference, enable, band code ----------------------------------------------------
Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iref  vdd   ibias 50u
Vb2   b2    0     {vdd*band_b2}
Vb1   b1    0     {vdd*band_b1}
Vb0   b0    0     {vdd*band_b0}

* ---- LO phases through 50 ohm ----------------------------------------------------------------
Vl0   l0s   0     PULSE(0 {vdd} 0         {tedge} {tedge} {pw} {tlo})
Vl1   l1s   0     PULSE(0 {vdd} {tlo/4}   {tedge} {tedge} {pw} {tlo})
Vl2   l2s   0     PULSE(0 {vdd} {tlo/2}   {tedge} {tedge} {pw} {tlo})
Vl3   l3s   0     PULSE(0 {vdd} {3*tlo/4} {tedge} {tedge} {pw} {tlo})
Rl0   l0s   lo0   50
Rl1   l1s   lo90  50
Rl2   l2s   lo180 50
Rl3   l3s   lo270 50

* ---- RF source: EMF +-va a side, 50 ohm a side, 180 degree step at thalf ---------------------
Bsp   sp    0     V = va*sin(2*pi*flo*time)*(time < thalf ? 1 : -1)
Bsn   sn    0     V = -va*sin(2*pi*flo*time)*(time < thalf ? 1 : -1)
Rsp   sp    spp   50
Rsn   sn    snn   50
Ckp   spp   rfp   20p
Ckn   snn   rfn   20p
Cpp   rfp   0     150f
Cpn   rfn   0     150f

* ---- receiver and baseband load --------------------------------------------------------------
xdut rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn b2 b1 b0 en ibias vdd 0 hunrx
Cip   bbip  0     1p
Cin   bbin  0     1p
Cqp   bbqp  0     1p
Cqn   bbqn  0     1p
Rli   bbip  bbin  20k
Rlq   bbqp  bbqn  20k

* ---- parameters handed to the control section as node voltages -------------------------------
Vptlo ptlo  0     {tlo}
Vpth  pth   0     {thalf}
Vpva  pva   0     {va}
Vpvdd pvdd  0     {vdd}

* ---- transient: conv.dat, conv_lo.dat, conv_params.txt ---------------------------------------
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
