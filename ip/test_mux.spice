* Test mux: transmission gate and isolation resistor to the test pin
.subckt test_mux out test_pin mux_on vdd vss

* local inverse of mux_on
xinv_n mux_off mux_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, drives one gate
xinv_p mux_off mux_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice the nmos

* transmission gate
xtg_n out mux_on tgo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt, on down to 1.62 V; in series with 50 kOhm
xtg_p out mux_off tgo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ covers the top of the range

* isolation resistor
xriso tgo test_pin vss sky130_fd_pr__res_high_po w=1 l=150 $ about 50 kOhm, the 100 pF looks resistive at the crossover

* wire loads
cw_tgo tgo vss 5f
cw_pin test_pin vss 20f
cw_off mux_off vss 2f

.ends
