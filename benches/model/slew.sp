* Op-amp slew rate at the filter's operating point, both edges
.include ../../ip/opamp.spice
.include ../../ip/bias.spice
.include ../../ip/test_mux.spice

vdd vdd 0 {vdd}
vlow low 0 0
xbias ibias 0 vdd 0 bias
xamp inn 0 out ibias vdd 0 opamp

* loads of phase 2
* The SAR's 10 pF, the test mux with the tester's pin, and 1.5 pF for C2 and C3 in series with C1 and the
* op-amp's input.
csar out 0 10p
cnetwork out 0 1.5p
xmux out pin low vdd 0 test_mux
cpin pin 0 100p

* unity gain through a stepped level shift
* out follows the shift from 0.65 V to 1.15 V and back, and inn takes the whole 0.5 V at each edge, which
* switches the input pair fully.
vshift out inn pwl(0 0.65 2u 0.65 2.001u 1.15 6u 1.15 6.001u 0.65)

.tran 2n 10u

.control
set num_threads=1
run
meas tran rise_start when v(out)=0.70 rise=1
meas tran rise_end when v(out)=0.85 rise=1
* The falling edge's crossings are searched after 5 us, because a rising step that overshoots 1.10 V
* crosses it falling first.
meas tran fall_start when v(out)=1.10 fall=1 td=5u
meas tran fall_end when v(out)=0.95 fall=1 td=5u
let slew_rise_v_per_us = 0.15/(rise_end - rise_start)/1e6
let slew_fall_v_per_us = 0.15/(fall_end - fall_start)/1e6
echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
.endc
.end
