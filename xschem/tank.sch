v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------------------------------
* tank.sch -- 3-bit switched MIM array across the coil
* ----------------------------------------------------------------------------------------------
} -400 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=b0}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {bk = 0 switches the bit's units in: code 0 = lowest band,
code 7 = highest} -400 -320 0 0 0.2 0.2 {}
T {Unit MIM 9.7 um square (about 194 fF): with no fixed MIM, 7 units a side hold code 0 at or below
1.80 GHz at ff_cold once extracted.} -400 -280 0 0 0.2 0.2 {}
T {Off, a unit is its MIM in series with the switch junctions and the drawn finger coupling (about
1.2 fF per finger, counted twice differentially): off is about 0.13 of on here and 0.25 drawn
(ss_hot), and the switch width sets both the range and the on-state Q.} -400 -240 0 0 0.2 0.2 {}
T {unit b2 (weight 4)} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP2 model=cap_mim_m3_1 W=9.7 L=9.7 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ip2}
T {4 units, about 776 fF} 10 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=CN2 model=cap_mim_m3_1 W=9.7 L=9.7 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 120 30 0 0 {name=l4 lab=in2}
T {mirror of CP for outn} 130 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 160 0 0 {name=MS2 W=297 L=0.15 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 40 160 0 0 {name=l5 lab=g2}
C {devices/lab_pin.sym} 80 130 0 0 {name=l6 lab=ip2}
C {devices/lab_pin.sym} 80 190 0 0 {name=l7 lab=in2}
C {devices/lab_pin.sym} 80 160 0 0 {name=l8 lab=vss}
T {lvt, W=297 in 36 x 8.25 um, L=0.15: Ron about 2.9 ohm at tt; lvt for about 10 % less off
capacitance and 4 % less Ron than nfet_01v8; 74.25 um a unit (9 fingers of 8.25 um): a tenth
finger a unit would lower code 7 by about 60 MHz once drawn and raise the LNA loop
gain at code 0 by under 1 %} 90 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=RP2 W=0.35 L=19.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 130 0 0 {name=l9 lab=ip2}
C {devices/lab_pin.sym} 300 190 0 0 {name=l10 lab=pl2}
C {devices/lab_pin.sym} 280 160 0 0 {name=l11 lab=vss}
T {20k (0.35 x 19.2 um): plate DC, vdd off / 0 on; off-unit loss >= 16k per side at 2.8 GHz, far
above the coil (1k)} 320 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 160 0 0 {name=RN2 W=0.35 L=19.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l12 lab=in2}
C {devices/lab_pin.sym} 420 190 0 0 {name=l13 lab=pl2}
C {devices/lab_pin.sym} 400 160 0 0 {name=l14 lab=vss}
T {20k, as RP} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 320 0 0 {name=MPA2 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 320 0 0 {name=l15 lab=b2}
C {devices/lab_pin.sym} 80 290 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 80 350 0 0 {name=l17 lab=g2}
C {devices/lab_pin.sym} 80 320 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 60 440 0 0 {name=MNA2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 440 0 0 {name=l19 lab=b2}
C {devices/lab_pin.sym} 80 410 0 0 {name=l20 lab=g2}
C {devices/lab_pin.sym} 80 470 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 80 440 0 0 {name=l22 lab=vss}
T {gate inverter: bit 0 -> gate high (unit in); near-minimum, switches
only on a code change} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=MPB2 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 320 0 0 {name=l23 lab=g2}
C {devices/lab_pin.sym} 320 290 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 320 350 0 0 {name=l25 lab=pl2}
C {devices/lab_pin.sym} 320 320 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=MNB2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 440 0 0 {name=l27 lab=g2}
C {devices/lab_pin.sym} 320 410 0 0 {name=l28 lab=pl2}
C {devices/lab_pin.sym} 320 470 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 320 440 0 0 {name=l30 lab=vss}
T {plate-pull inverter: plates to 0 when in, to vdd when out; drives two 20k
loads} 330 400 0 0 0.2 0.2 {}
T {unit b1 (weight 2)} 1200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CP1 model=cap_mim_m3_1 W=9.7 L=9.7 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l32 lab=ip1}
T {2 units, about 388 fF} 1210 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 0 {name=CN1 model=cap_mim_m3_1 W=9.7 L=9.7 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l34 lab=in1}
T {mirror of CP for outn} 1330 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 160 0 0 {name=MS1 W=148.5 L=0.15 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l35 lab=g1}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l36 lab=ip1}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l37 lab=in1}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l38 lab=vss}
T {lvt, W=148.5 in 18 x 8.25 um, L=0.15: Ron about 5.8 ohm at tt (half the MSB switch);
off/on as the MSB unit} 1290 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 160 0 0 {name=RP1 W=0.35 L=19.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l39 lab=ip1}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l40 lab=pl1}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l41 lab=vss}
T {20k (0.35 x 19.2 um): plate DC, vdd off / 0 on; off-unit loss >= 16k per side at 2.8 GHz, far
above the coil (1k)} 1520 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1620 160 0 0 {name=RN1 W=0.35 L=19.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l42 lab=in1}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l43 lab=pl1}
C {devices/lab_pin.sym} 1600 160 0 0 {name=l44 lab=vss}
T {20k, as RP} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 320 0 0 {name=MPA1 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l45 lab=b1}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l47 lab=g1}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MNA1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l49 lab=b1}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l50 lab=g1}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l52 lab=vss}
T {gate inverter: bit 0 -> gate high (unit in); near-minimum, switches
only on a code change} 1290 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MPB1 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l53 lab=g1}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l55 lab=pl1}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=MNB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l57 lab=g1}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l58 lab=pl1}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l60 lab=vss}
T {plate-pull inverter: plates to 0 when in, to vdd when out; drives two
20k loads} 1530 400 0 0 0.2 0.2 {}
T {unit b0 (weight 1)} 2400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CP0 model=cap_mim_m3_1 W=9.7 L=9.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l62 lab=ip0}
T {1 unit, about 194 fF} 2410 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 0 0 0 {name=CN0 model=cap_mim_m3_1 W=9.7 L=9.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l63 lab=outn}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l64 lab=in0}
T {mirror of CP for outn} 2530 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 160 0 0 {name=MS0 W=74.25 L=0.15 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2440 160 0 0 {name=l65 lab=g0}
C {devices/lab_pin.sym} 2480 130 0 0 {name=l66 lab=ip0}
C {devices/lab_pin.sym} 2480 190 0 0 {name=l67 lab=in0}
C {devices/lab_pin.sym} 2480 160 0 0 {name=l68 lab=vss}
T {lvt, W=74.25 in 9 x 8.25 um, L=0.15: Ron about 11.6 ohm at tt (a quarter of the MSB switch);
off/on as the MSB unit} 2490 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 160 0 0 {name=RP0 W=0.35 L=19.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l69 lab=ip0}
C {devices/lab_pin.sym} 2700 190 0 0 {name=l70 lab=pl0}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l71 lab=vss}
T {20k (0.35 x 19.2 um): plate DC, vdd off / 0 on; off-unit loss >= 16k per side at 2.8 GHz, far
above the coil (1k)} 2720 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2820 160 0 0 {name=RN0 W=0.35 L=19.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l72 lab=in0}
C {devices/lab_pin.sym} 2820 190 0 0 {name=l73 lab=pl0}
C {devices/lab_pin.sym} 2800 160 0 0 {name=l74 lab=vss}
T {20k, as RP} 2840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 320 0 0 {name=MPA0 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 320 0 0 {name=l75 lab=b0}
C {devices/lab_pin.sym} 2480 290 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 2480 350 0 0 {name=l77 lab=g0}
C {devices/lab_pin.sym} 2480 320 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 440 0 0 {name=MNA0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 440 0 0 {name=l79 lab=b0}
C {devices/lab_pin.sym} 2480 410 0 0 {name=l80 lab=g0}
C {devices/lab_pin.sym} 2480 470 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2480 440 0 0 {name=l82 lab=vss}
T {gate inverter: bit 0 -> gate high (unit in); near-minimum, switches
only on a code change} 2490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 320 0 0 {name=MPB0 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l83 lab=g0}
C {devices/lab_pin.sym} 2720 290 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2720 350 0 0 {name=l85 lab=pl0}
C {devices/lab_pin.sym} 2720 320 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 440 0 0 {name=MNB0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 440 0 0 {name=l87 lab=g0}
C {devices/lab_pin.sym} 2720 410 0 0 {name=l88 lab=pl0}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2720 440 0 0 {name=l90 lab=vss}
T {plate-pull inverter: plates to 0 when in, to vdd when out; drives two
20k loads} 2730 400 0 0 0.2 0.2 {}
