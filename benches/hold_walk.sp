* Whole filter held through converting periods in hold and then in buffer mode, loaded serially
.include whole_filter.inc

* input at the top of the range, so that out holds far from the SAR's 0.65 V
vvin vin_s 0 1.15
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* tester pins, changed on falling clk edges
* hold (10): test_en up at 12 us, bits at edges 4 and 5, held from edge 6, released at 867 us
* buffer (01): test_en up at 892 us, bits at edges 92 and 93, buffered from edge 94
vtest test_en_s 0 pwl(0 0 12u 0 12.001u {vdd} 867u {vdd} 867.001u 0 892u 0 892.001u {vdd})
rtest test_en_s test_en 1k
vmode mode_in_s 0 pwl(0 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0 920u 0 920.001u {vdd})
rmode mode_in_s mode_in 1k

xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
cpin test_pin 0 100p

* C2 starts charged to the input's level, because out would otherwise come down from the supply and still be
* above the range when hold is set.
.ic v(out)=1.15 v(xdut.vg)=0 v(test_pin)=0

* SAR, reconnecting from 0.65 V for the first 40 held periods of each mode and from the held level for the next 40
* A far start loses a little charge at every reconnection, which hides the hot droop, so the walk is judged
* with both. near switches in phase 2, while the SAR is connected and not precharging.
.include sar_converting.inc
vnear near 0 pwl(0 0 462.5u 0 462.501u 1 862.5u 1 862.501u 0 1342.5u 0 1342.501u 1)
bstart start 0 v = 0.65 + v(near)*(v(out) - 0.65)

.save v(out)
.tran 50n 1745u

.control
set num_threads=1
run

* A reading past the end of the run would leave its walk undefined and the largest walk taken over fewer cases.
let end_time = time[length(time) - 1]
if end_time < 1744.995u
  echo "the run ended at $&end_time s, before the last reading, so there is no walk_mv"
else

  * held levels at the end of phase 2, 5 ns before the rising edge, every 40 periods from the first gated one
  meas tran hold_first_v find v(out) at=64.995u
  meas tran hold_far_v find v(out) at=464.995u
  meas tran hold_near_v find v(out) at=864.995u
  meas tran buffer_first_v find v(out) at=944.995u
  meas tran buffer_far_v find v(out) at=1344.995u
  meas tran buffer_near_v find v(out) at=1744.995u
  let hold_far_walk_mv = 1000*(hold_far_v - hold_first_v)
  let hold_near_walk_mv = 1000*(hold_near_v - hold_far_v)
  let buffer_far_walk_mv = 1000*(buffer_far_v - buffer_first_v)
  let buffer_near_walk_mv = 1000*(buffer_near_v - buffer_far_v)

  * largest walk of the four
  let walk_mv = abs(hold_far_walk_mv)
  if abs(hold_near_walk_mv) > walk_mv
    let walk_mv = abs(hold_near_walk_mv)
  end
  if abs(buffer_far_walk_mv) > walk_mv
    let walk_mv = abs(buffer_far_walk_mv)
  end
  if abs(buffer_near_walk_mv) > walk_mv
    let walk_mv = abs(buffer_near_walk_mv)
  end

  echo "walk_mv = $&walk_mv"
  echo "hold_far_walk_mv = $&hold_far_walk_mv"
  echo "hold_near_walk_mv = $&hold_near_walk_mv"
  echo "buffer_far_walk_mv = $&buffer_far_walk_mv"
  echo "buffer_near_walk_mv = $&buffer_near_walk_mv"
end
.endc
.end
