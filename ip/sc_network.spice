* Damped SC integrator network: C1, C2, C3 and Cv arrays and switches S1 to S8
.subckt sc_network vin vrefl vrefh vg out p1 p1e p2 p2b p2e sel_in sel_in_b sel_l sel_l_b sel_h sel_h_b vdd vss

* S1 input select, lvt transmission gates
xs1in_n vin sel_in c1b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lvt for overdrive at 1.15 V, 1.62 V
xs1in_p vin sel_in_b c1b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt minimum length is 0.35
xs1l_n vrefl sel_l c1b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same gate as the vin path
xs1l_p vrefl sel_l_b c1b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same gate as the vin path
xs1h_n vrefh sel_h c1b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same gate as the vin path
xs1h_p vrefh sel_h_b c1b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same gate as the vin path

* S2 and S3, C1 plates to ground
xs2 c1t p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, leaks under 1 mV while vg dips
xs3 c1b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ slow, so the op-amp follows C1's charge and vg dips to -0.23 V, not -0.38 V

* S4 C1 top plate to vg
xs4 c1t p2e vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.3 long cuts leakage when vg kicks in phase 1

* S5a and S5b, C3 reset
xs5a c3b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weaker than S5b, limits the reset current
xs5b c3t p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, like S2

* S6 C3 bottom plate to out
xs6_n c3b p2 out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ a few kOhm, pole far above the crossover
xs6_p c3b p2b out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ covers the top of the output range

* S7 C3 top plate to vg
xs7 c3t p2e vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches S4

* plates
* Each unit's top plate (capm, met4) is on the vg side and its bottom plate (met3) on a node that a switch or
* the op-amp drives. The bottom plate's larger parasitic then charges from a low impedance and adds no charge
* on vg.

* S8 and Cv, phase-1 capacitor on vg
* A SAR reconnecting from the far end of the range kicks vg through C2 while S4 and S7 are open. Cv halves that
* dip, which keeps the off S4 and S7 out of conduction, and it is off in phase 2, which keeps the feedback factor.
xs8 vg p1e cvt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 3 kOhm, follows a kick of a few ns; wider leaks more in phase 2
xcv_0 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 0.2 pF, 2.4 pF in all, top plates through S8
xcv_1 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcv_2 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcv_3 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcv_4 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcv_5 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcv_6 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcv_7 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcv_8 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcv_9 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcv_10 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcv_11 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* C1, ten 0.2 pF units, top plates to vss and vg through S2 and S4, bottom plates on the input switches
xc1_0 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 0.2 pF
xc1_1 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_2 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_3 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_4 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_5 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_6 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_7 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_8 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_9 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* C2, twelve units across the op-amp, top plates on vg, bottom plates on out
xc2_0 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 0.2 pF
xc2_1 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_2 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_3 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_4 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_5 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_6 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_7 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_8 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_9 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_10 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_11 vg out sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* C3, ten units, top plates through S5b and S7, bottom plates through S5a and S6
xc3_0 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 0.2 pF
xc3_1 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_2 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_3 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_4 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_5 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_6 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_7 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_8 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_9 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* dummy ring around the array, both plates on vss
xcd_0 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ edge dummy, 52 in the ring
xcd_1 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_2 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_3 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_4 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_5 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_6 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_7 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_8 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_9 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_10 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_11 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_12 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_13 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_14 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_15 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_16 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_17 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_18 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_19 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_20 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_21 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_22 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_23 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_24 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_25 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_26 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_27 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_28 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_29 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_30 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_31 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_32 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_33 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_34 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_35 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_36 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_37 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_38 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_39 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_40 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_41 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_42 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_43 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_44 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_45 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_46 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_47 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_48 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_49 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_50 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd_51 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
