* Fleischer-Laker biquad network: integrator A (C1a, C4, CA) and damped integrator B (C1b, C2, C3, Cv)
.subckt sc_biquad_network vin vrefl vrefh vga v1 vgb out p1 p1e p2 p2b p2e sel_in sel_in_b sel_l sel_l_b sel_h sel_h_b vdd vss

* plates
* Each unit's top plate is on the summing-node side and its bottom plate on a node that a switch or an op-amp
* drives, as in the first-order network. Ratios and their reasons are in design/biquad.md.

* S1a input select onto C1a, lvt transmission gates as in the first-order network
xs1in_n vin sel_in c1ab vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lvt for overdrive at 1.15 V, 1.62 V
xs1in_p vin sel_in_b c1ab vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt minimum length is 0.35
xs1l_n vrefl sel_l c1ab vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same gate as the vin path
xs1l_p vrefl sel_l_b c1ab vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same gate as the vin path
xs1h_n vrefh sel_h c1ab vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same gate as the vin path
xs1h_p vrefh sel_h_b c1ab vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same gate as the vin path

* S2a, S3a and S4a, C1a's plates
xs2a c1at p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, leaks little while vga dips
xs3a c1ab p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ slow, as S3 of the first-order network
xs4a c1at p2e vga vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.3 long cuts leakage

* S5c, S5d, S6c and S7c, C4 reset in phase 1 and out onto vga in phase 2
xs5c c4b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as S5a
xs5d c4t p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as S5b
xs6c_n c4b p2 out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as S6
xs6c_p c4b p2b out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as S6
xs7c c4t p2e vga vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as S7

* late phase 1 inverted for the v1 gate
xinv_p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xinv_n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* S1b, v1 onto C1b in phase 1, slow
* Sampling C1b moves about 3.6 pC onto v1, faster than op-amp A's output stage sources it, so v1 sags and vga
* follows it below vss every period. The 75 kohm in series holds the peak current to about 16 uA and puts
* C1b's time constant near 225 ns, which phase 1 covers 20 times over.
xs1b_n v1 p1 c1bs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as S1a
xs1b_p v1 p1b c1bs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as S1a
xr1b c1bs c1bb vss sky130_fd_pr__res_high_po w=0.35 l=80 $ about 75 kohm

* S2b, S3b and S4b, C1b's plates
xs2b c1bt p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as S2a
xs3b c1bb p2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=2 as=0.183 ad=0.183 ps=1.86 pd=1.86 $ S3's time constant on C1b's 1.5 times C1, so B follows and vgb dips as vg does
xs4b c1bt p2e vgb vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as S4a

* S5a and S5b, C3 reset
xs5a c3b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weaker than S5b, limits the reset current
xs5b c3t p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, like S2a

* S6 C3 bottom plate to out
xs6_n c3b p2 out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ a few kOhm, pole far above the crossover
xs6_p c3b p2b out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ covers the top of the output range

* S7 C3 top plate to vgb
xs7 c3t p2e vgb vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches S4b

* S8 and Cv, phase-1 capacitor on vgb
* A SAR reconnecting from the far end of the range kicks vgb through C2 while S4b and S7 are open, as in the
* first-order network, and Cv halves that dip. The SAR's edge takes about 3 ns, so S8 must pass it to Cv: at
* the first-order network's W 2 vgb dipped to -0.153 V at ss_hot, and more Cv barely helped (-0.149 V at 16 units).
xs8 vgb p1e cvt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice S8 of the first-order network, vgb -0.128 V at ss_hot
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

* C1a, ten units, equal to C4 for a DC gain of one
xc1a_0 c1at c1ab sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 0.2 pF
xc1a_1 c1at c1ab sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1a_2 c1at c1ab sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1a_3 c1at c1ab sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1a_4 c1at c1ab sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1a_5 c1at c1ab sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1a_6 c1at c1ab sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1a_7 c1at c1ab sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1a_8 c1at c1ab sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1a_9 c1at c1ab sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* C4, ten units, out onto vga in phase 2
xc4_0 c4t c4b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 0.2 pF
xc4_1 c4t c4b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_2 c4t c4b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_3 c4t c4b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_4 c4t c4b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_5 c4t c4b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_6 c4t c4b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_7 c4t c4b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_8 c4t c4b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_9 c4t c4b sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CA, twenty-four units across op-amp A, k = C1b C4/(CA (C2 + C3)) near 0.24
xca_0 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 0.2 pF
xca_1 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_2 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_3 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_4 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_5 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_6 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_7 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_8 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_9 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_10 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_11 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_12 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_13 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_14 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_15 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_16 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_17 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_18 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_19 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_20 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_21 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_22 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca_23 vga v1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* C1b, fifteen units, equal to C3 so that v1 = out at DC
xc1b_0 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 0.2 pF
xc1b_1 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_2 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_3 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_4 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_5 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_6 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_7 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_8 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_9 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_10 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_11 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_12 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_13 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b_14 c1bt c1bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* C2, eleven units across op-amp B, p = C2/(C2 + C3) near 0.42
xc2_0 vgb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 0.2 pF
xc2_1 vgb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_2 vgb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_3 vgb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_4 vgb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_5 vgb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_6 vgb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_7 vgb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_8 vgb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_9 vgb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_10 vgb out sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* C3, fifteen units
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
xc3_10 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_11 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_12 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_13 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_14 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bottom-plate parasitics, about 5 fF a unit
cbp_c1a c1ab vss 50f
cbp_c4 c4b vss 50f
cbp_ca v1 vss 120f
cbp_c1b c1bb vss 75f
cbp_c2 out vss 55f
cbp_c3 c3b vss 75f

* wire loads
cw_vga vga vss 20f
cw_vgb vgb vss 20f
cw_c1at c1at vss 10f
cw_c4t c4t vss 10f
cw_c1bt c1bt vss 10f
cw_c3t c3t vss 10f
cw_cvt cvt vss 10f
cw_c1ab c1ab vss 10f
cw_c4b c4b vss 10f
cw_c1bb c1bb vss 10f
cw_c1bs c1bs vss 5f
cw_c3b c3b vss 10f
cw_v1 v1 vss 15f
cw_out out vss 15f
cw_p1b p1b vss 5f

.ends
