* merged, extracted by the project
.subckt merged d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad=3.3 as=4.75 pd=20.66 ps=30.95
.ends merged
