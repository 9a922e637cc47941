v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------------------------------
* mixer.sch -- 25 % four-phase passive I/Q mixer, LO buffers
* ----------------------------------------------------------------------------------------------
} -600 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 -240 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -560 -200 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -560 -160 0 0 {name=p3 lab=lo0}
C {devices/ipin.sym} -560 -120 0 0 {name=p4 lab=lo90}
C {devices/ipin.sym} -560 -80 0 0 {name=p5 lab=lo180}
C {devices/ipin.sym} -560 -40 0 0 {name=p6 lab=lo270}
C {devices/iopin.sym} -560 0 0 0 {name=p7 lab=ip}
C {devices/iopin.sym} -560 40 0 0 {name=p8 lab=in}
C {devices/iopin.sym} -560 80 0 0 {name=p9 lab=qp}
C {devices/iopin.sym} -560 120 0 0 {name=p10 lab=qn}
C {devices/ipin.sym} -560 160 0 0 {name=p11 lab=vcm}
C {devices/ipin.sym} -560 200 0 0 {name=p12 lab=en}
C {devices/iopin.sym} -560 240 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -560 280 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -240 0 0 {name=CP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l1 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l2 sig_type=std_logic lab=outp}
T {~1 pF: 1/(wC) = 61 ohm at 2.62 GHz, small against R_G; HPF corner 76 MHz; bottom plate on the
tank side} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 -240 0 0 {name=RGP W=2 L=11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -270 0 0 {name=l3 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 240 -210 0 0 {name=l4 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l5 sig_type=std_logic lab=vss}
T {R_G: W=2 L=11 = 1.99 k tt / 2.19 k ss_cold / 1.66 k ff_cold: R_G+Ron <= 2.33 k at ss_cold
(R_F/(R_G+Ron) >= 6)} 280 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 -240 0 0 {name=RBP W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -270 0 0 {name=l6 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 480 -210 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l8 sig_type=std_logic lab=vss}
T {R_B 150 k tt (129 k ff_cold): holds s at vcm with LO stopped; noise current 1.3% of R_G;
no DC load on vcm} 520 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -240 0 0 {name=MSP0 W=15 L=0.15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l9 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l10 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 740 -210 0 0 {name=l11 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 740 -240 0 0 {name=l12 sig_type=std_logic lab=vss}
T {switch 15/0.15 LVT, 5 x 3 um: Ron 83 tt / 97 ss_cold / 52 ff_cold (gate at vdd, 0.5 V channel),
gate ~16 fF; R_G+Ron 2.29 k at ss_cold} 760 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -240 0 0 {name=MSP90 W=15 L=0.15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l13 sig_type=std_logic lab=g90}
C {devices/lab_pin.sym} 980 -270 0 0 {name=l14 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 980 -210 0 0 {name=l15 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l16 sig_type=std_logic lab=vss}
T {switch 15/0.15 LVT, 5 x 3 um: Ron 83 tt / 97 ss_cold / 52 ff_cold (gate at vdd, 0.5 V channel),
gate ~16 fF; R_G+Ron 2.29 k at ss_cold} 1000 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -240 0 0 {name=MSP180 W=15 L=0.15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l17 sig_type=std_logic lab=g180}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l19 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l20 sig_type=std_logic lab=vss}
T {switch 15/0.15 LVT, 5 x 3 um: Ron 83 tt / 97 ss_cold / 52 ff_cold (gate at vdd, 0.5 V channel),
gate ~16 fF; R_G+Ron 2.29 k at ss_cold} 1240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -240 0 0 {name=MSP270 W=15 L=0.15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -240 0 0 {name=l21 sig_type=std_logic lab=g270}
C {devices/lab_pin.sym} 1460 -270 0 0 {name=l22 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1460 -210 0 0 {name=l23 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l24 sig_type=std_logic lab=vss}
T {switch 15/0.15 LVT, 5 x 3 um: Ron 83 tt / 97 ss_cold / 52 ff_cold (gate at vdd, 0.5 V channel),
gate ~16 fF; R_G+Ron 2.29 k at ss_cold} 1480 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=CN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 90 0 0 {name=l25 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 0 150 0 0 {name=l26 sig_type=std_logic lab=outn}
T {~1 pF: 1/(wC) = 61 ohm at 2.62 GHz, small against R_G; HPF corner 76 MHz; bottom plate on the
tank side} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 120 0 0 {name=RGN W=2 L=11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 90 0 0 {name=l27 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 240 150 0 0 {name=l28 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 220 120 0 0 {name=l29 sig_type=std_logic lab=vss}
T {R_G: W=2 L=11 = 1.99 k tt / 2.19 k ss_cold / 1.66 k ff_cold: R_G+Ron <= 2.33 k at ss_cold
(R_F/(R_G+Ron) >= 6)} 280 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 120 0 0 {name=RBN W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 90 0 0 {name=l30 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 480 150 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 460 120 0 0 {name=l32 sig_type=std_logic lab=vss}
T {R_B 150 k tt (129 k ff_cold): holds s at vcm with LO stopped; noise current 1.3% of R_G;
no DC load on vcm} 520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 120 0 0 {name=MSN0 W=15 L=0.15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 120 0 0 {name=l33 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 740 90 0 0 {name=l34 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 740 150 0 0 {name=l35 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 740 120 0 0 {name=l36 sig_type=std_logic lab=vss}
T {switch 15/0.15 LVT, 5 x 3 um: Ron 83 tt / 97 ss_cold / 52 ff_cold (gate at vdd, 0.5 V channel),
gate ~16 fF; R_G+Ron 2.29 k at ss_cold} 760 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 120 0 0 {name=MSN90 W=15 L=0.15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 120 0 0 {name=l37 sig_type=std_logic lab=g90}
C {devices/lab_pin.sym} 980 90 0 0 {name=l38 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 980 150 0 0 {name=l39 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 980 120 0 0 {name=l40 sig_type=std_logic lab=vss}
T {switch 15/0.15 LVT, 5 x 3 um: Ron 83 tt / 97 ss_cold / 52 ff_cold (gate at vdd, 0.5 V channel),
gate ~16 fF; R_G+Ron 2.29 k at ss_cold} 1000 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 120 0 0 {name=MSN180 W=15 L=0.15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l41 sig_type=std_logic lab=g180}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l42 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l43 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l44 sig_type=std_logic lab=vss}
T {switch 15/0.15 LVT, 5 x 3 um: Ron 83 tt / 97 ss_cold / 52 ff_cold (gate at vdd, 0.5 V channel),
gate ~16 fF; R_G+Ron 2.29 k at ss_cold} 1240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 120 0 0 {name=MSN270 W=15 L=0.15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l45 sig_type=std_logic lab=g270}
C {devices/lab_pin.sym} 1460 90 0 0 {name=l46 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1460 150 0 0 {name=l47 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l48 sig_type=std_logic lab=vss}
T {switch 15/0.15 LVT, 5 x 3 um: Ron 83 tt / 97 ss_cold / 52 ff_cold (gate at vdd, 0.5 V channel),
gate ~16 fF; R_G+Ron 2.29 k at ss_cold} 1480 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPA0 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 520 0 0 {name=l49 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 20 490 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l51 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {NAND pull-up (LO): 32 um, strong against the stack: the 25% pulse narrows, no overlap at any
corner (gap 3 ps at ff_cold, 0.95 V)} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=MPE0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 520 0 0 {name=l53 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 380 490 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 550 0 0 {name=l55 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 380 520 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {NAND pull-up (en): static, only holds nb high when en=0; minimum size
keeps its drain cap off nb} 400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MNA0 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 680 0 0 {name=l57 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 20 650 0 0 {name=l58 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 20 710 0 0 {name=l59 sig_type=std_logic lab=x1_0}
C {devices/lab_pin.sym} 20 680 0 0 {name=l60 sig_type=std_logic lab=vss}
T {NAND pull-down (LO), top of the stack: x1 stays discharged, fast fall; with MPA sets the LO pin
cap (~50 fF, driven through 50 ohm)} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 680 0 0 {name=MNE0 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 680 0 0 {name=l61 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 380 650 0 0 {name=l62 sig_type=std_logic lab=x1_0}
C {devices/lab_pin.sym} 380 710 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 680 0 0 {name=l64 sig_type=std_logic lab=vss}
T {NAND pull-down (en), static, same size as MNA} 400 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=MPD0 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 520 0 0 {name=l65 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 740 490 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 550 0 0 {name=l67 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 740 520 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {driver p 32 um: rise 31 ps tt / 35 ps ss_cold into 2 switch gates (~32 fF) + self; sized
for 4 buffers < 5 mW at 2.62 GHz tt} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 680 0 0 {name=MND0 W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 680 0 0 {name=l69 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 740 650 0 0 {name=l70 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 740 710 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 680 0 0 {name=l72 sig_type=std_logic lab=vss}
T {driver n 12 um: fall 20 ps tt / 21 ps ss_cold; p/n 2.7 with the NAND skew keeps the
pulse <= 25% at every corner} 760 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPA90 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 880 0 0 {name=l73 sig_type=std_logic lab=lo90}
C {devices/lab_pin.sym} 20 850 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 910 0 0 {name=l75 sig_type=std_logic lab=nb90}
C {devices/lab_pin.sym} 20 880 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {NAND pull-up (LO): 32 um, strong against the stack: the 25% pulse narrows, no overlap at any
corner (gap 3 ps at ff_cold, 0.95 V)} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 880 0 0 {name=MPE90 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 880 0 0 {name=l77 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 380 850 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 910 0 0 {name=l79 sig_type=std_logic lab=nb90}
C {devices/lab_pin.sym} 380 880 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {NAND pull-up (en): static, only holds nb high when en=0; minimum size
keeps its drain cap off nb} 400 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNA90 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l81 sig_type=std_logic lab=lo90}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l82 sig_type=std_logic lab=nb90}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l83 sig_type=std_logic lab=x1_90}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l84 sig_type=std_logic lab=vss}
T {NAND pull-down (LO), top of the stack: x1 stays discharged, fast fall; with MPA sets the LO pin
cap (~50 fF, driven through 50 ohm)} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=MNE90 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l85 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 380 1010 0 0 {name=l86 sig_type=std_logic lab=x1_90}
C {devices/lab_pin.sym} 380 1070 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l88 sig_type=std_logic lab=vss}
T {NAND pull-down (en), static, same size as MNA} 400 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=MPD90 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 880 0 0 {name=l89 sig_type=std_logic lab=nb90}
C {devices/lab_pin.sym} 740 850 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 910 0 0 {name=l91 sig_type=std_logic lab=g90}
C {devices/lab_pin.sym} 740 880 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {driver p 32 um: rise 31 ps tt / 35 ps ss_cold into 2 switch gates (~32 fF) + self; sized
for 4 buffers < 5 mW at 2.62 GHz tt} 760 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=MND90 W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l93 sig_type=std_logic lab=nb90}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l94 sig_type=std_logic lab=g90}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l96 sig_type=std_logic lab=vss}
T {driver n 12 um: fall 20 ps tt / 21 ps ss_cold; p/n 2.7 with the NAND skew keeps the
pulse <= 25% at every corner} 760 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=MPA180 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l97 sig_type=std_logic lab=lo180}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l99 sig_type=std_logic lab=nb180}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {NAND pull-up (LO): 32 um, strong against the stack: the 25% pulse narrows, no overlap at any
corner (gap 3 ps at ff_cold, 0.95 V)} 40 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1240 0 0 {name=MPE180 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1240 0 0 {name=l101 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 380 1210 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1270 0 0 {name=l103 sig_type=std_logic lab=nb180}
C {devices/lab_pin.sym} 380 1240 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {NAND pull-up (en): static, only holds nb high when en=0; minimum size
keeps its drain cap off nb} 400 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNA180 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l105 sig_type=std_logic lab=lo180}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l106 sig_type=std_logic lab=nb180}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l107 sig_type=std_logic lab=x1_180}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l108 sig_type=std_logic lab=vss}
T {NAND pull-down (LO), top of the stack: x1 stays discharged, fast fall; with MPA sets the LO pin
cap (~50 fF, driven through 50 ohm)} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1400 0 0 {name=MNE180 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l109 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 380 1370 0 0 {name=l110 sig_type=std_logic lab=x1_180}
C {devices/lab_pin.sym} 380 1430 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l112 sig_type=std_logic lab=vss}
T {NAND pull-down (en), static, same size as MNA} 400 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1240 0 0 {name=MPD180 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1240 0 0 {name=l113 sig_type=std_logic lab=nb180}
C {devices/lab_pin.sym} 740 1210 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l115 sig_type=std_logic lab=g180}
C {devices/lab_pin.sym} 740 1240 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {driver p 32 um: rise 31 ps tt / 35 ps ss_cold into 2 switch gates (~32 fF) + self; sized
for 4 buffers < 5 mW at 2.62 GHz tt} 760 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MND180 W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l117 sig_type=std_logic lab=nb180}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l118 sig_type=std_logic lab=g180}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l120 sig_type=std_logic lab=vss}
T {driver n 12 um: fall 20 ps tt / 21 ps ss_cold; p/n 2.7 with the NAND skew keeps the
pulse <= 25% at every corner} 760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPA270 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l121 sig_type=std_logic lab=lo270}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l123 sig_type=std_logic lab=nb270}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {NAND pull-up (LO): 32 um, strong against the stack: the 25% pulse narrows, no overlap at any
corner (gap 3 ps at ff_cold, 0.95 V)} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1600 0 0 {name=MPE270 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l125 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 380 1570 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1630 0 0 {name=l127 sig_type=std_logic lab=nb270}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {NAND pull-up (en): static, only holds nb high when en=0; minimum size
keeps its drain cap off nb} 400 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MNA270 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l129 sig_type=std_logic lab=lo270}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l130 sig_type=std_logic lab=nb270}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l131 sig_type=std_logic lab=x1_270}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l132 sig_type=std_logic lab=vss}
T {NAND pull-down (LO), top of the stack: x1 stays discharged, fast fall; with MPA sets the LO pin
cap (~50 fF, driven through 50 ohm)} 40 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=MNE270 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1760 0 0 {name=l133 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 380 1730 0 0 {name=l134 sig_type=std_logic lab=x1_270}
C {devices/lab_pin.sym} 380 1790 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l136 sig_type=std_logic lab=vss}
T {NAND pull-down (en), static, same size as MNA} 400 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=MPD270 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l137 sig_type=std_logic lab=nb270}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l139 sig_type=std_logic lab=g270}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {driver p 32 um: rise 31 ps tt / 35 ps ss_cold into 2 switch gates (~32 fF) + self; sized
for 4 buffers < 5 mW at 2.62 GHz tt} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1760 0 0 {name=MND270 W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1760 0 0 {name=l141 sig_type=std_logic lab=nb270}
C {devices/lab_pin.sym} 740 1730 0 0 {name=l142 sig_type=std_logic lab=g270}
C {devices/lab_pin.sym} 740 1790 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1760 0 0 {name=l144 sig_type=std_logic lab=vss}
T {driver n 12 um: fall 20 ps tt / 21 ps ss_cold; p/n 2.7 with the NAND skew keeps the
pulse <= 25% at every corner} 760 1800 0 0 0.2 0.2 {}
