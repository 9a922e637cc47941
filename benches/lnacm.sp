* ----------------------------------------------------------------------------------------------
* lnacm.sp -- LNA common-mode loop phase margin, AC
* ----------------------------------------------------------------------------------------------
.include benches/common_top.inc

* ---- supply, reference, enable, code ---------------------------------------------------------
Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iref  vdd   ibias 50u
Vb2   b2    0     0                  $ code 0 or 7, set by the control section
Vb1   b1    0     0
Vb0   b0    0     0

* ---- LO held: lo0 high, the others low, through 50 ohm ---------------------------------------
Vl0   l0s   0     {vdd}
Vl1   l1s   0     0
Vl2   l2s   0     0
Vl3   l3s   0     0
Rl0   l0s   lo0   50
Rl1   l1s   lo90  50
Rl2   l2s   lo180 50
Rl3   l3s   lo270 50

* ---- RF source at AC ground: 50 ohm a side, board coupling, pads -----------------------------
Rsp   0     spp   50
Rsn   0     snn   50
Ckp   spp   rfp   20p
Ckn   snn   rfn   20p
Cpp   rfp   0     150f
Cpn   rfn   0     150f

* ---- Tian probe (benches/tian.inc): driving side lcmo, driven side lcmg ----------------------
Vtc   lcmg  lcmo  dc 0 ac 0
Itc   0     lcmg  dc 0 ac 0

* ---- receiver, every other loop joined, and baseband load ------------------------------------
xdut rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd 0 outp outn
+ lcmo lcmg bbip bbip bbin bbin icm icm bbqp bbqp bbqn bbqn qcm qcm hunrx_open
Cip   bbip  0     1p
Cin   bbin  0     1p
Cqp   bbqp  0     1p
Cqn   bbqn  0     1p
Rli   bbip  bbin  20k
Rlq   bbqp  bbqn  20k
Vpvdd pvdd  0     {vdd}              $ vdd handed to the control section

* ---- codes 0 and 7: T(f) to tian_codeCODE.dat ------------------------------------------------
.control
set num_threads=1
op
let vsup = v(pvdd)
setplot const
let vsup = op1.vsup
let code = 0
while code < 8
  let vc = vsup*floor(code/7)
  alter vb2 dc = $&vc
  alter vb1 dc = $&vc
  alter vb0 dc = $&vc
  alter vtc acmag = 1
  alter itc acmag = 0
  ac dec 50 1e3 1e10
  let v1 = v(lcmg)
  let i1 = i(vtc)
  set p1 = $curplot
  alter vtc acmag = 0
  alter itc acmag = 1
  ac dec 50 1e3 1e10
  let v2 = v(lcmg)
  let i2 = i(vtc)
  let i1 = {$p1}.i1
  let v1 = {$p1}.v1
  let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  set file = tian_code{$&code}.dat
  wrdata $file t
  destroy
  destroy $p1
  let code = code + 7
end
rusage time
.endc
.end
