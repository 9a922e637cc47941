v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------------------------------
* bias.sch -- mirror tree, bias lines and reference voltages
* ----------------------------------------------------------------------------------------------
} -40 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -400 -350 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=b2}
C {devices/opin.sym} -400 -290 0 0 {name=p4 lab=vbn_id1}
C {devices/opin.sym} -400 -50 0 0 {name=p12 lab=vbq}
C {devices/opin.sym} -400 -260 0 0 {name=p5 lab=vbp_mp}
C {devices/opin.sym} -400 -230 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -400 -200 0 0 {name=p7 lab=vbp}
C {devices/opin.sym} -400 -170 0 0 {name=p8 lab=vxref}
C {devices/opin.sym} -400 -140 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} -400 -110 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p11 lab=vss}

T {Local inverters for en and b2: minimum size, static} 0 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIEP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MIEN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MIBP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=b2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=b2b}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MIBN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=b2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 lab=b2b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}

T {Reference: ibias passes S1 (on with en) into the diode MR; S2 dumps it to vss when en = 0,
S3 then holds vbn at vss} 0 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 20 170 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MS2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l21 lab=enb}
C {devices/lab_pin.sym} 220 170 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 220 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
T {MR: reference diode, L 1 for matching, 2.5 uA/um} 400 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MR W=20 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 420 170 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 620 170 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}

T {vbp: 100 uA (MN1, W 40) into the PMOS diode MPD (L 1, W 80: 10 uA per W 8); the line drives
about 15 pF of mirror gates in the TIAs and the LNA, so 100 uA slews it in about 0.2 us at start-up;
S4 pulls vbp to vdd when en = 0} 0 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 W=40 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 20 370 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPD W=80 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 220 370 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 0 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 220 400 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 420 370 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 0 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 420 400 0 0 {name=l44 lab=vdd}

T {vbn_id1: the gate of the LNA's ID1 switches, vdd with en and 0 without: an inverter from enb (the
sinks' current is set by their poly resistors and vxref)} 0 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPI W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l45 lab=enb}
C {devices/lab_pin.sym} 20 570 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 lab=vbn_id1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l49 lab=enb}
C {devices/lab_pin.sym} 220 570 0 0 {name=l50 lab=vbn_id1}
C {devices/lab_pin.sym} 220 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l52 lab=vss}

T {MP bias: 62.5 uA (MN2, W 25) plus a 30 uA leg (MN3, W 12, through SL, on when b2 = 0) into
MPM (L 0.25, W 5 = MP/2, same finger as MP): g 0.37-0.45 over the codes at tt with the tank bus
resistance in; the leg makes up the coil's lower Rp at codes 0-3} 0 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN2 W=25 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 20 770 0 0 {name=l67 lab=vbp_mp}
C {devices/lab_pin.sym} 20 830 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MN3 W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 220 770 0 0 {name=l71 lab=leg}
C {devices/lab_pin.sym} 220 830 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MSL W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=l74 lab=b2b}
C {devices/lab_pin.sym} 420 770 0 0 {name=l75 lab=vbp_mp}
C {devices/lab_pin.sym} 420 830 0 0 {name=l76 lab=leg}
C {devices/lab_pin.sym} 420 800 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPM W=5 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 800 0 0 {name=l78 lab=vbp_mp}
C {devices/lab_pin.sym} 620 770 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 620 830 0 0 {name=l80 lab=vbp_mp}
C {devices/lab_pin.sym} 620 800 0 0 {name=l81 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MS6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l82 lab=en}
C {devices/lab_pin.sym} 820 770 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 820 830 0 0 {name=l84 lab=vbp_mp}
C {devices/lab_pin.sym} 820 800 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=CMPB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l86 lab=vbp_mp}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l87 lab=vdd}

T {vxref, vcm: 50 uA (5 x MPD) into res_high_po strings (vxref 0.42 V, vcm 0.50 V at tt),
decoupled by 0.8 pF; the voltages follow the poly corner (vxref 0.49 V at ss_hot, where
M1's gate must stay 0.2 V under vdd), and the loops are judged against these nodes} 0 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP2 W=40 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l88 lab=vbp}
C {devices/lab_pin.sym} 20 970 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l90 lab=vxref}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=RX W=1 L=23.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l92 lab=vxref}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CX model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 0 {name=l95 lab=vxref}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MP3 W=40 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l97 lab=vbp}
C {devices/lab_pin.sym} 620 970 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l99 lab=vcm}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=RC W=1 L=28.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l101 lab=vcm}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=CCM model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l104 lab=vcm}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l105 lab=vss}

T {vbq, the LNA injectors' gate: QA, lvt, and QB, standard Vt, share one gate voltage in weak
and moderate inversion; QB's current (about 27 uA at tt) rises with temperature and with the
slow corner, as M1's need for current does (1.6x at ss_hot, 0.5x at ff_cold)} 0 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MQS W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l201 lab=vbp}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l203 lab=qa}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 0 {name=MQA W=80 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l205 lab=qa}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l206 lab=qa}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MQB W=640 L=1 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l209 lab=qa}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l210 lab=qb}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l212 lab=vss}
T {QB's current mirrored 1:1.67 into vbq, where MQC draws 51 uA from vbn (W 20.3):
the replica MJD carries what is left, max(0, 51 uA - 1.67 I(QB)), a few uA at tt,
about 26 uA at ff_cold, none when hot} 600 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MQP1 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l213 lab=qb}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l215 lab=qb}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MQP2 W=26.7 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l217 lab=qb}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l219 lab=vbq}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MQC W=20.3 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l221 lab=vbn}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l222 lab=vbq}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l224 lab=vss}
T {Injector replica: 1/30 of MJP/MJN (W 0.42, L 0.15) over 10 k, so the LNA's injectors
sit at the same current density; MSQ holds vbq at vdd with en = 0} 0 1310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MJD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l225 lab=vbq}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l226 lab=jd}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l227 lab=vbq}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=RJD W=1 L=30.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l230 lab=jd}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MSQ W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l232 lab=en}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l234 lab=vbq}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l235 lab=vdd}
