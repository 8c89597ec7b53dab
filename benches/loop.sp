* Op-amp loop gain at the filter operating point, unity gain into 10 pF
.include ../ip/opamp.spice
.include ../ip/bias.spice

vdd vdd 0 {vdd}
xbias ibias vdd 0 bias
xamp inn 0 out ibias vdd 0 opamp
cload out 0 10p

* level shift and loop break
* The 0.9 V source holds out at its filter level while inn sits at 0 V. The inductor closes the loop at DC
* only, and the test signal enters through the capacitor.
vshift out fb dc 0.9
lbreak fb inn 1g
cinject inn inject 1
vinject inject 0 dc 0 ac 1

.ac dec 40 1 200meg

.control
set num_threads=1
run
let loop_gain = -v(out)/v(inn)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac dc_gain_db find loop_db at=1
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase at=unity_hz
let pm_deg = 180 + unity_phase
let unity_mhz = unity_hz/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
echo "unity_mhz = $&unity_mhz"
.endc
.end
