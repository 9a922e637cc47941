v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------------------------------
* lna.sch -- differential combined-feedback common-gate LNA
* ----------------------------------------------------------------------------------------------
} -40 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=rfp}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=rfn}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -290 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -230 0 0 {name=p6 lab=vbn_id1}
C {devices/ipin.sym} -400 10 0 0 {name=p14 lab=vbq}
C {devices/ipin.sym} -400 -200 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -400 -170 0 0 {name=p8 lab=vxref}
C {devices/opin.sym} -400 -140 0 0 {name=p9 lab=cmo}
C {devices/ipin.sym} -400 -110 0 0 {name=p10 lab=cmg}
C {devices/ipin.sym} -400 -80 0 0 {name=p11 lab=en}
C {devices/iopin.sym} -400 -50 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 -20 0 0 {name=p13 lab=vss}

T {M1: four segments a side, W 30 each (15 fingers of 2.0 um fed from both ends: under 2 ohm a side,
the hand count in layout/lna.tcl); 120 um a side: more width costs S11 at code 7
(the doubled Cgs) and gives no noise figure back; L 0.15} 0 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1P0 W=30 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l201 lab=gp}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l202 lab=dp0}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l203 lab=rfp}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1N0 W=30 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l205 lab=gn}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l206 lab=dn0}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l207 lab=rfn}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1P1 W=30 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l209 lab=gp}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l210 lab=dp1}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l211 lab=rfp}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M1N1 W=30 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l213 lab=gn}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l214 lab=dn1}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l215 lab=rfn}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M1P2 W=30 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l217 lab=gp}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l218 lab=dp2}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l219 lab=rfp}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M1N2 W=30 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l221 lab=gn}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l222 lab=dn2}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l223 lab=rfn}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M1P3 W=30 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l225 lab=gp}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l226 lab=dp3}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l227 lab=rfp}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M1N3 W=30 L=0.15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l229 lab=gn}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l230 lab=dn3}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l231 lab=rfn}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l232 lab=vss}
T {M2: lvt cascode per segment, W 20 (8 fingers of 2.5 um), gate vcas;
each segment keeps its own cascode node for the gain modes} 800 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=M2P0 W=20 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l233 lab=vcas}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l234 lab=outp}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l235 lab=dp0}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=M2N0 W=20 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l237 lab=vcas}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l238 lab=outn}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l239 lab=dn0}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=M2P1 W=20 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l241 lab=vcas}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l242 lab=outp}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l243 lab=dp1}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=M2N1 W=20 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l245 lab=vcas}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l246 lab=outn}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l247 lab=dn1}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M2P2 W=20 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l249 lab=vcas}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l250 lab=outp}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l251 lab=dp2}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=M2N2 W=20 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l253 lab=vcas}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l254 lab=outn}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l255 lab=dn2}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -200 0 0 {name=M2P3 W=20 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l257 lab=vcas}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l258 lab=outp}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l259 lab=dp3}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=M2N3 W=20 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l261 lab=vcas}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l262 lab=outn}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l263 lab=dn3}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l264 lab=vss}

T {ID1 switch: nfet at the ground end of the sink, gate vbn_id1 (vdd with en): about 15 ohm on,
so the resistor sets the current; off with en = 0} 0 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MIP W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=vbn_id1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l18 lab=sp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MIN W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l21 lab=vbn_id1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l22 lab=sn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
T {ID1 resistor: about 170 ohm (0.4 sq, 10 um wide) from each input; the CMFB holds the
input at vxref (0.42 V at tt, a poly replica), so I = vxref/R is a ratio of poly resistors
(about 2 mA); vxref is as high as the M1 gate row allows at ss_hot} 400 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RDP W=10 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l25 lab=rfp}
C {devices/lab_pin.sym} 400 230 0 0 {name=l26 lab=sp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RDN W=10 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l28 lab=rfn}
C {devices/lab_pin.sym} 600 230 0 0 {name=l29 lab=sn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=vss}

