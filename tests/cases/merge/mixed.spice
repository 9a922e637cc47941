* mixed, extracted by Magic
.subckt mixed rfp out vb vdd vss
X0 vss vss vss sky130_fd_pr__res_high_po w=10 l=4.9
X1 out vb rfp vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X2 rfp gn sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X3 rfp vb out vss sky130_fd_pr__nfet_01v8 ad=3.1 pd=20.62 as=1.65 ps=10.33 w=10 l=0.15
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.58 as=28.13 ps=209.08 w=2.5 l=0.25
X5 rfp gn sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.58 as=0 ps=0 w=2.5 l=0.25
X7 gn vb vss sky130_fd_pr__res_high_po w=1 l=6.75
X8 in0 pl0 vss sky130_fd_pr__res_high_po_0p35 l=19.2
X9 out vb rfp vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33
+ as=3.1 ps=20.62 w=10 l=0.15
Cw0 out rfp 1.49295e-14
Cw1 gn vss 5.79461e-14
.ends mixed
