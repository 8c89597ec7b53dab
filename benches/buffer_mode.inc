* Buffer mode with a converting SAR, test pin against out, for a whole top level instantiated as xdut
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

cpin test_pin 0 100p
.ic v(test_pin)=0

* SAR, reconnecting from 0.65 V, the far end of the output range
.include sar_converting.inc
vstart start 0 0.65

.save v(out) v(test_pin)
.tran 50n 200u

.control
set num_threads=1
run

* pin against out at the end of phase 2, 5 ns before rising edges 19 and 20
meas tran out_before_v find v(out) at=184.995u
meas tran pin_before_v find v(test_pin) at=184.995u
meas tran out_v find v(out) at=194.995u
meas tran pin_v find v(test_pin) at=194.995u
let error_before_mv = 1000*(pin_before_v - out_before_v)
let error_mv = 1000*(pin_v - out_v)

* The pin, which starts from 0 V, counts as settled once the two periods agree within 20 uV.
if abs(error_mv - error_before_mv) > 0.02
  echo "the pin moved $&error_before_mv mV to $&error_mv mV in the last period, so there is no error_mv"
else
  echo "error_mv = $&error_mv"
end
.endc
