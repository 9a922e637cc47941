lnanoise -- HUNRX LNA noise figure at the tank peak of code 7, .noise, source referred to 290 K
* Whole receiver (mixer with lo0 high loads the tank, as in operation); 100 ohm differential
* source (one floating source, 50 ohm each side, 20 pF board coupling, 150 fF pad per pin).
* Output: the differential tank voltage.  The peak of |v(tank)/v(source)| at code 7 is found by
* AC, then .noise there.  ngspice gives the source resistors the circuit temperature; the deck
* writes the input-referred noise, the source resistance and the source resistors' temperature
* (as ngspice reports it) to nf_input.txt, and benches/nf290.py refers the source to 290 K:
*   F = (vn_in^2 - 4 k Ts R + 4 k T0 R) / (4 k T0 R),  T0 = 290 K,  nf_db = 10 log10 F.
* The default sparse solver is used (KLU breaks .noise).
.include benches/common_top.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref vdd ibias 50u
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}
Vl0 l0s 0 {vdd}
Vl1 l1s 0 0
Vl2 l2s 0 0
Vl3 l3s 0 0
Rl0 l0s lo0 50
Rl1 l1s lo90 50
Rl2 l2s lo180 50
Rl3 l3s lo270 50

Vs sp sn dc 0 ac 1
Rgnd sn 0 1e9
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

.control
set numdgt=10
set num_threads=1
op
let tsrc = @rsp[temp]
set tsrcv = $&tsrc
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
.endc
.end
