* ----------------------------------------------------------------------------------------------
* startup.sp -- start-up per code, LO started last, forced latch
* ----------------------------------------------------------------------------------------------
.include benches/common_top.inc
.include spice/bands.spice
.param band=0 edge=0

* ---- schedule --------------------------------------------------------------------------------
* The LNA's common-mode loop sets the waits: within 10 mV of vxref 406 ns after en from a cold
* start (ss_cold) and 226 ns after en in later slots (ss_hot).  The TIAs' common modes are within
* 0.5 mV of their final values 84 ns after the LO starts and 138 ns after the latch (ss_hot).
.param tramp  = 100n         $ vdd and ibias ramp from 0, en low
.param t0     = 110n         $ first slot
.param toff   = 30n          $ en low at the start of each slot; the code changes in it
.param tset0  = 450n         $ en high to the kick, first slot (cold start)
.param tset   = 270n         $ en high to the kick, later slots
.param tkick  = 0.5n         $ kick: 10 mV a side, 0.1 ns edges
.param topen  = 4n           $ kick to the RF input opened
.param tring  = 52n          $ kick to the end of the slot; its last 20 ns are the ring window
.param tr     = 1n           $ code and en edges
.param tslot  = 'toff+tset+tring'

* slot k starts at sk (en low, RF source back), code set 2 ns in, en high toff in, kick at kk;
* the first slot is a cold start (RF pins charge their 20 pF from 0 V), so tset0 > tset
.param s0 = 't0'            s1 = 's0+toff+tset0+tring'
.param s2 = 's1+tslot'      s3 = 's1+2*tslot'    s4 = 's1+3*tslot'    s5 = 's1+4*tslot'
.param s6 = 's1+5*tslot'    s7 = 's1+6*tslot'
.param k0 = 's0+toff+tset0' k1 = 's1+toff+tset'  k2 = 's2+toff+tset'  k3 = 's3+toff+tset'
.param k4 = 's4+toff+tset'  k5 = 's5+toff+tset'  k6 = 's6+toff+tset'  k7 = 's7+toff+tset'

.param tc     = 's7+tslot'   $ end of the last slot: code to band 0, RF source back
.param tlo1   = 'tc+10n'     $ LO starts (last)
.param tlo2   = 'tlo1+100n'  $ LO stops
.param tlt1   = 'tlo2+5n'    $ outputs tied to vdd
.param tlt2   = 'tlo2+25n'   $ released
.param tlo3   = 'tlo2+30n'   $ LO runs again
.param tstop  = 'tlo3+150n'
.param tlo    = '1/2.3e9'    tedge = 40p    pw = 'tlo/4-tedge'

* ---- supply, reference, enable, code ---------------------------------------------------------
Vdd  vdd   0     PWL(0 0 {tramp} {vdd})
Iref vdd   ibias PWL(0 0 {tramp} 50u)
Ven  en    0 PWL(0 0
+ {s0+toff} 0 {s0+toff+tr} {vdd} {s1} {vdd} {s1+tr} 0
+ {s1+toff} 0 {s1+toff+tr} {vdd} {s2} {vdd} {s2+tr} 0
+ {s2+toff} 0 {s2+toff+tr} {vdd} {s3} {vdd} {s3+tr} 0
+ {s3+toff} 0 {s3+toff+tr} {vdd} {s4} {vdd} {s4+tr} 0
+ {s4+toff} 0 {s4+toff+tr} {vdd} {s5} {vdd} {s5+tr} 0
+ {s5+toff} 0 {s5+toff+tr} {vdd} {s6} {vdd} {s6+tr} 0
+ {s6+toff} 0 {s6+toff+tr} {vdd} {s7} {vdd} {s7+tr} 0
+ {s7+toff} 0 {s7+toff+tr} {vdd})
* code k in slot k (b0 toggles every slot, b1 every two, b2 every four); band 0's code after tc
Vb0  b0    0 PWL(0 0
+ {s1+2n} 0 {s1+2n+tr} {vdd} {s2+2n} {vdd} {s2+2n+tr} 0
+ {s3+2n} 0 {s3+2n+tr} {vdd} {s4+2n} {vdd} {s4+2n+tr} 0
+ {s5+2n} 0 {s5+2n+tr} {vdd} {s6+2n} {vdd} {s6+2n+tr} 0
+ {s7+2n} 0 {s7+2n+tr} {vdd} {tc} {vdd} {tc+tr} {vdd*band_b0})
Vb1  b1    0 PWL(0 0
+ {s2+2n} 0 {s2+2n+tr} {vdd} {s4+2n} {vdd} {s4+2n+tr} 0
+ {s6+2n} 0 {s6+2n+tr} {vdd} {tc} {vdd} {tc+tr} {vdd*band_b1})
Vb2  b2    0 PWL(0 0
+ {s4+2n} 0 {s4+2n+tr} {vdd} {tc} {vdd} {tc+tr} {vdd*band_b2})

