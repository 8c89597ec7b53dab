* Loop gain of the biquad's op-amp A around CA, with the network in phase 2 and in phase 1
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sc_biquad_network.spice

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* inputs, and op-amp B's two ends as ideal sources
vvin vin_s 0 0.9
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15
vout out 0 0.9
vvgb vgb 0 0

* phase 2: C1a and C4 on vga, C1b off v1
xbias2 ibias2 0 vdd 0 bias
xamp2 inn2 0 v1_2 ibias2 vdd 0 opamp
xnet2 vin vrefl vrefh vga2 v1_2 vgb out low low high low high low high low high low high vdd 0 sc_biquad_network

* phase 1: CA alone on vga, C1b sampling v1 through its 75 kohm
xbias1 ibias1 0 vdd 0 bias
xamp1 inn1 0 v1_1 ibias1 vdd 0 opamp
xnet1 vin vrefl vrefh vga1 v1_1 vgb out high high low high low high low low high low high vdd 0 sc_biquad_network

* loop breaks between vga and the op-amp's input, as benches/model/loop_gain.sp
* Middlebrook's voltage and current injections there keep the op-amp's input capacitance on vga.
vinj2 inn2 vga2 dc 0 ac 1
iinj2 0 inn2 dc 0 ac 0
vinj1 inn1 vga1 dc 0 ac 1
iinj1 0 inn1 dc 0 ac 0

* DC paths through level shifts, open above a few hertz
vshift2 v1_2 shifted2 dc 0.9
lshift2 shifted2 vga2 1t
vshift1 v1_1 shifted1 dc 0.9
lshift1 shifted1 vga1 1t

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inn2) v(vga2) v(inn1) v(vga1) i(vinj2) i(vinj1)

foreach level 0.65 0.9 1.15
  alter vshift2 dc = $level
  alter vshift1 dc = $level
  alter @vinj2[acmag] = 1
  alter @vinj1[acmag] = 1
  alter @iinj2[acmag] = 0
  alter @iinj1[acmag] = 0
  ac dec 40 10 200meg
  let inn2_re = real(v(inn2))
  let inn2_im = imag(v(inn2))
  let vga2_re = real(v(vga2))
  let vga2_im = imag(v(vga2))
  let inn1_re = real(v(inn1))
  let inn1_im = imag(v(inn1))
  let vga1_re = real(v(vga1))
  let vga1_im = imag(v(vga1))
  wrdata loop_a_voltage_$level inn2_re inn2_im vga2_re vga2_im inn1_re inn1_im vga1_re vga1_im

  alter @vinj2[acmag] = 0
  alter @vinj1[acmag] = 0
  alter @iinj2[acmag] = 1
  alter @iinj1[acmag] = 1
  ac dec 40 10 200meg
  let through2_re = real(i(vinj2))
  let through2_im = imag(i(vinj2))
  let through1_re = real(i(vinj1))
  let through1_im = imag(i(vinj1))
  wrdata loop_a_current_$level through2_re through2_im through1_re through1_im
end
.endc
.end
