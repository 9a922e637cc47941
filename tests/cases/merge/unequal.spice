* unequal, extracted by Magic
.subckt unequal a g b vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.36125 pd=8.58 as=2.5575 ps=17.12 w=8.25 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=1.36125 pd=8.58 as=1.36125 ps=8.58 w=8.25 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=4.1 as=1.36125 ps=8.58 w=8.25 l=0.15
X3 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=2.5575 pd=17.12 as=0.3 ps=1.9 w=8.25 l=0.15
.ends unequal
