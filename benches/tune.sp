* ----------------------------------------------------------------------------------------------
* tune.sp -- tank tuning and input match per code, AC
* ----------------------------------------------------------------------------------------------
.include benches/common_top.inc

* ---- supply, reference, enable, code ---------------------------------------------------------
Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iref  vdd   ibias 50u
Vb2   b2    0     0                  $ code set by the control section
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

* ---- RF source: 100 ohm differential, board coupling, pads -----------------------------------
Vsp   sp    0     dc 0 ac 0.5
Vsn   sn    0     dc 0 ac -0.5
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
Vpvdd pvdd  0     {vdd}              $ vdd handed to the control section

* ---- per code: h = v(tank)/v(source EMF) and Zin, to tune_CODE.dat ---------------------------
.control
set num_threads=1
op
let vsup = v(pvdd)
setplot const
let vsup = op1.vsup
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
  let h = (v(xdut.outp) - v(xdut.outn))/(v(sp) - v(sn))
  let zin = (v(spp) - v(snn))/((v(sp) - v(spp))/50)
  set file = tune_{$&code}.dat
  wrdata $file h zin
  destroy
  let code = code + 1
end
rusage time
.endc
.end
