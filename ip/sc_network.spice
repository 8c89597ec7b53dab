* Damped SC integrator network: C1, C2, C3 arrays and switches S1 to S7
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

* S8 and Cv, phase-1 capacitor on vg
* A SAR reconnecting from the far end of the range kicks vg through C2 while S4 and S7 are open. Cv halves that
* dip, which keeps the off S4 and S7 out of conduction, and it is off in phase 2, which keeps the feedback factor.
xs8 vg p1e cvt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 3 kOhm, follows a kick of a few ns; wider leaks more in phase 2
xcv_0 cvt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 0.2 pF, 2.4 pF in all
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

* C1, ten 0.2 pF units, top plates on the switched top-plate node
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

* C2, twelve units across the op-amp, bottom plates on out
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

* C3, ten units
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

* dummy ring, both plates on vss
xcd_0 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ edge dummy
xcd_1 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ edge dummy
xcd_2 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ edge dummy
xcd_3 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ edge dummy
xcd_4 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ edge dummy
xcd_5 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ edge dummy
xcd_6 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ edge dummy
xcd_7 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ edge dummy

* bottom-plate parasitics, about 5 fF a unit
cbp1 c1b vss 50f
cbp2 out vss 60f
cbp3 c3b vss 50f

* wire loads
cw_vg vg vss 20f
cw_c1t c1t vss 10f
cw_c3t c3t vss 10f
cw_cvt cvt vss 10f
cw_c1b c1b vss 10f
cw_c3b c3b vss 10f
cw_out out vss 15f

.ends
