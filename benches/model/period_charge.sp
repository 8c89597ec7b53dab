* One period of normal operation from a preset output, with the input rising and falling through five levels
.include ../../ip/opamp.spice
.include ../../ip/bias.spice
.include ../../ip/clock_gen.spice
.include ../../ip/sc_network.spice
.include ../../ip/test_mux.spice

.param start_level=0.9
.param input_level=0.9
.param input_slope=0

* The summing node floats between phases, so every Newton step's current residual stays on it as charge. The
* default reltol moves a sample by up to 0.15 mV at ss_hot, against a few microvolts of real charge here.
.options reltol=1e-5

vdd vdd 0 {vdd}
vlow low 0 0

* clock, 100 kHz, first rising edge at 5 us
vclk clk_s 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
rclk clk_s clk 50

* input ramp through the 1 kOhm source, at input_level when clk falls at 30 us
vvin vin_s 0 pwl(0 {input_level - 30u*input_slope} 35u {input_level + 5u*input_slope})
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* filter in normal mode with its loads
xclock clk low low low low p1 p1e p2 p2b p2e sel_in sel_in_b sel_l sel_l_b sel_h sel_h_b mux_on vdd 0 clock_gen
xnet vin vrefl vrefh vg out p1 p1e p2 p2b p2e sel_in sel_in_b sel_l sel_l_b sel_h sel_h_b vdd 0 sc_network
xbias ibias 0 vdd 0 bias
xamp vg 0 out ibias vdd 0 opamp
xmux out pin mux_on vdd 0 test_mux
cpin pin 0 100p

* preset fixture
* A bench switch holds the op-amp in unity gain through a level shift, so out starts at start_level. It opens
* at the end of the first phase 2, and three whole periods follow.
.model presetswitch sw vt=0.9 vh=0 ron=100 roff=1e15
vpreset preset 0 pwl(0 1.8 4.98u 1.8 4.981u 0)
vlevel out level dc {start_level}
spreset level vg preset 0 presetswitch

* SAR sampling capacitor, as in the tone
* The SAR holds its sample from the rising clk edge and reconnects from 0.65 V, the far end of the output
* range, 2 us before clk falls.
.model sarswitch sw vt=0.9 vh=0 ron=300 roff=1e12
vconnect connect 0 pulse(0 1.8 8u 1n 1n 6.998u 10u)
vprecharge precharge 0 pulse(0 1.8 5.05u 1n 1n 2.9u 10u)
vstart start 0 0.65
spre sar start precharge 0 sarswitch
scon out sar connect 0 sarswitch
csar sar 0 10p
.ic v(sar)=0.65

.save v(out) v(vg) v(xnet.cvt)
.tran 50n 35u

.control
set num_threads=1
set numdgt=10

* input level and slope for each case
* The slope is the largest of a 0.6 Vpp tone at 1 kHz, and out starts 42 us behind the ramp, about where the
* filter's lag holds it.
compose levels values 0.6 0.6 0.75 0.75 0.9 0.9 1.05 1.05 1.2 1.2
let slopes = 1885*(1 - 2*(vector(10) - 2*floor(vector(10)/2)))
let case = 0
while case < length(levels)
  let input_v = levels[case]
  let slope_v = slopes[case]
  let start_v = input_v - 42u*slope_v
  alterparam input_level = $&input_v
  alterparam start_level = $&start_v
  alterparam input_slope = $&slope_v
  reset
  unlet out_2 vg_2 cv_2 out_3 vg_3 cv_3
  run

  * end of phase 2 in the second and third periods, and Cv's level, held since phase 1 ended
  meas tran out_2 find v(out) at=24.995u
  meas tran vg_2 find v(vg) at=24.995u
  meas tran cv_2 find v(xnet.cvt) at=24.995u
  meas tran out_3 find v(out) at=34.995u
  meas tran vg_3 find v(vg) at=34.995u
  meas tran cv_3 find v(xnet.cvt) at=34.995u

  * microvolts, out against the input, so that the charge balance keeps its digits
  let input_$&case = input_v
  let slope_$&case = slope_v
  let out_2_uv_$&case = 1e6*(out_2 - input_v)
  let vg_2_uv_$&case = 1e6*vg_2
  let cv_2_uv_$&case = 1e6*cv_2
  let out_3_uv_$&case = 1e6*(out_3 - input_v)
  let vg_3_uv_$&case = 1e6*vg_3
  let cv_3_uv_$&case = 1e6*cv_3
  print input_$&case slope_$&case out_2_uv_$&case vg_2_uv_$&case cv_2_uv_$&case
  print out_3_uv_$&case vg_3_uv_$&case cv_3_uv_$&case
  let case = case + 1
end
.endc
.end