T {CCC: about 5 pF a side, about 55 x Cgs of M1, so the opposite input drives M1's gate fully
(2 pF read 0.1 dB more noise figure at ss, 85 C, res low); each a stack of a cap_mim_m3_1 and a
cap_mim_m3_2 on one metal4 plate (two 25 um units): the gate on the shared metal4, the RF pin
on metal3 and metal5, so no plate of the gate faces the substrate (50 fF on a gate costs
0.06 dB at ss_hot) and the footprint halves} 0 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CCP model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l31 lab=gn}
C {devices/lab_pin.sym} 0 430 0 0 {name=l32 lab=rfp}
C {sky130_fd_pr/cap_mim_m3_2.sym} 100 400 0 0 {name=CCP2 model=cap_mim_m3_2 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 100 370 0 0 {name=l301 lab=rfp}
C {devices/lab_pin.sym} 100 430 0 0 {name=l302 lab=gn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CCN model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l33 lab=gp}
C {devices/lab_pin.sym} 200 430 0 0 {name=l34 lab=rfn}
C {sky130_fd_pr/cap_mim_m3_2.sym} 300 400 0 0 {name=CCN2 model=cap_mim_m3_2 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 0 {name=l303 lab=rfn}
C {devices/lab_pin.sym} 300 430 0 0 {name=l304 lab=gp}
T {M1 gate feeds: 2.5 k from cmg; with the 5 pF CCC the gate pole stays near 13 MHz for the CMFB;
negligible RF loss against the CCC} 400 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RGP W=1 L=6.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l35 lab=gp}
C {devices/lab_pin.sym} 400 430 0 0 {name=l36 lab=cmg}
C {devices/lab_pin.sym} 380 400 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RGN W=1 L=6.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l38 lab=gn}
C {devices/lab_pin.sym} 600 430 0 0 {name=l39 lab=cmg}
C {devices/lab_pin.sym} 580 400 0 0 {name=l40 lab=vss}

T {MP: gmMP about 0.5 mS at 90-125 uA, strong inversion (Vov about 0.3 V) for a small temperature
swing; g = gmMP*ZL 0.36-0.45 over codes at tt; L 0.25: at L 0.5 its transconductance
lagged 30 degrees at 3 GHz, which showed at the RF pins as 0.28 pF and cost
S11} 0 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPP W=10 L=0.25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l41 lab=mgp}
C {devices/lab_pin.sym} 20 570 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 lab=rfn}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPN W=10 L=0.25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l45 lab=mgn}
C {devices/lab_pin.sym} 220 570 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 0 {name=l47 lab=rfp}
C {devices/lab_pin.sym} 220 600 0 0 {name=l48 lab=vdd}
T {MP gate coupling: 0.5 pF, 25 x MP's Cgs, so the tank swing reaches the gate; with 20 k the
corner is 16 MHz} 400 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CMP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 400 630 0 0 {name=l50 lab=mgp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CMN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} 600 630 0 0 {name=l52 lab=mgn}
T {MP gate bias: 20 k to vbp, high against the 0.5 pF at RF} 800 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RMP W=1 L=54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l53 lab=mgp}
C {devices/lab_pin.sym} 800 630 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=RMN W=1 L=54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l56 lab=mgn}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 980 600 0 0 {name=l58 lab=vss}

