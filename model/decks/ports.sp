* ----------------------------------------------------------------------------------------------
* ports.sp -- the model's port measurements, AC and .noise
* ----------------------------------------------------------------------------------------------
* states (written by the control section):
*   yin_C   tank AC-grounded, RF pins driven, code C   -> ports_yin_C.dat (v, i in, i to tank)
*   zl_C    RF pins AC-grounded, tank driven, code C   -> ports_zl_C.dat
*   rf_C    source to tank as in operation, code C     -> ports_rf_C.dat
*   nz_C    LNA .noise at the tank, code C             -> ports_nz_C.dat
*   mixnz   I baseband .noise with the LO frozen       -> ports_mixnz.dat

* ---- supplies, code, LO frozen (lo0 high through 50 ohm) --------------------------------------
Vdd   vdd   0    {vdd}
Ven   en    0    {vdd}
Iref  vdd   ibias 50u
Vb2   b2    0    0
Vb1   b1    0    0
Vb0   b0    0    0
Vl0   l0s   0    {vdd}
Vl1   l1s   0    0
Vl2   l2s   0    0
Vl3   l3s   0    0
Rl0   l0s   lo0   50
Rl1   l1s   lo90  50
Rl2   l2s   lo180 50
Rl3   l3s   lo270 50

* ---- RF source: 100 ohm differential, board coupling and pad ---------------------------------
Vs    sp    sn    dc 0 ac 1
Rgnd  sn    0     1e9
Rsp   sp    spp   50
Rsn   sn    snn   50
Ckp   spp   rfpx  20p
Ckn   snn   rfnx  20p
Cpp   rfpx  0     150f
Cpn   rfnx  0     150f
* pin current sensors (into the chip)
Vmp   rfpx  rfp   0
Vmn   rfnx  rfn   0

* ---- AC grounds, switched by alter: 1e12 open, 1e-3 shorted ----------------------------------
Rgrp  rfpx  grp   1e12
Rgrn  rfnx  grn   1e12
Cgrp  grp   0     1u
Cgrn  grn   0     1u
Rgtp  outp  gtp   1e12
Rgtn  outn  gtn   1e12
Vgtp  gtp   gtp2  0
Vgtn  gtn   gtn2  0
Cgtp  gtp2  0     1u
Cgtn  gtn2  0     1u

* ---- tank drive: 1 A into outp, out of outn --------------------------------------------------
Iinj  outn  outp  dc 0 ac 0

xdut  rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd 0 outp outn
+     lcm lcm bbip bbip bbin bbin icm icm bbqp bbqp bbqn bbqn qcm qcm hunrx_open

* ---- baseband load ----------------------------------------------------------------------------
Cip   bbip  0     1p
Cin   bbin  0     1p
Cqp   bbqp  0     1p
Cqn   bbqn  0     1p
Rli   bbip  bbin  20k
Rlq   bbqp  bbqn  20k
Vpvdd pvdd  0     {vdd}

.control
set num_threads=1
set numdgt=10
op
let vsup = v(pvdd)
let tsrc = @rsp[temp]
setplot const
let vsup = op1.vsup
let tsrc = op1.tsrc
echo "source_temp_c = $&tsrc" > ports_params.txt
echo "vdd = $&vsup" >> ports_params.txt

setplot const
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
* ---- yin: tank AC-grounded ----
  alter rgtp = 1e-3
  alter rgtn = 1e-3
  ac lin 281 1.60e9 3.00e9
  let vd = v(rfp) - v(rfn)
  let id = i(vmp) - i(vmn)
  let it = i(vgtp) - i(vgtn)
  set file = ports_yin_{$&code}.dat
  wrdata $file vd id it
  destroy
  setplot const
  alter rgtp = 1e12
  alter rgtn = 1e12
* ---- zl: RF pins AC-grounded, tank driven ----
  alter rgrp = 1e-3
  alter rgrn = 1e-3
  alter vs acmag = 0
  alter iinj acmag = 1
  ac lin 281 1.60e9 3.00e9
  let vd = v(outp) - v(outn)
  let id = i(vmp) - i(vmn)
  set file = ports_zl_{$&code}.dat
  wrdata $file vd id
  destroy
  setplot const
  alter rgrp = 1e12
  alter rgrn = 1e12
  alter vs acmag = 1
  alter iinj acmag = 0
* ---- rf: as in operation ----
  ac lin 281 1.60e9 3.00e9
  let h = (v(outp) - v(outn))/(v(sp) - v(sn))
  let vd = v(rfp) - v(rfn)
  let id = i(vmp) - i(vmn)
  set file = ports_rf_{$&code}.dat
  wrdata $file h vd id
  destroy
  setplot const
* ---- nz: LNA noise at the tank, input-referred to the source ----
  noise v(outp,outn) vs lin 141 1.60e9 3.00e9
  setplot noise1
  let vn2 = inoise_spectrum^2
  set file = ports_nz_{$&code}.dat
  wrdata $file vn2
  setplot const
  destroy all
  let code = code + 1
end

* ---- mixnz: I baseband noise, LO frozen, band-0 code ----
alter vb2 dc = $&vsup
alter vb1 dc = 0
alter vb0 dc = $&vsup
noise v(bbip,bbin) vs dec 10 1e5 1e8
setplot noise1
let so2 = onoise_spectrum^2
wrdata ports_mixnz.dat so2
setplot const
destroy all
rusage time
.endc
.end
