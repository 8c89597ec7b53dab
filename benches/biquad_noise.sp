* Noise of each biquad op-amp held in phase 2 and in phase 1, with the network's capacitors of that phase
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sc_biquad_network.spice
.include ../ip/test_mux.spice

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* Each copy has one op-amp on transistors and the other as an ideal one, a noiseless virtual ground on its
* summing node and 0.9 V on its output, so that each figure holds one op-amp's noise alone.

* op-amp A in phase 2
* C1a and C4 hang on vga, C4 from out. The figure is v1, which integrator B takes at the next phase 1.
vvin_a2 vin_a2_s 0 dc 0.9 ac 1
rvin_a2 vin_a2_s vin_a2 1k
xbias_a2 ib_a2 0 vdd 0 bias
xampa_a2 vga_a2 0 v1_a2 ib_a2 vdd 0 opamp
xnet_a2 vin_a2 vrefl vrefh vga_a2 v1_a2 vgb_a2 out_a2 low low high low high low high low high low high vdd 0 sc_biquad_network
vvgb_a2 vgb_a2 0 0
vout_a2 out_a2 0 0.9

* op-amp A in phase 1
* CA alone holds v1, which C1b samples through S1b and its 75 kOhm. The figure is the voltage across C1b, so
* it holds that resistor's and the switches' kT/C as well as A's noise.
vvin_a1 vin_a1_s 0 dc 0.9 ac 1
rvin_a1 vin_a1_s vin_a1 1k
xbias_a1 ib_a1 0 vdd 0 bias
xampa_a1 vga_a1 0 v1_a1 ib_a1 vdd 0 opamp
xnet_a1 vin_a1 vrefl vrefh vga_a1 v1_a1 vgb_a1 out_a1 high high low high low high low low high low high vdd 0 sc_biquad_network
vvgb_a1 vgb_a1 0 0
vout_a1 out_a1 0 0.9

* op-amp B in phase 2
* C1b dumps onto vgb and C3 joins C2, and out drives C4 onto vga, the SAR and the test mux. The SAR reads out
* at the end of this phase.
vvin_b2 vin_b2_s 0 dc 0.9 ac 1
rvin_b2 vin_b2_s vin_b2 1k
xbias_b2 0 ib_b2 vdd 0 bias
xampb_b2 vgb_b2 0 out_b2 ib_b2 vdd 0 opamp
xnet_b2 vin_b2 vrefl vrefh vga_b2 v1_b2 vgb_b2 out_b2 low low high low high low high low high low high vdd 0 sc_biquad_network
vvga_b2 vga_b2 0 0
vv1_b2 v1_b2 0 0.9
xmux_b2 out_b2 pin_b2 low vdd 0 test_mux
cpin_b2 pin_b2 0 100p
csar_b2 out_b2 0 10p

* op-amp B in phase 1
* C2 alone holds out, and S8 joins Cv to vgb. The figure is the voltage across Cv, with S8's kT/C.
vvin_b1 vin_b1_s 0 dc 0.9 ac 1
rvin_b1 vin_b1_s vin_b1 1k
xbias_b1 0 ib_b1 vdd 0 bias
xampb_b1 vgb_b1 0 out_b1 ib_b1 vdd 0 opamp
xnet_b1 vin_b1 vrefl vrefh vga_b1 v1_b1 vgb_b1 out_b1 high high low high low high low low high low high vdd 0 sc_biquad_network
vvga_b1 vga_b1 0 0
vv1_b1 v1_b1 0 0.9
xmux_b1 out_b1 pin_b1 low vdd 0 test_mux
cpin_b1 pin_b1 0 100p
csar_b1 out_b1 0 10p

* DC point fixtures
* The summing nodes have no DC path through the network, so a 0.9 V level shift and a noiseless inductor hold
* each real op-amp's output at 0.9 V, as in the filter's noise bench.
vshift_a2 v1_a2 hold_a2 dc 0.9
lhold_a2 hold_a2 vga_a2 1e15
vshift_a1 v1_a1 hold_a1 dc 0.9
lhold_a1 hold_a1 vga_a1 1e15
vshift_b2 out_b2 hold_b2 dc 0.9
lhold_b2 hold_b2 vgb_b2 1e15
vshift_b1 out_b1 hold_b1 dc 0.9
lhold_b1 hold_b1 vgb_b1 1e15

* KLU has no noise analysis in ngspice
.options sparse

.control
set num_threads=1

* No save list: with one, ngspice's noise analysis stores no plot at all.
op
let v1_a2_v = v(v1_a2)
let v1_a1_v = v(v1_a1)
let out_b2_v = v(out_b2)
let out_b1_v = v(out_b1)
echo "operating point: v1 $&v1_a2_v and $&v1_a1_v V, out $&out_b2_v and $&out_b1_v V"

* Each sweep is the integral's band. It must reach where the density has fallen a thousandfold from the
* closed loop's flat band, or the figure is not printed. The phase-1 sweeps reach 100 GHz, as the filter's.

* A held, at v1
noise v(v1_a2) vvin_a2 dec 20 1 10g
setplot noise1
let fall = vecmax(onoise_spectrum*(frequency ge 10k))/onoise_spectrum[length(frequency) - 1]
setplot noise2
let rms = 1e6*onoise_total
let fall = noise1.fall

* A in phase 1, across C1b
noise v(xnet_a1.c1bb, xnet_a1.c1bt) vvin_a1 dec 20 1 100g
setplot noise3
let fall = vecmax(onoise_spectrum*(frequency ge 10k))/onoise_spectrum[length(frequency) - 1]
setplot noise4
let rms = 1e6*onoise_total
let fall = noise3.fall

* B held, at out
noise v(out_b2) vvin_b2 dec 20 1 10g
setplot noise5
let fall = vecmax(onoise_spectrum*(frequency ge 10k))/onoise_spectrum[length(frequency) - 1]
setplot noise6
let rms = 1e6*onoise_total
let fall = noise5.fall

* B in phase 1, across Cv
noise v(xnet_b1.cvt) vvin_b1 dec 20 1 100g
setplot noise7
let fall = vecmax(onoise_spectrum*(frequency ge 10k))/onoise_spectrum[length(frequency) - 1]
setplot noise8
let rms = 1e6*onoise_total
let fall = noise7.fall

echo "density falls $&noise2.fall and $&noise4.fall fold for A, $&noise6.fall and $&noise8.fall fold for B"

* figures only from each copy's operating point and a whole band
if abs(op1.v1_a2_v - 0.9) lt 50m and noise2.fall ge 1000
  echo "a_held_uvrms = $&noise2.rms"
end
if abs(op1.v1_a1_v - 0.9) lt 50m and noise4.fall ge 1000
  echo "a_phase1_uvrms = $&noise4.rms"
end
if abs(op1.out_b2_v - 0.9) lt 50m and noise6.fall ge 1000
  echo "b_held_uvrms = $&noise6.rms"
end
if abs(op1.out_b1_v - 0.9) lt 50m and noise8.fall ge 1000
  echo "b_phase1_uvrms = $&noise8.rms"
end
.endc
.end
