* Whole filter through its four modes, loaded serially, with test_en released in each clock half
.include whole_filter.inc

* input steps: 0.75 V, 1.05 V while buffered, 0.7 V while held
* Normal mode runs 19 periods first, so the first reading is clear of the start from an empty C2.
vvin vin_s 0 pwl(0 0.75 250u 0.75 250.1u 1.05 450u 1.05 450.1u 0.7)
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* tester pins, changed on falling clk edges
* buffer (01): test_en up at 202 us, bits at edges 23 and 24, released at 347 us while clk is high
* hold (10): test_en up at 402 us, bits at edges 43 and 44, released at 541 us while clk is low
* step (11): test_en up at 602 us, bits at edges 63 and 64
vtest test_en_s 0 pwl(0 0 202u 0 202.001u {vdd} 347u {vdd} 347.001u 0 402u 0 402.001u {vdd}
+ 541u {vdd} 541.001u 0 602u 0 602.001u {vdd})
rtest test_en_s test_en 1k
vmode mode_in_s 0 pwl(0 0 230u 0 230.001u {vdd} 240u {vdd} 240.001u 0 420u 0 420.001u {vdd}
+ 430u {vdd} 430.001u 0 620u 0 620.001u {vdd})
rmode mode_in_s mode_in 1k

xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
csar out 0 10p
cpin test_pin 0 100p
.ic v(test_pin)=0

.save v(out) v(test_pin)
.tran 50n 960u

.control
set num_threads=1
run

* samples at the end of phase 2, 5 ns before rising edge k
* Held levels are read from the first gated phase 2 on, because the early switches' injection at the end of
* the last running phase 2 still moves out by about 1.6 mV.
meas tran normal_v find v(out) at=194.995u
meas tran held_first_v find v(out) at=254.995u
meas tran held_last_v find v(out) at=344.995u
meas tran pin_buffer_v find v(test_pin) at=344.995u
meas tran after_buffer_v find v(out) at=364.995u
meas tran hold_first_v find v(out) at=454.995u
meas tran hold_last_v find v(out) at=534.995u
meas tran pin_hold_v find v(test_pin) at=534.995u
meas tran after_hold_v find v(out) at=554.995u
meas tran step_low_v find v(out) at=794.995u
meas tran step_high_v find v(out) at=954.995u

* expected levels
* The first phase 2 after a release integrates a fresh sample of the new input onto the held charge.
let expected_after_buffer = (12*held_last_v + 10*1.05)/22
let expected_after_hold = (12*hold_last_v + 10*0.7)/22
let after_buffer_error_mv = 1000*(after_buffer_v - expected_after_buffer)
let after_hold_error_mv = 1000*(after_hold_v - expected_after_hold)
let after_release_error_mv = abs(after_buffer_error_mv)
if abs(after_hold_error_mv) > after_release_error_mv
  let after_release_error_mv = abs(after_hold_error_mv)
end

* checks
let failures = 0
let checks = 0
let checks = checks + 1
if abs(normal_v - 0.75) > 5m
  echo "check failed: normal mode level"
  let failures = failures + 1
end
let checks = checks + 1
if abs(held_last_v - held_first_v) > 1m
  echo "check failed: buffer mode holds out"
  let failures = failures + 1
end
let checks = checks + 1
if abs(pin_buffer_v - held_last_v) > 2m
  echo "check failed: buffer mode drives the test pin"
  let failures = failures + 1
end
let checks = checks + 1
if abs(after_buffer_error_mv) > 5
  echo "check failed: first sample after buffer mode"
  let failures = failures + 1
end
let checks = checks + 1
if abs(hold_last_v - hold_first_v) > 1m
  echo "check failed: hold mode holds out"
  let failures = failures + 1
end
let checks = checks + 1
if abs(pin_hold_v - hold_last_v) < 0.1
  echo "check failed: test pin isolated in hold mode"
  let failures = failures + 1
end
let checks = checks + 1
if abs(after_hold_error_mv) > 5
  echo "check failed: first sample after hold mode"
  let failures = failures + 1
end
let checks = checks + 1
if abs(step_low_v - 0.65) > 5m
  echo "check failed: reference step, low level"
  let failures = failures + 1
end
let checks = checks + 1
if abs(step_high_v - 1.15) > 5m
  echo "check failed: reference step, high level"
  let failures = failures + 1
end

echo "failures = $&failures"
echo "checks = $&checks"
echo "after_release_error_mv = $&after_release_error_mv"
echo "after_buffer_error_mv = $&after_buffer_error_mv"
echo "after_hold_error_mv = $&after_hold_error_mv"
.endc
.end
