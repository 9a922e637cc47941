* merged, extracted by the project
.subckt merged d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=1.65 as=2.375 pd=10.33 ps=15.475 mult=2 m=2
.ends merged
