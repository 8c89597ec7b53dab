* The cells of bench noise_split
* amp, extracted by Magic
.subckt amp inn inp out ibias vdd vss
X0 out inn vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 vss inn out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 vdd ibias out vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 out n1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 out vss 1.2e-15
Cw1 n1 vss 3.4e-16
.ends amp

* ref
.subckt ref ibias vdd vss
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr1 ibias mid vss sky130_fd_pr__res_high_po w=1 l=10
xr2 mid vss vss sky130_fd_pr__res_high_po w=1 l=10
cw1 ibias vss 5f
.ends ref
