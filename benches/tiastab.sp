* ----------------------------------------------------------------------------------------------
* tiastab.sp -- TIA differential and common-mode phase margins, AC
* ----------------------------------------------------------------------------------------------
.include benches/common_top.inc
.include spice/bands.spice
.param band=0 edge=0

* ---- supply, reference, enable, band 0's code ------------------------------------------------
Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iref  vdd   ibias 50u
Vb2   b2    0     {vdd*band_b2}
Vb1   b1    0     {vdd*band_b1}
Vb0   b0    0     {vdd*band_b0}

* ---- LO: lo0 high or all low (set by the control section), through 50 ohm --------------------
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

* ---- Tian probes: driving op/on/cmo, driven fp/fn/cmi, n sides at 180 degrees ----------------
Vtip  ifp   iop   dc 0 ac 0
Vtin  ifn   ion   dc 0 ac 0 180
Itip  0     ifp   dc 0 ac 0
Itin  0     ifn   dc 0 ac 0 180
Vtic  icmi  icmo  dc 0 ac 0
Itic  0     icmi  dc 0 ac 0
Vtqp  qfp   qop   dc 0 ac 0
Vtqn  qfn   qon   dc 0 ac 0 180
Itqp  0     qfp   dc 0 ac 0
Itqn  0     qfn   dc 0 ac 0 180
Vtqc  qcmi  qcmo  dc 0 ac 0
Itqc  0     qcmi  dc 0 ac 0

* ---- receiver, TIA loops open, and baseband load on the TIA outputs --------------------------
xdut rfp rfn lo0 lo90 lo180 lo270 b2 b1 b0 en ibias vdd 0 outp outn
+ lcm lcm iop ifp ion ifn icmo icmi qop qfp qon qfn qcmo qcmi hunrx_open
Cip   iop   0     1p
Cin   ion   0     1p
Cqp   qop   0     1p
Cqn   qon   0     1p
Rli   iop   ion   20k
Rlq   qop   qon   20k
Vpvdd pvdd  0     {vdd}              $ vdd handed to the control section

* ---- per state and loop: T(f) to tian_sSTATE_TIA_dm.dat / _cm.dat ----------------------------
.control
set num_threads=1
op
let vsup = v(pvdd)
setplot const
let vsup = op1.vsup
* loop index: 0 TIA I differential, 1 TIA I common mode, 2 TIA Q differential, 3 TIA Q common mode
let state = 0
while state < 2
  if state = 0
    alter vl0 dc = $&vsup
  else
    alter vl0 dc = 0
  end
  let lp = 0
  while lp < 4
    if lp = 0
      alter vtip acmag = 1
      alter vtin acmag = 1
    end
    if lp = 1
      alter vtic acmag = 1
    end
    if lp = 2
      alter vtqp acmag = 1
      alter vtqn acmag = 1
    end
    if lp = 3
      alter vtqc acmag = 1
    end
    ac dec 40 1e3 1e10
    if lp = 0
      let v1 = (v(ifp) - v(ifn))/2
      let i1 = (i(vtip) - i(vtin))/2
    end
    if lp = 1
      let v1 = v(icmi)
      let i1 = i(vtic)
    end
    if lp = 2
      let v1 = (v(qfp) - v(qfn))/2
      let i1 = (i(vtqp) - i(vtqn))/2
    end
    if lp = 3
      let v1 = v(qcmi)
      let i1 = i(vtqc)
    end
    set p1 = $curplot
    alter vtip acmag = 0
    alter vtin acmag = 0
    alter vtic acmag = 0
    alter vtqp acmag = 0
    alter vtqn acmag = 0
    alter vtqc acmag = 0
    if lp = 0
      alter itip acmag = 1
      alter itin acmag = 1
    end
    if lp = 1
      alter itic acmag = 1
    end
    if lp = 2
      alter itqp acmag = 1
      alter itqn acmag = 1
    end
    if lp = 3
      alter itqc acmag = 1
    end
    ac dec 40 1e3 1e10
    if lp = 0
      let v2 = (v(ifp) - v(ifn))/2
      let i2 = (i(vtip) - i(vtin))/2
    end
    if lp = 1
      let v2 = v(icmi)
      let i2 = i(vtic)
    end
    if lp = 2
      let v2 = (v(qfp) - v(qfn))/2
      let i2 = (i(vtqp) - i(vtqn))/2
    end
    if lp = 3
      let v2 = v(qcmi)
      let i2 = i(vtqc)
    end
    alter itip acmag = 0
    alter itin acmag = 0
    alter itic acmag = 0
    alter itqp acmag = 0
    alter itqn acmag = 0
    alter itqc acmag = 0
    let i1 = {$p1}.i1
    let v1 = {$p1}.v1
    let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    if lp = 0
      set file = tian_s{$&state}_i_dm.dat
    end
    if lp = 1
      set file = tian_s{$&state}_i_cm.dat
    end
    if lp = 2
      set file = tian_s{$&state}_q_dm.dat
    end
    if lp = 3
      set file = tian_s{$&state}_q_cm.dat
    end
    wrdata $file t
    destroy
    destroy $p1
    let lp = lp + 1
  end
  let state = state + 1
end
rusage time
.endc
.end
