* Integrate-phase loop gain of the filter, and the op-amp's own gain inside it
.include ../../ip/opamp.spice
.include ../../ip/bias.spice
.include ../../ip/sc_network.spice
.include ../../ip/test_mux.spice

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* inputs, idle in phase 2
vvin vin_s 0 0.9
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* phase-2 network with its loads
xbias ibias 0 vdd 0 bias
xamp inn 0 out ibias vdd 0 opamp
xnet vin vrefl vrefh vg out low low high low high low high low high low high vdd 0 sc_network
xmux out pin low vdd 0 test_mux
cpin pin 0 100p
csar out 0 10p

* loop break
* The network's summing node vg and the op-amp's input inn are joined by vinj. Middlebrook's voltage and current
* injections there give the loop gain with the op-amp's input capacitance where it belongs.
vinj inn vg dc 0 ac 1
iinj 0 inn dc 0 ac 0

* DC path through a level shift
* The loop is capacitive in phase 2, so the inductor sets the operating point (out at 0.9 V) and is open above
* a few hertz.
vshift out shifted dc 0.9
lshift shifted vg 1t

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let offset_mv = 1000*v(inn)
let out_v = v(out)
echo "offset_mv = $&offset_mv"
echo "out_v = $&out_v"

save v(out) v(inn) v(vg) i(vinj)
ac dec 20 0.1 100meg
let out_re = real(v(out))
let out_im = imag(v(out))
let inn_re = real(v(inn))
let inn_im = imag(v(inn))
let vg_re = real(v(vg))
let vg_im = imag(v(vg))
wrdata voltage_injection.txt out_re out_im inn_re inn_im vg_re vg_im

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.1 100meg
let current_re = real(i(vinj))
let current_im = imag(i(vinj))
wrdata current_injection.txt current_re current_im

* open-loop gain at both ends of the output range
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
alter vshift dc = 0.65
ac lin 1 0.1 0.1
let gain_low_db = db(v(out)/v(inn))
echo "gain_low_db = $&gain_low_db"
alter vshift dc = 1.15
ac lin 1 0.1 0.1
let gain_high_db = db(v(out)/v(inn))
echo "gain_high_db = $&gain_high_db"
.endc
.end
