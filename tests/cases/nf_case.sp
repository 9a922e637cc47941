* ----------------------------------------------------------------------------------------------
* nf_case.sp -- known-answer noise figure case for nf290.py
* ----------------------------------------------------------------------------------------------
* The test fills in @TEMP@ (deg C) and @DUT@ (1 noiseless amplifier, 2 matched pad).
.temp @TEMP@
.param dt='16.85 - (@TEMP@)'

* ---- the lnanoise bench's source, resistors at the circuit temperature -----------------------
Vs sp sn dc 0 ac 1
Rgnd sn 0 1e9
Rsp sp a 50
Rsn sn b 50

* ---- two-port under test ---------------------------------------------------------------------
.if (@DUT@ == 1)
Eamp e f a b 10                      $ ideal, gain 10: NF 0 dB
Rf f 0 1k noisy=0
RL e f 100 noisy=0
.else
R1 a c 8.5786 dtemp={dt}             $ 3.01 dB T pad at 290 K: NF 3.01 dB
R2 b d 8.5786 dtemp={dt}
R3 c d 282.84 dtemp={dt}
R4 c e 8.5786 dtemp={dt}
R5 d f 8.5786 dtemp={dt}
RL e f 100 noisy=0
.endif

* ---- .noise at 2.3 GHz, nf_input.txt as benches/lnanoise.sp writes it ------------------------
.control
set numdgt=10
op
let tsrc = @rsp[temp]
set tsrcv = $&tsrc
noise v(e,f) vs lin 1 2.3e9 2.3e9
let vn2 = inoise_spectrum^2
set vn2v = $&vn2
echo "freq_hz = 2.3e9" > nf_input.txt
echo "inoise_v2_per_hz = $vn2v" >> nf_input.txt
echo "source_ohm = 100" >> nf_input.txt
echo "source_temp_c = $tsrcv" >> nf_input.txt
.endc
.end
