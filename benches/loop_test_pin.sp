* Op-amp loop gain at the filter operating point, unity gain into 10 pF with the test pin attached
.include unity_loop.inc
.include ../ip/test_mux.spice

* test pin network on both copies, mux closed, tester load
xmux out test_pin vdd vdd 0 test_mux
cpin test_pin 0 100p
xmux_step out_step pin_step vdd vdd 0 test_mux
cpin_step pin_step 0 100p
.end
