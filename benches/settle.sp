* Settling of the integrate-phase step into the SAR's 10 pF, rising and falling
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sc_network.spice
.include ../ip/test_mux.spice

vdd vdd 0 {vdd}

* phase lines through 100 ohm, 1 ns edges
* Phase-1 time, with C1 and C3 holding their preset charge, runs to 3 us. The early phase-2 line closes S4 and S7
* at 3.02 us, and the step starts when phase 2 grounds C1's bottom plate and joins C3 to out.
vp1e p1e_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vp2e p2e_s 0 pwl(0 0 3.02u 0 3.021u {vdd})
vp2 p2_s 0 pwl(0 0 3.04u 0 3.041u {vdd})
vp2b p2b_s 0 pwl(0 {vdd} 3.04u {vdd} 3.041u 0)
rp1e p1e_s p1e 100
rp2e p2e_s p2e 100
rp2 p2_s p2 100
rp2b p2b_s p2b 100
vlow low 0 0
vhigh high 0 {vdd}

* inputs, unused during the step
vvin vin_s 0 0.9
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* rising step: out preset to 0.65 V, C3 at 0.65 V, C1 at 1.1 V
xbias_r ibias_r 0 vdd 0 bias
xamp_r vg_r 0 out_r ibias_r vdd 0 opamp
xnet_r vin vrefl vrefh vg_r out_r low p1e p2 p2b p2e low high low high low high vdd 0 sc_network
xmux_r out_r pin_r low vdd 0 test_mux
cpin_r pin_r 0 100p
.ic v(xnet_r.c1b)=1.1 v(xnet_r.c1t)=0 v(xnet_r.c3b)=0.65 v(xnet_r.c3t)=0

* falling step: out preset to 1.15 V, C3 at 0.05 V, C1 empty
xbias_f ibias_f 0 vdd 0 bias
xamp_f vg_f 0 out_f ibias_f vdd 0 opamp
xnet_f vin vrefl vrefh vg_f out_f low p1e p2 p2b p2e low high low high low high vdd 0 sc_network
xmux_f out_f pin_f low vdd 0 test_mux
cpin_f pin_f 0 100p
.ic v(xnet_f.c1b)=0 v(xnet_f.c1t)=0 v(xnet_f.c3b)=0.05 v(xnet_f.c3t)=0

* kick copies of both, held in phase 1
* They take the same SAR reconnection with no step after it, so the level they settle to is the charge each step
* copy carries into its step, read long after the kick.
xbias_kr ibias_kr 0 vdd 0 bias
xamp_kr vg_kr 0 out_kr ibias_kr vdd 0 opamp
xnet_kr vin vrefl vrefh vg_kr out_kr low high low high low low high low high low high vdd 0 sc_network
xmux_kr out_kr pin_kr low vdd 0 test_mux
cpin_kr pin_kr 0 100p
.ic v(xnet_kr.c1b)=1.1 v(xnet_kr.c1t)=0 v(xnet_kr.c3b)=0.65 v(xnet_kr.c3t)=0

xbias_kf ibias_kf 0 vdd 0 bias
xamp_kf vg_kf 0 out_kf ibias_kf vdd 0 opamp
xnet_kf vin vrefl vrefh vg_kf out_kf low high low high low low high low high low high vdd 0 sc_network
xmux_kf out_kf pin_kf low vdd 0 test_mux
cpin_kf pin_kf 0 100p
.ic v(xnet_kf.c1b)=0 v(xnet_kf.c1t)=0 v(xnet_kf.c3b)=0.05 v(xnet_kf.c3t)=0

* preset fixture
* A bench switch holds each op-amp in unity gain through a level shift until 0.5 us, so that out and vg start
* from a consistent operating point whatever the offset. It opens before the SAR kick and the step.
.model presetswitch sw vt=0.9 vh=0 ron=100 roff=1e15
vpreset preset 0 pwl(0 1.8 0.5u 1.8 0.501u 0)
vlevel_r out_r level_r dc 0.65
spreset_r level_r vg_r preset 0 presetswitch
vlevel_f out_f level_f dc 1.15
spreset_f level_f vg_f preset 0 presetswitch
vlevel_kr out_kr level_kr dc 0.65
spreset_kr level_kr vg_kr preset 0 presetswitch
vlevel_kf out_kf level_kf dc 1.15
spreset_kf level_kf vg_kf preset 0 presetswitch

