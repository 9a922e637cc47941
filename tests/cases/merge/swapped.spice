* swapped, extracted by Magic
.subckt swapped d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=3.1 ps=20.62 w=10 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=2.2 ps=14.4 w=10 l=0.15
.ends swapped
