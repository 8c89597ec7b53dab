* Three-stage nested-Miller op-amp, inputs at 0 V
* Stage currents follow design/opamp_sizing.md at ss_cold, where the bias gives 0.70 of its 5 uA.
.subckt opamp inn inp out ibias vdd vss

* bias input and mirrors
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 5 uA reference, wide so that the tail and xm10 keep 50 mV over vdsat at 1.62 V
xmpn nbias pbias_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2.5 uA feed for the nmos bias diode
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long like xm8, so the sink's mirror runs at low gm/ID

* stage 1 tail
xmtail tail pbias_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.2 l=2 as=9.048 ad=9.048 ps=62.98 pd=62.98 $ 19.5 uA, 1.5 times the mirror-pole floor with Cc1, for noise

* stage 1 pair, common-centroid quad ABBA
* Regular-threshold devices: their source sits 1.3 V to 1.45 V above the 0 V gates, which keeps the pair
* saturated over the LVT mirror load at fs and ff, 85 C, where an LVT pair fell into triode and the gain
* dropped under 80 dB.
* Stage 1 runs at 1.5 times the current that offset and the mirror pole set, with gm1 and Cc1 raised together
* so that the GBW stays and its held noise falls by 1.5.
xm1a n1 inp tail vdd sky130_fd_pr__pfet_01v8 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ A, 240 um2 a side
xm2a nm inn tail vdd sky130_fd_pr__pfet_01v8 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ B
xm2b nm inn tail vdd sky130_fd_pr__pfet_01v8 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ B
xm1b n1 inp tail vdd sky130_fd_pr__pfet_01v8 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ A

* stage 1 mirror load
xm3 nm nm vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=8 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ lvt keeps n1 low, 240 um2
xm4 n1 nm vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=8 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ mirror output

* stage 2, non-inverting
* Stage 2 is three times the solver's size with Cc2, which keeps gm2/Cc2 and the pole pair's frequency and
* cuts its held noise by three. Stage 3's gm3 stays far above the (k - 1) gm2 that the damping then needs.
xm5 n2d n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=27 l=8 as=7.83 ad=7.83 ps=54.58 pd=54.58 $ the load's current density, 9 uA, and no systematic offset
xm6 n2d n2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ long and strongly inverted, so the mirror adds little to gm2's noise
xm7 n2 n2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ mirror output
xm8 n2 nbias_f vss vss sky130_fd_pr__nfet_01v8 w=3.48 l=4 as=1.0092 ad=1.0092 ps=7.54 pd=7.54 $ 9 uA sink at low gm/ID, 0.15 V over vdsat at fs_hot

* bias line filters
* The gates of xm8, xmpn, xmtail and xm10 draw no current, so a poly resistor into a MOS capacitor takes
* the bias block's noise and the nbias diode's off them above a few hundred kilohertz, where the loop no
* longer suppresses it. Larger filters (4 Mohm into 4 pF) gained under 2% of held noise and needed a start-up
* bypass, so these are kept fast enough to follow the bias as it starts.
xrf1 nbias nbias_f vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
xcf1 vss nbias_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 4 pF in four, tau 0.8 us
xcf2 vss nbias_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcf3 vss nbias_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcf4 vss nbias_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrp1 ibias pf1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 400 kohm in two
xrp2 pf1 pbias_f vss sky130_fd_pr__res_high_po w=0.35 l=200
xcp1 vdd pbias_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 4 pF to vdd, the sources' rail, tau 1.6 us
xcp2 vdd pbias_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcp3 vdd pbias_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcp4 vdd pbias_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58

* stage 3
xm9 out n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ driver, gm3 well above the 245 uS needed
xm10 out pbias_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=2 as=26.1 ad=26.1 ps=180.58 pd=180.58 $ 56 uA, 39 uA at ss_cold, 1.24 times the slew need with both Miller capacitors

* Miller capacitors, bottom plates on out
xcc1 n1 out sky130_fd_pr__cap_mim_m3_1 w=58.1 l=58.1 $ Cc1 6.75 pF, gm1 over the solver's GBW
xcc2 n2 out sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ Cc2 3 pF, three times the solver's with gm2, for noise

.ends
