* Settling of the biquad's output integrator on a full 0.5 V phase-2 step into the SAR's 10 pF, rising and falling
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sc_biquad_network.spice
.include ../ip/test_mux.spice

vdd vdd 0 {vdd}

* phase lines through 100 ohm, 1 ns edges
* Phase-1 time runs to 3 us with every capacitor holding its preset charge, so the late phase-1 line stays low.
* The early phase-2 line closes S4b and S7 at 3.02 us, and the step starts when phase 2 grounds C1b's bottom
* plate and joins C3 and C4 to out.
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

* Both steps are a full 0.5 V at out, from (C2 + C3) out = C2 out_before + C1b v1 + C3 c3b, with the charges
* preset as in the filter's settle deck, where C3 holds out's level before the rising step. C4 is reset as in
* every period and loads out. With C3 reset too, the rising step would need C1b at 1.52 V, above any v1.

* rising step: out preset to 0.65 V, C3 holding 0.65 V, C1b at 0.8667 V, C1a at 0.9 V
xbias_r ibias_r ibias2_r vdd 0 bias
xampa_r vga_r 0 v1_r ibias_r vdd 0 opamp
xampb_r vgb_r 0 out_r ibias2_r vdd 0 opamp
xnet_r vin vrefl vrefh vga_r v1_r vgb_r out_r low p1e p2 p2b p2e low high low high low high vdd 0 sc_biquad_network
xmux_r out_r pin_r low vdd 0 test_mux
cpin_r pin_r 0 100p
.ic v(xnet_r.c1bb)=0.8667 v(xnet_r.c1bs)=0.8667 v(xnet_r.c1bt)=0 v(xnet_r.c3b)=0.65 v(xnet_r.c3t)=0
.ic v(xnet_r.c4b)=0 v(xnet_r.c4t)=0 v(xnet_r.c1ab)=0.9 v(xnet_r.c1at)=0

* falling step: out preset to 1.15 V, C3 holding 0.2833 V, C1b empty
xbias_f ibias_f ibias2_f vdd 0 bias
xampa_f vga_f 0 v1_f ibias_f vdd 0 opamp
xampb_f vgb_f 0 out_f ibias2_f vdd 0 opamp
xnet_f vin vrefl vrefh vga_f v1_f vgb_f out_f low p1e p2 p2b p2e low high low high low high vdd 0 sc_biquad_network
xmux_f out_f pin_f low vdd 0 test_mux
cpin_f pin_f 0 100p
.ic v(xnet_f.c1bb)=0 v(xnet_f.c1bs)=0 v(xnet_f.c1bt)=0 v(xnet_f.c3b)=0.2833 v(xnet_f.c3t)=0
.ic v(xnet_f.c4b)=0 v(xnet_f.c4t)=0 v(xnet_f.c1ab)=0.9 v(xnet_f.c1at)=0

* preset fixture
* A bench switch holds each op-amp in unity gain through a level shift until 0.5 us, so that its output and
* summing node start from a consistent operating point whatever the offset. It opens before the SAR kick.
.model presetswitch sw vt=0.9 vh=0 ron=100 roff=1e15
vpreset preset 0 pwl(0 1.8 0.5u 1.8 0.501u 0)
vlevel_ar v1_r level_ar dc 0.9
spreset_ar level_ar vga_r preset 0 presetswitch
vlevel_br out_r level_br dc 0.65
spreset_br level_br vgb_r preset 0 presetswitch
vlevel_af v1_f level_af dc 0.9
spreset_af level_af vga_f preset 0 presetswitch
vlevel_bf out_f level_bf dc 1.15
spreset_bf level_bf vgb_f preset 0 presetswitch

* SAR sampling capacitor
* Each array is precharged to the far end of the output range and reconnects at 1 us, 2 us before phase 1
* ends, the latest the interface allows after a conversion.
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
.ic v(sar_r)=1.15 v(sar_f)=0.65

.save v(out_r) v(out_f) v(vgb_r) v(vgb_f) v(v1_r) v(v1_f)
.tran 10n 8.05u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata settle_wave.txt v(out_r) v(out_f)

* final values at the end of phase 2, and the last exit from the 0.05% band after the step
meas tran end_rise_v find v(out_r) at=8.02u
meas tran end_fall_v find v(out_f) at=8.02u
meas tran start_rise_v find v(out_r) at=3.0u
meas tran start_fall_v find v(out_f) at=3.0u
let error_rise = abs(v(out_r) - end_rise_v)
let error_fall = abs(v(out_f) - end_fall_v)
meas tran last_rise when error_rise=250u cross=last from=3.02u
meas tran last_fall when error_fall=250u cross=last from=3.02u

let settle_rise_us = (last_rise - 3.02u)*1e6
let settle_fall_us = (last_fall - 3.02u)*1e6
let settle_us = (settle_rise_us + settle_fall_us + abs(settle_rise_us - settle_fall_us))/2
let step_rise_v = end_rise_v - start_rise_v
let step_fall_v = start_fall_v - end_fall_v
echo "settle_us = $&settle_us"
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
echo "step_rise_v = $&step_rise_v"
echo "step_fall_v = $&step_fall_v"
.endc
.end