* SAR sampling capacitor
* Each array is precharged to the far end of the output range and reconnects at 1 us, 2 us before phase 1
* ends, the latest the interface allows after a conversion. The kick reaches vg through C2 while S4 and S7
* are open, and through S8 it also charges Cv.
.model sarswitch sw vt=0.9 vh=0 ron=300 roff=1e12
vconnect connect 0 pwl(0 0 1u 0 1.001u {vdd})
vprecharge precharge 0 pwl(0 {vdd} 0.99u {vdd} 0.991u 0)
vstart_r start_r 0 1.15
vstart_f start_f 0 0.65
spre_r sar_r start_r precharge 0 sarswitch
scon_r out_r sar_r connect 0 sarswitch
csar_r sar_r 0 10p
spre_f sar_f start_f precharge 0 sarswitch
scon_f out_f sar_f connect 0 sarswitch
csar_f sar_f 0 10p
spre_kr sar_kr start_r precharge 0 sarswitch
scon_kr out_kr sar_kr connect 0 sarswitch
csar_kr sar_kr 0 10p
spre_kf sar_kf start_f precharge 0 sarswitch
scon_kf out_kf sar_kf connect 0 sarswitch
csar_kf sar_kf 0 10p
.ic v(sar_r)=1.15 v(sar_f)=0.65 v(sar_kr)=1.15 v(sar_kf)=0.65

.save v(out_r) v(out_f) v(vg_r) v(vg_f) v(out_kr) v(out_kf)
.tran 10n 8.05u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata settle_wave.txt v(out_r) v(out_f)

* final values at the end of phase 2
meas tran end_rise_v find v(out_r) at=8.02u
meas tran end_fall_v find v(out_f) at=8.02u
let error_rise = abs(v(out_r) - end_rise_v)
let error_fall = abs(v(out_f) - end_fall_v)
meas tran last_rise when error_rise=250u cross=last
meas tran last_fall when error_fall=250u cross=last
meas tran vg_min_v min v(vg_f) from=0.5u to=3u

let settle_rise_us = (last_rise - 3.02u)*1e6
let settle_fall_us = (last_fall - 3.02u)*1e6
let settle_us = settle_rise_us
if settle_fall_us > settle_rise_us
  let settle_us = settle_fall_us
end

* end values against charge balance from the settled level before the step
* The step follows the SAR's reconnection by only 2 us, so the kick copies give the level each step copy would
* have settled to, and the preset level carries the op-amp's offset.
meas tran before_rise_v find v(out_kr) at=8.02u
meas tran before_fall_v find v(out_kf) at=8.02u
let expected_rise = before_rise_v + (10*1.1 + 10*(0.65 - before_rise_v))/22
let expected_fall = before_fall_v + 10*(0.05 - before_fall_v)/22
let end_rise_error_mv = 1000*(end_rise_v - expected_rise)
let end_fall_error_mv = 1000*(end_fall_v - expected_fall)
let end_step_error_mv = end_rise_error_mv - end_fall_error_mv

* charge kept through the SAR's reconnection in phase 1
meas tran preset_rise_v find v(out_kr) at=0.95u
meas tran preset_fall_v find v(out_kf) at=0.95u
let kick_rise_mv = 1000*(before_rise_v - preset_rise_v)
let kick_fall_mv = 1000*(before_fall_v - preset_fall_v)
let sar_kick_mv = abs(kick_rise_mv)
if abs(kick_fall_mv) > sar_kick_mv
  let sar_kick_mv = abs(kick_fall_mv)
end

* how far the kick is from settled when phase 1 ends
meas tran end_phase1_rise_v find v(out_kr) at=2.99u
meas tran end_phase1_fall_v find v(out_kf) at=2.99u
let kick_tail_rise_mv = 1000*(end_phase1_rise_v - before_rise_v)
let kick_tail_fall_mv = 1000*(end_phase1_fall_v - before_fall_v)

let step_rise_v = end_rise_v - before_rise_v
let step_fall_v = before_fall_v - end_fall_v
echo "settle_us = $&settle_us"
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
echo "end_rise_error_mv = $&end_rise_error_mv"
echo "end_fall_error_mv = $&end_fall_error_mv"
echo "step_rise_v = $&step_rise_v"
echo "end_step_error_mv = $&end_step_error_mv"
echo "sar_kick_mv = $&sar_kick_mv"
echo "kick_tail_rise_mv = $&kick_tail_rise_mv"
echo "kick_tail_fall_mv = $&kick_tail_fall_mv"
echo "step_fall_v = $&step_fall_v"
.endc
.end
