.subckt tiny vdd vss in out
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=4 ad=1 as=1 pd=1 ps=1
XM2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=3 ad=1 as=1 pd=1 ps=1
XR1 mid node vss sky130_fd_pr__res_high_po w=0.69 l=10
XC1 node vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends tiny