* ---- LO: 25 % phases through 50 ohm, off until tlo1 and stopped during tlo2..tlo3 ------------
* The phase sources start at tlo1 rather than being gated from 0: their edges are breakpoints,
* and before the LO runs they would only cost time steps.
Vp0  p0    0 PULSE(0 1 {tlo1}         {tedge} {tedge} {pw} {tlo})
Vp1  p1    0 PULSE(0 1 {tlo1+tlo/4}   {tedge} {tedge} {pw} {tlo})
Vp2  p2    0 PULSE(0 1 {tlo1+tlo/2}   {tedge} {tedge} {pw} {tlo})
Vp3  p3    0 PULSE(0 1 {tlo1+3*tlo/4} {tedge} {tedge} {pw} {tlo})
Vlg  log   0 PWL(0 1 {tlo2} 1 {tlo2+tedge} 0 {tlo3} 0 {tlo3+tedge} 1)
Vpv  pv    0 {vdd}
Bl0  l0s   0 V = v(pv)*v(p0)*v(log)
Bl1  l1s   0 V = v(pv)*v(p1)*v(log)
Bl2  l2s   0 V = v(pv)*v(p2)*v(log)
Bl3  l3s   0 V = v(pv)*v(p3)*v(log)
Rl0  l0s   lo0   50
Rl1  l1s   lo90  50
Rl2  l2s   lo180 50
Rl3  l3s   lo270 50

* ---- RF source: 50 ohm a side, 20 mV differential kick, bench switch -------------------------
* The switch opens the RF input topen after each kick and closes it at the next slot's start.
Vkp  kp    0 PWL(0 0
+ {k0} 0 {k0+0.1n} 10m {k0+0.1n+tkick} 10m {k0+0.2n+tkick} 0
+ {k1} 0 {k1+0.1n} 10m {k1+0.1n+tkick} 10m {k1+0.2n+tkick} 0
+ {k2} 0 {k2+0.1n} 10m {k2+0.1n+tkick} 10m {k2+0.2n+tkick} 0
+ {k3} 0 {k3+0.1n} 10m {k3+0.1n+tkick} 10m {k3+0.2n+tkick} 0
+ {k4} 0 {k4+0.1n} 10m {k4+0.1n+tkick} 10m {k4+0.2n+tkick} 0
+ {k5} 0 {k5+0.1n} 10m {k5+0.1n+tkick} 10m {k5+0.2n+tkick} 0
+ {k6} 0 {k6+0.1n} 10m {k6+0.1n+tkick} 10m {k6+0.2n+tkick} 0
+ {k7} 0 {k7+0.1n} 10m {k7+0.1n+tkick} 10m {k7+0.2n+tkick} 0)
Ekn  kn    0 kp 0 -1
Rsp  kp    spr   50
Rsn  kn    snr   50
Vsw  sw    0 PWL(0 1
+ {k0+topen} 1 {k0+topen+0.1n} 0 {s1} 0 {s1+0.1n} 1
+ {k1+topen} 1 {k1+topen+0.1n} 0 {s2} 0 {s2+0.1n} 1
+ {k2+topen} 1 {k2+topen+0.1n} 0 {s3} 0 {s3+0.1n} 1
+ {k3+topen} 1 {k3+topen+0.1n} 0 {s4} 0 {s4+0.1n} 1
+ {k4+topen} 1 {k4+topen+0.1n} 0 {s5} 0 {s5+0.1n} 1
+ {k5+topen} 1 {k5+topen+0.1n} 0 {s6} 0 {s6+0.1n} 1
+ {k6+topen} 1 {k6+topen+0.1n} 0 {s7} 0 {s7+0.1n} 1
+ {k7+topen} 1 {k7+topen+0.1n} 0 {tc} 0 {tc+0.1n} 1)
Swp  spr   spp   sw 0 benchsw
Swn  snr   snn   sw 0 benchsw
.model benchsw sw vt=0.5 vh=0.1 ron=1m roff=1e12
Ckp  spp   rfp   20p
Ckn  snn   rfn   20p
Cpp  rfp   0     150f
Cpn  rfn   0     150f

