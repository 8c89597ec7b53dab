* Three-stage nested-Miller op-amp, inputs at 0 V
.subckt opamp inn inp out ibias vdd vss

* bias input and mirrors
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA reference diode, lvt keeps ibias 0.6 V up at 1.62 V
xmpn nbias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1:1 feed for the nmos bias diode
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ nmos reference for the stage-2 sink

* stage 1 tail
xmtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=2 as=2.09 ad=2.09 ps=14.98 pd=14.98 $ 9 uA: 1.3 SR Cc1 at ss_cold with the cold current drop

* stage 1 pair, common-centroid quad ABBA
* W/L 0.8 a side puts the pair near gm/ID 5 at 4.5 uA, for GBW 1.2 MHz on 3 pF
xm1a n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ A, 80 um2 a side for 2 mV sigma
xm2a nm inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ B
xm2b nm inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ B
xm1b n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ A

* stage 1 mirror load
xm3 nm nm vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ lvt near gm/ID 16 keeps n1 low, 80 um2 for matching
xm4 n1 nm vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ mirror output

* stage 2, non-inverting
xm5 n2d n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ copy of the load, so 4.5 uA with no systematic offset
xm6 n2d n2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ pmos mirror diode
xm7 n2 n2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror output
xm8 n2 nbias vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=2 as=1.04 ad=1.04 ps=7.78 pd=7.78 $ 4.5 uA sink, above 1.3 SR Cc2

* stage 3
xm9 out n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ driver, gm3 well above 2 xi0 w0 CL
xm10 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ 40 uA: 1.3 SR into 15 pF at ss_cold

* Miller capacitors, bottom plates on out
xcc1 n1 out sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ Cc1 3 pF, at least 3 pF for noise
xcc2 n2 out sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ Cc2 1.5 pF sets xi0 near 0.6
cbp1 out vss 30f $ bottom plate of Cc1 and Cc2
cw1 n1 vss 5f $ wire load
cw2 n2 vss 5f $ wire load
cwm nm vss 3f $ wire load
cwt tail vss 3f $ wire load
cwo out vss 10f $ wire load

.ends
