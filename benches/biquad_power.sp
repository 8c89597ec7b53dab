* Biquad supply power with a 1 kHz tone, against the first-order filter's and one more op-amp's from the same run
.include whole_biquad.inc
.include ../ip/sc_network.spice

vvin vin_s 0 sin(0.9 0.25 1k)
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

vtest test_en_s 0 0
rtest test_en_s test_en 1k
vmode mode_in_s 0 0
rmode mode_in_s mode_in 1k

* biquad
rvin vin_s vin 1k
vbiquad vdd vdd_biquad 0
xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd_biquad 0 sc_biquad
csar out 0 10p
cpin test_pin 0 100p

* first-order filter in normal mode: the bias, clock generator, switches and one op-amp
* Its blocks are wired as in ip/sc_filter.spice with the mode lines at vss, because a second co-simulated
* controller in the same run gets no ports from Icarus.
rvin_filter vin_s vin_filter 1k
vfilter vdd vdd_filter 0
xclock_filter clk 0 0 0 0 p1_f p1e_f p2_f p2b_f p2e_f sel_in_f sel_in_b_f sel_l_f sel_l_b_f sel_h_f sel_h_b_f
+ mux_on_f vdd_filter 0 clock_gen
xnetwork_filter vin_filter vrefl vrefh vg_f out_filter p1_f p1e_f p2_f p2b_f p2e_f sel_in_f sel_in_b_f sel_l_f
+ sel_l_b_f sel_h_f sel_h_b_f vdd_filter 0 sc_network
xamp_filter vg_f 0 out_filter ibias_f vdd_filter 0 opamp
xbias_filter ibias_f 0 vdd_filter 0 bias
xmux_filter out_filter pin_filter mux_on_f vdd_filter 0 test_mux
csar_filter out_filter 0 10p
cpin_filter pin_filter 0 100p

* op-amp alone, in unity gain at 0.9 V into 10 pF, from a bias of its own
xbias_amp ibias_amp 0 vdd 0 bias
vamp vdd vdd_amp 0
xamp inn 0 amp_out ibias_amp vdd_amp 0 opamp
vshift amp_out inn dc 0.9
camp amp_out 0 10p

.save v(vdd) i(vbiquad) i(vfilter) i(vamp)
.tran 50n 205u

.control
set num_threads=1
run

* ten whole clock periods after start-up
let biquad_w = v(vdd)*i(vbiquad)
let filter_w = v(vdd)*i(vfilter)
let amp_w = v(vdd)*i(vamp)
meas tran biquad_avg avg biquad_w from=105u to=205u
meas tran filter_avg avg filter_w from=105u to=205u
meas tran amp_avg avg amp_w from=105u to=205u
let power_uw = biquad_avg*1e6
let filter_power_uw = filter_avg*1e6
let amp_power_uw = amp_avg*1e6
let allowed_uw = filter_power_uw + amp_power_uw
let excess_uw = power_uw - allowed_uw
let end_us = 1e6*time[length(time) - 1]
if end_us < 204.999
  echo "the run ends at $&end_us us, before its window, so there is no power_uw"
else
  echo "power_uw = $&power_uw"
  echo "filter_power_uw = $&filter_power_uw"
  echo "amp_power_uw = $&amp_power_uw"
  echo "allowed_uw = $&allowed_uw"
  echo "excess_uw = $&excess_uw"
end
.endc
.end
