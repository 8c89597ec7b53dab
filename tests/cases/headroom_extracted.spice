* The cells of bench headroom
* opamp, extracted by Magic
.subckt opamp inn inp out ibias vdd vss
X0 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 vdd pbias tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X2 n1 inp tail vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 tail inp n1 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 n1 nm vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=2 l=2
X6 pbias ibias vss sky130_fd_pr__res_high_po_0p35 l=20
Cw0 tail vss 1.2e-15
Cw1 n1 vss 3.4e-16
.ends opamp
