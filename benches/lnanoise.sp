* ----------------------------------------------------------------------------------------------
* lnanoise.sp -- LNA noise at the code 7 tank peak, .noise
* ----------------------------------------------------------------------------------------------
.include benches/common_top.inc

* ---- supply, reference, enable, code 7 -------------------------------------------------------
Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iref  vdd   ibias 50u
Vb2   b2    0     {vdd}
Vb1   b1    0     {vdd}
Vb0   b0    0     {vdd}

* ---- LO held: lo0 high, the others low, through 50 ohm ---------------------------------------
Vl0   l0s   0     {vdd}
Vl1   l1s   0     0
Vl2   l2s   0     0
Vl3   l3s   0     0
Rl0   l0s   lo0   50
Rl1   l1s   lo90  50
Rl2   l2s   lo180 50
Rl3   l3s   lo270 50

* ---- RF source: one floating source, 50 ohm a side, board coupling, pads ---------------------
Vs    sp    sn    dc 0 ac 1
Rgnd  sn    0     1e9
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

* ---- peak by AC, .noise there, nf_input.txt for benches/nf290.py -----------------------------
* The default sparse solver is used: KLU breaks .noise.
.control
set numdgt=10
set num_threads=1
op
let tsrc = @rsp[temp]
set tsrcv = $&tsrc
* M1's gate headroom at code 7 (the MP leg off: M1 carries the most current), the higher gate
let vgp = v(xdut.x1.xfe.xlna.gp)
let vgn = v(xdut.x1.xfe.xlna.gn)
let vgm = vgp*(vgp ge vgn) + vgn*(vgp lt vgn)
let margin = v(vdd) - vgm
echo "gate_margin_v = $&margin"
ac lin 2701 1.3e9 4.0e9
let h = mag((v(xdut.outp) - v(xdut.outn))/(v(sp) - v(sn)))
meas ac fpk max_at h
meas ac hpk max h
set fpkv = $&fpk
set hpkv = $&hpk
noise v(xdut.outp,xdut.outn) vs lin 1 $fpkv $fpkv
let vn2 = inoise_spectrum^2
set vn2v = $&vn2
echo "freq_hz = $fpkv" > nf_input.txt
echo "inoise_v2_per_hz = $vn2v" >> nf_input.txt
echo "source_ohm = 100" >> nf_input.txt
echo "source_temp_c = $tsrcv" >> nf_input.txt
echo "peak_gain = $hpkv" >> nf_input.txt
shell cat nf_input.txt
rusage time
.endc
.end
