fbloop -- HUNRX combined feedback: g = gmMP x ZL at each code's tank peak, AC
* RF pins held at AC ground (1 uF each to ground, DC left to the LNA) with the pad capacitance;
* the tank driven differentially by a 1 A AC current between the tank nodes.
* g = |differential current into the RF pins / differential tank voltage| x |tank impedance| / 2
* at the peak of the tank impedance of each code, where the differential current is the
* difference of the two pins' currents and the tank impedance is the differential one (2 ZL).
* States: operating (lo0 high through 50 ohm, one mixer switch per side on) and LO stopped (all
* LO low).  g_min, g_max: over the codes in the operating state; g_worst: over codes and states.
* The deck writes fbloop_STATE_CODE.dat; benches/measure.py fbloop reads them.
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

* RF pins at AC ground; the 0 V sources read the pins' currents
Cpp rfp 0 150f
Cpn rfn 0 150f
Vmp rfp rfpg 0
Vmn rfn rfng 0
Cgp rfpg 0 1u
Cgn rfng 0 1u
* differential tank drive: 1 A into outp, out of outn
Iinj outn outp dc 0 ac 1

xdut rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd 0 outp outn
+ lcm lcm bbip bbip bbin bbin icm icm bbqp bbqp bbqn bbqn qcm qcm hunrx_open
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
.endc
.end
