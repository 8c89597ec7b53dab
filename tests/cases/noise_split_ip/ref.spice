* Reference of the noise split's tests
.subckt ref ibias vdd vss

* diode
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* degeneration
* Two segments.
xr1 ibias mid vss sky130_fd_pr__res_high_po w=1 l=10
xr2 mid vss vss sky130_fd_pr__res_high_po w=1 l=10

* wire loads
cw1 ibias vss 5f

.ends
