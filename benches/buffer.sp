* Whole filter in buffer mode, loaded serially, test pin against out
.include ../ip/sc_filter.spice

.model mode_control_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mode_control.vvp"]

vdd vdd 0 {vdd}

* clock, 100 kHz, rising edge k at 5 + 10 (k - 1) us
vclk clk_s 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
rclk clk_s clk 50

vvin vin_s 0 1.1
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* mode 01: test_en up at 12 us, first bit 0 at edge 4, second bit 1 at edge 5, buffer from edge 6
* test_en stays low through the first rising edge, as at power-up, so the controller starts from reset.
vtest test_en_s 0 pwl(0 0 12u 0 12.001u {vdd})
rtest test_en_s test_en 1k
vmode mode_in_s 0 pwl(0 0 40u 0 40.001u {vdd})
rmode mode_in_s mode_in 1k

xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
csar out 0 10p
cpin test_pin 0 100p
.ic v(test_pin)=0

.save v(out) v(test_pin)
.tran 50n 200u

.control
set num_threads=1
run
meas tran out_v find v(out) at=199u
meas tran pin_v find v(test_pin) at=199u
let error_mv = 1000*(pin_v - out_v)
echo "error_mv = $&error_mv"
.endc
.end