T {CMFB sense: 2 x 10 k, 20 k across the inputs, negligible against 100 ohm} 0 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RSP W=1 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l59 lab=rfp}
C {devices/lab_pin.sym} 0 830 0 0 {name=l60 lab=cms}
C {devices/lab_pin.sym} -20 800 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=RSN W=1 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l62 lab=rfn}
C {devices/lab_pin.sym} 200 830 0 0 {name=l63 lab=cms}
C {devices/lab_pin.sym} 180 800 0 0 {name=l64 lab=vss}
T {CMFB tail: 10 uA from vbpc (1:1 with the bias line's L 1, W 8 diode)} 400 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MT W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=l65 lab=vbpc}
C {devices/lab_pin.sym} 420 770 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 420 830 0 0 {name=l67 lab=tail}
C {devices/lab_pin.sym} 420 800 0 0 {name=l68 lab=vdd}
T {CMFB pair: lvt PMOS, so a 0.42 V input leaves the tail
headroom at ss_cold; L 1 for offset} 600 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 800 0 0 {name=l69 lab=cms}
C {devices/lab_pin.sym} 620 770 0 0 {name=l70 lab=tail}
C {devices/lab_pin.sym} 620 830 0 0 {name=l71 lab=ya}
C {devices/lab_pin.sym} 620 800 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l73 lab=vxref}
C {devices/lab_pin.sym} 820 770 0 0 {name=l74 lab=tail}
C {devices/lab_pin.sym} 820 830 0 0 {name=l75 lab=x}
C {devices/lab_pin.sym} 820 800 0 0 {name=l76 lab=vdd}
T {CMFB first-stage mirror load, L 2 for gain} 1000 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=ML1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 800 0 0 {name=l77 lab=ya}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l78 lab=ya}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=ML2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l81 lab=ya}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l82 lab=x}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l84 lab=vss}

T {CMFB second stage: NMOS common source (its gate sits at the mirror's 0.6 V), 80 uA PMOS source:
slews the gate network (2 x 5 pF) at start-up; cmo reaches the
1.2-1.46 V the M1 gates need} 0 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M2S W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l85 lab=x}
C {devices/lab_pin.sym} 20 970 0 0 {name=l86 lab=cmo}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M2L W=64 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l89 lab=vbpc}
C {devices/lab_pin.sym} 220 970 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l91 lab=cmo}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l92 lab=vdd}
T {Miller capacitor: about 1.25 pF sets the CMFB crossover near 2-6 MHz, below the M1 gate pole
(2.5 k with 5 pF of CCC and Cgs per gate)} 400 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CC model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 0 {name=l93 lab=x}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l94 lab=cmo}
T {en buffer to the cascode gates: two inverters (small: they switch only
with en)} 600 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MI1P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l95 lab=en}
C {devices/lab_pin.sym} 620 970 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l97 lab=enb}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MI1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l99 lab=en}
C {devices/lab_pin.sym} 820 970 0 0 {name=l100 lab=enb}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MI2P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l103 lab=enb}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l105 lab=vcas}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MI2N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l107 lab=enb}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l108 lab=vcas}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l110 lab=vss}
T {Cascode gate decoupling: 1 pF holds vcas at AC ground against the
inverter's on-resistance} 1400 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l111 lab=vcas}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l112 lab=vss}

T {Injector: PMOS from vdd into each input, mirrored 1:30 from the bias leaf's vbq replica;
it returns at cold and fast corners the share of the ID1 current that M1 does not need
(about 0.8 mA at ff_cold, off when hot): gm1 within 19-23 mS over the corners; W 12.6, L 0.15
(6 fingers): its drain adds about 5 fF to the input, W 50 at L 0.5 cost 0.012 dB at ss_hot} 0 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MJP W=12.6 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l265 lab=vbq}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l266 lab=jsp}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l267 lab=rfp}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MJN W=12.6 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l269 lab=vbq}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l270 lab=jsn}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l271 lab=rfn}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l272 lab=vdd}
T {Injector degeneration: about 340 ohm, 1/30 of the replica's, so its noise
stays under the ID1 resistor's; 0.27 V at 0.8 mA} 400 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RJP W=5.73 L=4.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l274 lab=jsp}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l275 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RJN W=5.73 L=4.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l276 lab=vdd}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l277 lab=jsn}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l278 lab=vss}
T {vbq decoupling: 0.8 pF to vdd, the line's noise common to both inputs} 800 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CJ model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l279 lab=vbq}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l280 lab=vdd}
