* Whole filter in hold mode, loaded serially, droop of the held output into the SAR's 10 pF
.include ../ip/sc_filter.spice

.model mode_control_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mode_control.vvp"]

.param level=1.15
.csparam level={level}

vdd vdd 0 {vdd}

* clock, 100 kHz, rising edge k at 5 + 10 (k - 1) us
vclk clk_s 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
rclk clk_s clk 50

* The input moves to the other end of the range once hold is set, so that a hold that fails shows as a fast
* slope rather than as a held level.
vvin vin_s 0 pwl(0 {level} 252u {level} 252.1u {1.8-level})
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* mode 10 after 20 periods of settling: test_en up at 202 us, first bit 1 at edge 23, second bit 0 at
* edge 24, hold from edge 25 (245 us)
vtest test_en_s 0 pwl(0 0 202u 0 202.001u {vdd})
rtest test_en_s test_en 1k
vmode mode_in_s 0 pwl(0 0 220u 0 220.001u {vdd} 230u {vdd} 230.001u 0)
rmode mode_in_s mode_in 1k

* The SAR stays connected and never converts.
xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
csar out 0 10p
cpin test_pin 0 100p
.ic v(test_pin)=0

.save v(out)
.tran 50n 1.05m

.control
set num_threads=1
run

* samples at the end of each gated phase 2, 5 ns before rising edge k, from edge 30 (295 us) to 105
* The first periods of hold are left out, because the last running phase still moves out then.
let first = 30
let last = 105
let count = 0
let sum_t = 0
let sum_v = 0
let sum_tt = 0
let sum_tv = 0
let k = first
while k le last
  let at_time = 5u + 10u*(k-1) - 5n
  meas tran sample find v(out) at=at_time
  let sum_t = sum_t + at_time
  let sum_v = sum_v + sample
  let sum_tt = sum_tt + at_time*at_time
  let sum_tv = sum_tv + at_time*sample
  let count = count + 1
  let k = k + 1
end

* least-squares slope in mV/ms, and the hold time to a 1 mV change
* A slope in V/s is the same number in mV/ms.
let droop_mv_per_ms = (count*sum_tv - sum_t*sum_v)/(count*sum_tt - sum_t*sum_t)
let hold_1mv_ms = 1/abs(droop_mv_per_ms)
meas tran held_v find v(out) at=294.995u
echo "held_v = $&held_v"
echo "droop_mv_per_ms = $&droop_mv_per_ms"
echo "hold_1mv_ms = $&hold_1mv_ms"
.endc
.end
