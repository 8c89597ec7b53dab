* Whole filter held through 40 converting periods in hold and then in buffer mode, loaded serially
.include ../ip/sc_filter.spice

.model mode_control_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mode_control.vvp"]

vdd vdd 0 {vdd}

* clock, 100 kHz, rising edge k at 5 + 10 (k - 1) us
vclk clk_s 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
rclk clk_s clk 50

* input at the top of the range, so that out holds far from the SAR's 0.65 V
vvin vin_s 0 1.15
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* tester pins, changed on falling clk edges
* hold (10): test_en up at 12 us, bits at edges 4 and 5, held from edge 6, released at 467 us
* buffer (01): test_en up at 492 us, bits at edges 52 and 53, buffered from edge 54
vtest test_en_s 0 pwl(0 0 12u 0 12.001u {vdd} 467u {vdd} 467.001u 0 492u 0 492.001u {vdd})
rtest test_en_s test_en 1k
vmode mode_in_s 0 pwl(0 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0 520u 0 520.001u {vdd})
rmode mode_in_s mode_in 1k

xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
cpin test_pin 0 100p
.ic v(test_pin)=0

* SAR sampling capacitor
* The SAR holds its sample from the rising clk edge, converts, and reconnects from 0.65 V, the far end of the
* output range, 2 us before clk falls, the latest the interface allows.
.model sarswitch sw vt=0.9 vh=0 ron=300 roff=1e12
vconnect connect 0 pulse(0 1.8 8u 1n 1n 6.998u 10u)
vprecharge precharge 0 pulse(0 1.8 5.05u 1n 1n 2.9u 10u)
vstart start 0 0.65
spre sar start precharge 0 sarswitch
scon out sar connect 0 sarswitch
csar sar 0 10p

.save v(out)
.tran 50n 945u

.control
set num_threads=1
run

* held levels at the end of the first gated phase 2 and 40 periods later, 5 ns before the rising edge
meas tran hold_first_v find v(out) at=64.995u
meas tran hold_last_v find v(out) at=464.995u
meas tran buffer_first_v find v(out) at=544.995u
meas tran buffer_last_v find v(out) at=944.995u
let hold_walk_mv = 1000*(hold_last_v - hold_first_v)
let buffer_walk_mv = 1000*(buffer_last_v - buffer_first_v)
let walk_mv = abs(hold_walk_mv)
if abs(buffer_walk_mv) > walk_mv
  let walk_mv = abs(buffer_walk_mv)
end

echo "walk_mv = $&walk_mv"
echo "hold_walk_mv = $&hold_walk_mv"
echo "buffer_walk_mv = $&buffer_walk_mv"
.endc
.end
