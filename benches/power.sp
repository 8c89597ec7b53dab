* Whole filter supply power in normal mode with a 1 kHz tone
.include whole_filter.inc

vvin vin_s 0 sin(0.9 0.25 1k)
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

vtest test_en_s 0 0
rtest test_en_s test_en 1k
vmode mode_in_s 0 0
rmode mode_in_s mode_in 1k

xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
csar out 0 10p
cpin test_pin 0 100p

.save v(vdd) i(vdd)
.tran 50n 205u

.control
set num_threads=1
run

* ten whole clock periods after start-up
let supply_power = -v(vdd)*i(vdd)
meas tran power_w avg supply_power from=105u to=205u
meas tran current_a avg i(vdd) from=105u to=205u
let power_uw = power_w*1e6
let current_ua = -current_a*1e6
echo "power_uw = $&power_uw"
echo "current_ua = $&current_ua"
.endc
.end
