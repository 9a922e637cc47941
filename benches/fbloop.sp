* ----------------------------------------------------------------------------------------------
* fbloop.sp -- LNA combined feedback g at each tank peak, AC
* ----------------------------------------------------------------------------------------------
.include benches/common_top.inc

* ---- supply, reference, enable, code ---------------------------------------------------------
Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iref  vdd   ibias 50u
Vb2   b2    0     0                  $ code set by the control section
Vb1   b1    0     0
Vb0   b0    0     0

* ---- LO: lo0 high (operating state) or all low (LO stopped), through 50 ohm ------------------
Vl0   l0s   0     {vdd}
Vl1   l1s   0     0
Vl2   l2s   0     0
Vl3   l3s   0     0
Rl0   l0s   lo0   50
Rl1   l1s   lo90  50
Rl2   l2s   lo180 50
Rl3   l3s   lo270 50

* ---- RF pins at AC ground; the 0 V sources read the pins' currents ---------------------------
Cpp   rfp   0     150f
Cpn   rfn   0     150f
Vmp   rfp   rfpg  0
Vmn   rfn   rfng  0
Cgp   rfpg  0     1u
Cgn   rfng  0     1u
Iinj  outn  outp  dc 0 ac 1          $ 1 A into outp, out of outn

* ---- receiver, loops joined, tank nodes brought out, and baseband load -----------------------
xdut rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd 0 outp outn
+ lcm lcm bbip bbip bbin bbin icm icm bbqp bbqp bbqn bbqn qcm qcm hunrx_open
Cip   bbip  0     1p
Cin   bbin  0     1p
Cqp   bbqp  0     1p
Cqn   bbqn  0     1p
Rli   bbip  bbin  20k
Rlq   bbqp  bbqn  20k
Vpvdd pvdd  0     {vdd}              $ vdd handed to the control section

* ---- per state and code: tank voltage and pin current, to fbloop_STATE_CODE.dat --------------
.control
set num_threads=1
op
let vsup = v(pvdd)
setplot const
let vsup = op1.vsup
let state = 0
while state < 2
  if state = 0
    alter vl0 dc = $&vsup
  else
    alter vl0 dc = 0
  end
  let code = 0
  while code < 8
    let c2 = floor(code/4)
    let c1 = floor((code - 4*c2)/2)
    let c0 = code - 4*c2 - 2*c1
    let v2 = vsup*c2
    let v1 = vsup*c1
    let v0 = vsup*c0
    alter vb2 dc = $&v2
    alter vb1 dc = $&v1
    alter vb0 dc = $&v0
    ac lin 2701 1.3e9 4.0e9
    let vd = v(outp) - v(outn)
    let idiff = i(vmp) - i(vmn)
    set file = fbloop_{$&state}_{$&code}.dat
    wrdata $file vd idiff
    destroy
    let code = code + 1
  end
  let state = state + 1
end
rusage time
.endc
.end
