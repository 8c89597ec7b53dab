* Op-amp of the headroom tests
.subckt opamp inn inp out ibias vdd vss

* tail
xmtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pair, one side
xm1a n1 inp tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm1b n1 inp tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* load
xm4 n1 nm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* bias line
xrf ibias pbias vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends
