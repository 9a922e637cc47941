* ----------------------------------------------------------------------------------------------
* lnatone.sp -- LNA single tone at three amplitudes, one band
* ----------------------------------------------------------------------------------------------
* parameters before this text: frf, cb2 cb1 cb0 (the band's code), a1 a2 a3 (available
* differential amplitudes, V), nseg (RF cycles a segment)
.param trf='1/frf' tseg='nseg*trf' tramp='8*trf'
* envelope: a1, a2, a3 in turn, raised-cosine steps of 8 cycles
.param env_a='a1' env_b='a2-a1' env_c='a3-a2'

* ---- supplies, code, LO frozen (lo0 high through 50 ohm) --------------------------------------
Vdd   vdd   0    {vdd}
Ven   en    0    {vdd}
Iref  vdd   ibias 50u
Vb2   b2    0    {vdd*cb2}
Vb1   b1    0    {vdd*cb1}
Vb0   b0    0    {vdd*cb0}
Vl0   l0s   0    {vdd}
Vl1   l1s   0    0
Vl2   l2s   0    0
Vl3   l3s   0    0
Rl0   l0s   lo0   50
Rl1   l1s   lo90  50
Rl2   l2s   lo180 50
Rl3   l3s   lo270 50

* ---- RF source: EMF +-a each side, 100 ohm differential, coupling and pad ---------------------
Benv  env   0     V = env_a + env_b*(time < tseg ? 0 : time > tseg+tramp ? 1 :
+                   0.5 - 0.5*cos(pi*(time-tseg)/tramp))
+                 + env_c*(time < 2*tseg ? 0 : time > 2*tseg+tramp ? 1 :
+                   0.5 - 0.5*cos(pi*(time-2*tseg)/tramp))
Bsp   sp    0     V =  v(env)*sin(2*pi*frf*time)
Bsn   sn    0     V = -v(env)*sin(2*pi*frf*time)
Rsp   sp    spp   50
Rsn   sn    snn   50
Ckp   spp   rfp   20p
Ckn   snn   rfn   20p
Cpp   rfp   0     150f
Cpn   rfn   0     150f

xdut  rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd 0 outp outn
+     lcm lcm bbip bbip bbin bbin icm icm bbqp bbqp bbqn bbqn qcm qcm hunrx_open

* ---- baseband load ----------------------------------------------------------------------------
Cip   bbip  0     1p
Cin   bbin  0     1p
Cqp   bbqp  0     1p
Cqn   bbqn  0     1p
Rli   bbip  bbin  20k
Rlq   bbqp  bbqn  20k
Vptrf ptrf  0     {trf}
Vpts  pts   0     {tseg}

.save v(outp) v(outn) v(ptrf) v(pts)
.tran {trf/32} {3*tseg} 0 {trf/32}

.control
set num_threads=1
set numdgt=10
run
let vt = v(outp) - v(outn)
wrdata lnatone.dat vt
let trf = v(ptrf)[0]
let tseg = v(pts)[0]
echo "trf = $&trf" > lnatone_params.txt
echo "tseg = $&tseg" >> lnatone_params.txt
rusage time
.endc
.end
