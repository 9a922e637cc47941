tune -- HUNRX tank tuning and input match, AC, whole receiver with the mixer's lo0 held high
* 100 ohm differential source with 20 pF board coupling and 150 fF pad per pin; LO pins held
* through 50 ohm at lo0 = vdd, the others at 0 (one switch per side on, as at every instant
* with the LO running); TIAs, bias and baseband load as in operation.
* Per code: the peak of |v(tank) / v(source EMF)|; Zin is what the source sees behind its
* 50 ohm + 50 ohm (board coupling, pad and chip), S11 = (Zin - 100)/(Zin + 100) at that peak.
* f_low_ghz: peak at code 0; f_high_ghz: peak at code 7; s11_worst_db: worst over the codes.
* The deck writes tune_CODE.dat (h and Zin against frequency); benches/measure.py tune reads them.
.include benches/common_top.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref vdd ibias 50u
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vl0 l0s 0 {vdd}
Vl1 l1s 0 0
Vl2 l2s 0 0
Vl3 l3s 0 0
Rl0 l0s lo0 50
Rl1 l1s lo90 50
Rl2 l2s lo180 50
Rl3 l3s lo270 50

Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp spp 50
Rsn sn snn 50
Ckp spp rfp 20p
Ckn snn rfn 20p
Cpp rfp 0 150f
Cpn rfn 0 150f

xdut rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn b2 b1 b0 en ibias vdd 0 hunrx
Cip bbip 0 1p
Cin bbin 0 1p
Cqp bbqp 0 1p
Cqn bbqn 0 1p
Rli bbip bbin 20k
Rlq bbqp bbqn 20k
Vpvdd pvdd 0 {vdd}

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
.endc
.end