* ---- receiver and baseband load --------------------------------------------------------------
xdut rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn b2 b1 b0 en ibias vdd 0 hunrx
Cip  bbip  0    1p
Cin  bbin  0    1p
Cqp  bbqp  0    1p
Cqn  bbqn  0    1p
Rli  bbip  bbin 20k
Rlq  bbqp  bbqn 20k

* ---- forced latch: TIA outputs tied to vdd through 100 ohm during tlt1..tlt2 -----------------
Vlt  lt    0 PWL(0 0 {tlt1} 0 {tlt1+0.1n} 1 {tlt2} 1 {tlt2+0.1n} 0)
Sip  vdd   bbip  lt 0 benchsw100
Sin  vdd   bbin  lt 0 benchsw100
Sqp  vdd   bbqp  lt 0 benchsw100
Sqn  vdd   bbqn  lt 0 benchsw100
.model benchsw100 sw vt=0.5 vh=0.1 ron=100 roff=1e12

* ---- schedule handed to the control section as node voltages ---------------------------------
Vps0 ps0   0 {s0}
Vps1 ps1   0 {s1}
Vpsl psl   0 {tslot}
Vpof pof   0 {toff}
Vpe0 pe0   0 {tset0}
Vpse pse   0 {tset}
Vptc ptc   0 {tc}
Vpl2 pl2   0 {tlo2}
Vpst pst   0 {tstop}

* ---- transient: startup.dat, startup_params.txt ----------------------------------------------
.save v(xdut.outp) v(xdut.outn) v(rfp) v(rfn) v(bbip) v(bbin) v(bbqp) v(bbqn)
+ v(xdut.x1.vxref) v(xdut.x1.vcm) v(ps0) v(ps1) v(psl) v(pof) v(pe0) v(pse) v(ptc) v(pl2)
+ v(pst)
* 25 ps resolves a 3 GHz ring; the LO's edges add their own breakpoints once it runs
.tran 25p {tstop} 0 25p

.control
set num_threads=1
run
let vt   = v(xdut.outp) - v(xdut.outn)
let elna = (v(rfp) + v(rfn))/2 - v(xdut.x1.vxref)
let etia = (v(bbip) + v(bbin))/2 - v(xdut.x1.vcm)
let etqa = (v(bbqp) + v(bbqn))/2 - v(xdut.x1.vcm)
wrdata startup.dat vt elna etia etqa
* per slot: en rises, the kick, the slot ends; then the three checkpoints
let ts0  = v(ps0)[0]
let ts1  = v(ps1)[0]
let tsl  = v(psl)[0]
let tof  = v(pof)[0]
let tse0 = v(pe0)[0]
let tse  = v(pse)[0]
let ten = ts0 + tof
let tki = ten + tse0
let tnd = ts1
echo "en_0 = $&ten" > startup_params.txt
echo "kick_0 = $&tki" >> startup_params.txt
echo "end_0 = $&tnd" >> startup_params.txt
let k = 1
while k < 8
  let ten = ts1 + (k - 1)*tsl + tof
  let tki = ten + tse
  let tnd = ts1 + k*tsl
  echo "en_$&k = $&ten" >> startup_params.txt
  echo "kick_$&k = $&tki" >> startup_params.txt
  echo "end_$&k = $&tnd" >> startup_params.txt
  let k = k + 1
end
let tlost = v(ptc)[0]
let tlrun = v(pl2)[0]
let tlatc = v(pst)[0]
echo "lo_stopped = $&tlost" >> startup_params.txt
echo "lo_running = $&tlrun" >> startup_params.txt
echo "after_latch = $&tlatc" >> startup_params.txt
rusage time
.endc
.end
