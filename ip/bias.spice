* Constant-gm beta-multiplier bias
.subckt bias ibias ibias2 vdd vss

* pmos mirror
xmp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long for the 1:1 ratio, lvt for headroom at 1.62 V
xmp2 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xmp1

* nmos pair, K = 4
* The units sit in moderate inversion at 1 uA a branch. Against a strong-inversion core this loses less
* current at ss_cold, where the high resistor corner and the cold mobility both cut it.
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit, W/L 1 for moderate inversion
xmn2a pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ K unit
xmn2b pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ K unit
xmn2c pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ K unit
xmn2d pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ K unit

* degeneration, 61 kohm
xr1 ns nr1 vss sky130_fd_pr__res_high_po w=1 l=30 $ 10.1 kohm segment with its head, six set 5 uA out
xr2 nr1 nr2 vss sky130_fd_pr__res_high_po w=1 l=30 $ segment
xr3 nr2 nr3 vss sky130_fd_pr__res_high_po w=1 l=30 $ segment
xr4 nr3 nr4 vss sky130_fd_pr__res_high_po w=1 l=30 $ segment
xr5 nr4 nr5 vss sky130_fd_pr__res_high_po w=1 l=30 $ segment
xr6 nr5 vss vss sky130_fd_pr__res_high_po w=1 l=30 $ segment

* output sink
xmo1 ibias nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmn1, five give 5 uA
xmo2 ibias nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmn1
xmo3 ibias nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmn1
xmo4 ibias nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmn1
xmo5 ibias nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmn1

* second output sink, for a second op-amp
* Two op-amps on one 5 uA leg would each get 2.5 uA and slew at about 0.8 V/us at ss_cold, so each takes its own
* leg. The first-order filter leaves this one unused.
xmo6 ibias2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmn1
xmo7 ibias2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmn1
xmo8 ibias2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmn1
xmo9 ibias2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmn1
xmo10 ibias2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmn1

* start-up
* The pull-up gate sits on nb, so the pull-up is fully on while the core is off and weakens once it runs.
* Its current is the only one left standing, and four devices in series keep it near 0.1 uA because the
* models stop at L 20.
xms1 nsu1 nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ longest modelled L
xms2 nsu2 nb nsu1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ longest modelled L
xms3 nsu3 nb nsu2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ longest modelled L
xms4 st nb nsu3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ longest modelled L
xms5 st nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt and wide, outpulls the chain at the low nb of ff_cold
xms6 pb st nb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small injector, any current starts the core

.ends
