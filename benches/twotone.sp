* ----------------------------------------------------------------------------------------------
* twotone.sp -- two in-band tones through the receiver, LO running
* ----------------------------------------------------------------------------------------------
* parameters before this text: flo, cb2 cb1 cb0 (the code), va (EMF a side of each tone), df1
* df2 (tone offsets from the LO), tset (settling), twin (the window, whole periods of all tones)
.param tlo='1/flo' tedge=40p pw='tlo/4-tedge' tstop='tset+twin'

* ---- supply, reference, enable, band code ----------------------------------------------------
Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iref  vdd   ibias 50u
Vb2   b2    0     {vdd*cb2}
Vb1   b1    0     {vdd*cb1}
Vb0   b0    0     {vdd*cb0}

* ---- LO phases through 50 ohm ----------------------------------------------------------------
Vl0   l0s   0     PULSE(0 {vdd} 0         {tedge} {tedge} {pw} {tlo})
Vl1   l1s   0     PULSE(0 {vdd} {tlo/4}   {tedge} {tedge} {pw} {tlo})
Vl2   l2s   0     PULSE(0 {vdd} {tlo/2}   {tedge} {tedge} {pw} {tlo})
Vl3   l3s   0     PULSE(0 {vdd} {3*tlo/4} {tedge} {tedge} {pw} {tlo})
Rl0   l0s   lo0   50
Rl1   l1s   lo90  50
Rl2   l2s   lo180 50
Rl3   l3s   lo270 50

* ---- RF source: two tones, EMF va each a side, 100 ohm differential -------------------------
Bsp   sp    0     V =  va*(sin(2*pi*(flo+df1)*time) + sin(2*pi*(flo+df2)*time))
Bsn   sn    0     V = -va*(sin(2*pi*(flo+df1)*time) + sin(2*pi*(flo+df2)*time))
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
Vpts  pts   0     {tset}
Vptw  ptw   0     {twin}

.save v(bbip) v(bbin) v(pts) v(ptw)
.tran {tlo/20} {tstop} 0 {tlo/20}

.control
set num_threads=1
set numdgt=10
run
let vbi = v(bbip) - v(bbin)
wrdata twotone.dat vbi
let tset = v(pts)[0]
let twin = v(ptw)[0]
echo "tset = $&tset" > twotone_params.txt
echo "twin = $&twin" >> twotone_params.txt
.endc
.end
