* apart, extracted by Magic
.subckt apart d g g2 s vss vdd
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.18
X2 d g2 s vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X3 d g s vdd sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X4 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X5 d g s vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.58 as=0.825 ps=5.58 w=5 l=0.15
X6 d g vss vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
.ends apart
