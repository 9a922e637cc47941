v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------------------------------
* tia.sch -- first-order TIA on a two-stage Miller OTA
* ----------------------------------------------------------------------------------------------
} -400 -340 0 0 0.3 0.3 {}
T {Start-up: MDP/MDN sense an input above about 0.75 V and pull det low; MUP/MUN then lift x1p/x1n,
so the second stage pulls the outputs and, through R_F, the inputs back to 0.5 V. All four are
off in normal use.} -400 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=op}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=fp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=fn}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=cmo}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=cmi}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=vbn}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=vbp}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MT W=192 L=1 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MT: 240 uA tail = 24 x vbp unit (W=8 L=1)} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 0 0 {name=MP1 W=160 L=0.7 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 1 {name=l5 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 700 0 0 1 {name=l8 sig_type=std_logic lab=tail}
T {MP1: lvt pair 120 uA each: gm 1.4 mS, L=0.7 for gm/gds ~30; Vsg 0.5-0.7 V leaves tail
headroom at 0.5 V CM} 620 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 0 0 0 {name=MP2 W=160 L=0.7 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l9 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l12 sig_type=std_logic lab=tail}
T {MP2: matched to MP1} 1100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MNL1 W=36 L=1 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l21 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l22 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MNL1: lvt, the whole 120 uA load = 3 x MCD, so no fixed share from vbn sets the CM error and the
CMFB can sink twice the load; L=1 for low flicker} 2540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MNL2 W=36 L=1 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MNL2: matched to MNL1} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 200 0 0 {name=MN2P W=60 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l29 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 660 200 0 0 {name=l30 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 700 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MN2P: lvt CS 300 uA: gm 3.9 mS puts output pole >5x crossover; Vgs ~0.6 V keeps
pair in saturation} 620 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 200 0 0 {name=MN2N W=60 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l33 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l34 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {MN2N: matched to MN2P} 1100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 200 0 0 {name=MP3P W=240 L=1 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 230 0 1 {name=l37 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1660 170 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {MP3P: 300 uA source = 30 x vbp unit} 1580 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 200 0 0 {name=MP3N W=240 L=1 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 230 0 1 {name=l41 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2140 170 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {MP3N: matched to MP3P} 2060 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=RZP W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l45 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l46 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l47 sig_type=std_logic lab=vss}
T {RZP: Rz 4.6 k: Miller LHP zero ~75 MHz gives phase lead for the all-switches-off loop
(3.8 k left 60 deg at 85 C, low-resistance poly)} 2540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CCP model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 1 {name=l48 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 200 430 0 1 {name=l49 sig_type=std_logic lab=op}
T {CCP: Cc 0.50 pF: GBW = gm1/(2 pi Cc) ~440 MHz; bottom plate on low-Z
output} 140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 400 0 0 {name=RZN W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 370 0 1 {name=l50 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 680 430 0 1 {name=l51 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 660 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {RZN: matched to RZP} 620 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 400 0 0 {name=CCN model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 370 0 1 {name=l53 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l54 sig_type=std_logic lab=on}
T {CCN: matched to CCP} 1100 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 400 0 0 {name=RFP W=1 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 370 0 1 {name=l55 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1640 430 0 1 {name=l56 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l57 sig_type=std_logic lab=vss}
T {RFP: R_F 14.0 k: transimpedance} 1580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 400 0 0 {name=CFP model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l58 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l59 sig_type=std_logic lab=fp}
T {CFP: C_F 0.40 pF: R_F C_F pole 28 MHz, closed-loop -3 dB ~22 MHz with
the mixer at 2.2 k} 2060 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 400 0 0 {name=RFN W=1 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 370 0 1 {name=l60 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2600 430 0 1 {name=l61 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {RFN: matched to RFP} 2540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CFN model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 1 {name=l63 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 630 0 1 {name=l64 sig_type=std_logic lab=fn}
T {CFN: matched to CFP} 140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 600 0 0 {name=CIN1 model=cap_mim_m3_1 W=14.2 L=14.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 570 0 1 {name=l65 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 680 630 0 1 {name=l66 sig_type=std_logic lab=inn}
T {CIN1: C_in 2x0.4 pF anti-parallel: absorbs LO-rate current (about 25 ohm a side at 2 f_LO
against R_G 2 k), symmetric plates. 2x1 pF put the loop's crossover on the R_F C_F zero of its
feedback factor: a closed-loop pair (zeta 0.8), 2 % step overshoot, 50 ns tail} 620 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 600 0 0 {name=CIN2 model=cap_mim_m3_1 W=14.2 L=14.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l67 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1160 630 0 1 {name=l68 sig_type=std_logic lab=inp}
T {CIN2: second half of C_in} 1100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 600 0 0 {name=RS1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 570 0 1 {name=l69 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1640 630 0 1 {name=l70 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l71 sig_type=std_logic lab=vss}
T {RS1: CM sense 51 k each: light load next to 20 k across outputs} 1580 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 600 0 0 {name=RS2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l72 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l73 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l74 sig_type=std_logic lab=vss}
T {RS2: matched to RS1} 2060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=CS1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 570 0 1 {name=l75 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2600 630 0 1 {name=l76 sig_type=std_logic lab=fp}
T {CS1: 50 fF: cancels sense-node pole} 2540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CS2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 1 {name=l77 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 200 830 0 1 {name=l78 sig_type=std_logic lab=fn}
T {CS2: matched to CS1} 140 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 800 0 0 {name=MCTA W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 830 0 1 {name=l79 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 660 800 0 0 {name=l80 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 700 770 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 800 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {MCTA: 40 uA half tail = 4 x vbp unit; split in two so RDG degenerates the
pair with no DC drop} 620 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 800 0 0 {name=MC1 W=48 L=0.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 830 0 1 {name=l83 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l84 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 1180 770 0 1 {name=l85 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1180 800 0 1 {name=l86 sig_type=std_logic lab=sa}
T {MC1: lvt CM sense pair, 40 uA each from its own half tail; works with
gates at 0.5 V} 1100 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 800 0 0 {name=MC2 W=48 L=0.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 830 0 1 {name=l87 sig_type=std_logic lab=cdm}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l88 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1660 770 0 1 {name=l89 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1660 800 0 1 {name=l90 sig_type=std_logic lab=sb}
T {MC2: reference side, gate on vcm draws no current} 1580 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 800 0 0 {name=MCD W=12 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 770 0 1 {name=l91 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 2100 800 0 0 {name=l92 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 2140 830 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 800 0 1 {name=l94 sig_type=std_logic lab=vss}
T {MCD: lvt diode 40 uA, 1:3 to MNL, W 12: cmo ~0.6 V keeps MC1 out of triode at ff, 85 C, low vcm,
and lets the CMFB pull a low output back} 2060 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 800 0 0 {name=MCD2 W=12 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l95 sig_type=std_logic lab=cdm}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l96 sig_type=std_logic lab=cdm}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l98 sig_type=std_logic lab=vss}
T {MCD2: matched dummy diode for MC2} 2540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MDP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l99 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l100 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l102 sig_type=std_logic lab=vss}
T {MDP: input-high detector: off at 0.5 V, on above ~0.75 V} 140 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1000 0 0 {name=MDN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 970 0 1 {name=l103 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l104 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 700 1030 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1000 0 1 {name=l106 sig_type=std_logic lab=vss}
T {MDN: detector for inn} 620 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1000 0 0 {name=MPD W=0.8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1030 0 1 {name=l107 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l108 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 970 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {MPD: 1 uA pull-up keeps det high in normal use} 1100 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1000 0 0 {name=MUP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1030 0 1 {name=l111 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l112 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1660 970 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 1000 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {MUP: off in use; lifts x1p when an input is high} 1580 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1000 0 0 {name=MUN W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1030 0 1 {name=l115 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 2100 1000 0 0 {name=l116 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 2140 970 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 1000 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {MUN: off in use; lifts x1n when an input is high} 2060 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=MCTB W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1030 0 1 {name=l119 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l120 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {MCTB: matched to MCTA} 2540 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RDG W=1 L=54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l123 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l124 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l125 sig_type=std_logic lab=vss}
T {RDG: 18 k between the pair's sources: cuts the sense gm about 3x, which the 1:3 mirror makes up,
so the CM loop gain and phase margin are those of a 1:1 mirror without RDG} 140 1260 0 0 0.2 0.2 {}
T {vbn: no device on it (the CMFB carries the whole first-stage load); the port stays for the level
above} -400 540 0 0 0.2 0.2 {}
