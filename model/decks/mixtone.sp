* ----------------------------------------------------------------------------------------------
* mixtone.sp -- mixer and TIAs, tank driven, LO running
* ----------------------------------------------------------------------------------------------
* parameters before this text: flo, cb2 cb1 cb0 (the code), a1 a2 a3 (differential tank
* amplitudes, V), nseg (LO cycles a segment)
.param tlo='1/flo' tseg='nseg*tlo' tramp='16*tlo' tedge=40p pw='tlo/4-tedge'
* envelope: 0, a1, a2, a3 in turn, raised-cosine steps of 16 cycles
.param env_a='a1' env_b='a2-a1' env_c='a3-a2'

* ---- supplies, code ---------------------------------------------------------------------------
Vdd   vdd   0    {vdd}
Ven   en    0    {vdd}
Iref  vdd   ibias 50u
Vb2   b2    0    {vdd*cb2}
Vb1   b1    0    {vdd*cb1}
Vb0   b0    0    {vdd*cb0}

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

* ---- tank drive at the LO frequency through 1 ohm a side, centred on vdd ----------------------
Benv  env   0     V = env_a*(time < tseg ? 0 : time > tseg+tramp ? 1 :
+                   0.5 - 0.5*cos(pi*(time-tseg)/tramp))
+                 + env_b*(time < 2*tseg ? 0 : time > 2*tseg+tramp ? 1 :
+                   0.5 - 0.5*cos(pi*(time-2*tseg)/tramp))
+                 + env_c*(time < 3*tseg ? 0 : time > 3*tseg+tramp ? 1 :
+                   0.5 - 0.5*cos(pi*(time-3*tseg)/tramp))
Btp   tp    0     V = vdd + 0.5*v(env)*sin(2*pi*flo*time)
Btn   tn    0     V = vdd - 0.5*v(env)*sin(2*pi*flo*time)
Rtp   tp    outp  1
Rtn   tn    outn  1

xdut  rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd 0 outp outn
+     lcm lcm bbip bbip bbin bbin icm icm bbqp bbqp bbqn bbqn qcm qcm hunrx_open

* ---- baseband load ----------------------------------------------------------------------------
Cip   bbip  0     1p
Cin   bbin  0     1p
Cqp   bbqp  0     1p
Cqn   bbqn  0     1p
Rli   bbip  bbin  20k
Rlq   bbqp  bbqn  20k
Vptlo ptlo  0     {tlo}
Vpts  pts   0     {tseg}

.save v(bbip) v(bbin) v(bbqp) v(bbqn) v(outp) v(outn) v(ptlo) v(pts)
.tran {tlo/20} {4*tseg} 0 {tlo/20}

.control
set num_threads=1
set numdgt=10
run
let vbi = v(bbip) - v(bbin)
let vbq = v(bbqp) - v(bbqn)
let vt = v(outp) - v(outn)
wrdata mixtone.dat vbi vbq vt
let tlo = v(ptlo)[0]
let tseg = v(pts)[0]
echo "tlo = $&tlo" > mixtone_params.txt
echo "tseg = $&tseg" >> mixtone_params.txt
rusage time
.endc
.end
