* Biquad bias and both op-amps' start-up from a 10 us supply ramp, written for benches/biquad_startup.py
.include ../ip/bias.spice
.include ../ip/opamp.spice

* supply
* The dc value serves the target op, and the pwl ramp from 0 V serves the transient.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsupply vdd vdd_bias 0

* bias loaded by both op-amps
* Each op-amp runs in unity gain at the filter level, A into CA's 4.8 pF and B into the SAR's 10 pF. The level
* shifts ramp with the supply, so that the op-amps start from rest.
xbias ibias_a ibias_b vdd_bias 0 bias
vsense_a ibias_amp_a ibias_a 0
vsense_b ibias_amp_b ibias_b 0
vamp_a vdd vdd_amp_a 0
vamp_b vdd vdd_amp_b 0
xamp_a inn_a 0 v1 ibias_amp_a vdd_amp_a 0 opamp
xamp_b inn_b 0 out ibias_amp_b vdd_amp_b 0 opamp
vshift_a v1 inn_a dc 0.9 pwl(0 0 10u 0.9)
vshift_b out inn_b dc 0.9 pwl(0 0 10u 0.9)
cload_a v1 0 4.8p
cload_b out 0 10p

* The nodeset forces the conducting state in the target op. The transient starts from 0 V, where the
* only solution is the off state, so it does not carry over.
.nodeset v(xbias.nb)=0.6 v(xbias.pb)={vdd-0.7}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsense_a#branch vsense_b#branch vamp_a#branch vamp_b#branch vsupply#branch

* targets
op
let ibias_a = vsense_a#branch
let ibias_b = vsense_b#branch
let amp_a = vamp_a#branch
let amp_b = vamp_b#branch
let bias = vsupply#branch
wrdata targets.txt ibias_a ibias_b amp_a amp_b bias

* supply ramp
* Trapezoidal integration rings on the class-AB op-amps' currents once they have started, as in
* benches/startup.sp, so the ramp runs with gear.
option method=gear
tran 20n 60u
let ibias_a = vsense_a#branch
let ibias_b = vsense_b#branch
let amp_a = vamp_a#branch
let amp_b = vamp_b#branch
let bias = vsupply#branch
wrdata startup.txt ibias_a ibias_b amp_a amp_b bias
.endc
.end
