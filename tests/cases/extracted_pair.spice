* pair, in the form Magic's extraction writes
.subckt pair vdd vss inp out tail
X0 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 tail inp out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.29 ps=2.29 w=2 l=0.5
X2 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.31 ps=2.31 w=2 l=0.5
X3 tail inp out vss sky130_fd_pr__nfet_01v8 ad=0.32 pd=2.32 as=0.58 ps=4.58 w=2 l=0.5
X4 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=12.5 ps=90.1 w=2 l=0.5
X5 out vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=1 l=1
X6 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.5
X7 out vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 out tail 1.5e-16
Cw1 out vss 2.25e-15
Cw2 inp tail 4e-16
Cw3 tail vss 3.1e-15
.ends pair
