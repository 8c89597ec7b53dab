* Three-stage nested-Miller op-amp, inputs at 0 V, class-AB output
* Stage currents are those at tt, where the bias gives 5 uA. The design is described in design/opamp_sizing.md.
.subckt opamp inn inp out ibias vdd vss

* bias input and mirrors
* The pbias family runs at 0.21 uA per um of width at L 2. Its low vdsat leaves the tail, the op-amp's least
* margin, 119 mV over vdsat under the pair's source at ss_cold and 78 mV at ss, 85 C, 1.62 V with low R and C.
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ 5 uA reference
xmpn nbias pbias_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 2.5 uA
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long like xm8

* stage 1 tail
xmtail tail pbias_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=182.4 l=2 as=52.9 ad=52.9 ps=365.4 pd=365.4 $ 38 uA

* stage 1 pair, common-centroid quad ABBA
* Regular-threshold devices keep the pair saturated over the LVT loads at the fast 85 C corners. The pair
* keeps the second revision's gate area, which offset and the feedback factor need, and takes its larger
* W/L from a shorter L. That lowers its source-gate voltage and leaves the tail its headroom.
xm1a n1 inp tail vdd sky130_fd_pr__pfet_01v8 w=20 l=6 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ A
xm2a nm inn tail vdd sky130_fd_pr__pfet_01v8 w=20 l=6 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ B
xm2b nm inn tail vdd sky130_fd_pr__pfet_01v8 w=20 l=6 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ B
xm1b n1 inp tail vdd sky130_fd_pr__pfet_01v8 w=20 l=6 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ A

* stage 1 mirror load
* The loads run at 1.26 um a uA, gm/ID near 8, so that their noise stays near the pair's.
xm3 nm nm vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=8 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ 19 uA
xm4 n1 nm vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=8 as=6.96 ad=6.96 ps=48.58 pd=48.58

* stage 2, non-inverting
xm5 n2d n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=19 l=8 as=5.51 ad=5.51 ps=38.58 pd=38.58 $ 15 uA at the loads' density, no systematic offset
xm6 n2d n2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ strongly inverted, little noise
xm7 n2 n2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm8 n2 nbias_f vss vss sky130_fd_pr__nfet_01v8 w=4.66 l=4 as=1.351 ad=1.351 ps=9.9 pd=9.9 $ 15 uA

* bias line filters
* The gates of xm8, xmpn, xmtail and xmpor draw no current, so a poly resistor into a capacitor keeps the
* bias block's noise off them above a few hundred kilohertz.
xrf1 nbias nbias_f vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
xcf1 vss nbias_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 4 pF in four
xcf2 vss nbias_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcf3 vss nbias_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcf4 vss nbias_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrp1 ibias pf1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 400 kohm in two
xrp2 pf1 pbias_f vss sky130_fd_pr__res_high_po w=0.35 l=200
xcp pbias_f vdd sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, MIM because a PMOS gate 0.35 V below vdd is depleted

* stage 3, class AB
* xm10's gate follows n2 through xcq above 60 kHz and sits at the reference's level through xrq below it, so
* the output sources its slew current on demand and rests at 34 uA. xrq returns to ibias, not to pbias_f,
* because a slew leaves charge on pg that would otherwise reach the tail and the summing node.
xm9 out n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm10 out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=164 l=2 as=47.56 ad=47.56 ps=328.6 pd=328.6 $ 34 uA, gm3 for the gain margin, two op-amps within the biquad's 400 uW
xrq1 ibias pq1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 400 kohm in two
xrq2 pq1 pg vss sky130_fd_pr__res_high_po w=0.35 l=200
xcq pg n2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, well above xm10's gate capacitance

* power-on bypass
* xcq and xcp would hold pg and pbias_f for several microseconds after the bias starts, so both are tied to
* ibias until xcpor has charged from a pbias copy, about 5 us after the bias runs.
xmpor por pbias_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ 0.25 uA
xcpor por vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF
xpor1p porb por vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpor1n porb por vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpor2p bypass porb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpor2n bypass porb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsp ibias bypass pbias_f vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xsq ibias bypass pg vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58

* Miller capacitors, bottom plates on out
xcc1 n1 out sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4 $ Cc1 16 pF, near the second revision's GBW
xcc2 n2 out sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ Cc2 5 pF

.ends
