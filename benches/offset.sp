* Op-amp input offset at the filter operating point
.include ../ip/opamp.spice
.include ../ip/bias.spice

vdd vdd 0 {vdd}
xbias ibias 0 vdd 0 bias
xamp inn 0 out ibias vdd 0 opamp
cload out 0 10p

* unity gain through a 0.9 V level shift, so out sits at its filter level
vshift out inn dc 0.9

.op

.control
set num_threads=1
run
let vos_mv = 1000*v(inn)
let out_v = v(out)
echo "vos_mv = $&vos_mv"
echo "out_v = $&out_v"
.endc
.end
