* Amplifier of the noise split's tests
.subckt amp inn inp out ibias vdd vss

* input device
* Drawn as two fingers, one of them with drain and source swapped.
xmin out inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58 $ a continued line

* load
xload_a out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parallel pair
xload_b out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* compensation
xcc n1 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
