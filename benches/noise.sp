* Noise of the filter held in phase 2 and in phase 1, and of the kit's poly resistor
.include ../ip/opamp.spice
.include ../ip/bias.spice
.include ../ip/sc_network.spice
.include ../ip/test_mux.spice

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* phase-2 copy
* S3, S4, S6 and S7 closed, so C1 and C3 hang on vg and Cv is off. The SAR reads out at the end of this phase.
vvin2 vin2_s 0 dc 0.9 ac 1
rvin2 vin2_s vin2 1k
xbias2 ibias2 0 vdd 0 bias
xamp2 vg2 0 out2 ibias2 vdd 0 opamp
xnet2 vin2 vrefl vrefh vg2 out2 low low high low high low high low high low high vdd 0 sc_network
xmux2 out2 pin2 low vdd 0 test_mux
cpin2 pin2 0 100p
csar2 out2 0 10p

* phase-1 copy
* C1 samples vin, C3 is reset, and S8 joins Cv to vg. The SAR is back on out before phase 1 ends.
vvin1 vin1_s 0 dc 0.9 ac 1
rvin1 vin1_s vin1 1k
xbias1 ibias1 0 vdd 0 bias
xamp1 vg1 0 out1 ibias1 vdd 0 opamp
xnet1 vin1 vrefl vrefh vg1 out1 high high low high low high low low high low high vdd 0 sc_network
xmux1 out1 pin1 low vdd 0 test_mux
cpin1 pin1 0 100p
csar1 out1 0 10p

* DC point fixture
* vg has no DC path through the network, so a 0.9 V level shift and a noiseless inductor hold out at 0.9 V.
* The inductor resonates with the feedback capacitors near 3 mHz, far below the 1 Hz where the integral starts,
* and raising it a hundredfold moves the density at 1 Hz by a few ppm.
vshift2 out2 hold2 dc 0.9
lhold2 hold2 vg2 1e15
vshift1 out1 hold1 dc 0.9
lhold1 hold1 vg1 1e15

* poly resistors alone, at the bias segment's and R_iso's sizes
ibias_size 0 rbias dc 10u ac 1
xrbias rbias 0 0 sky130_fd_pr__res_high_po w=1 l=30
imux_size 0 rmux dc 2u ac 1
xrmux rmux 0 0 sky130_fd_pr__res_high_po w=1 l=150
btemp temp_c 0 v=temper

* KLU has no noise analysis in ngspice
.options sparse

.control
set num_threads=1

* No save list: with one, ngspice's noise analysis stores no plot at all.
op
let kelvin = v(temp_c) + 273.15
let out2_v = v(out2)
let out1_v = v(out1)
let r_bias = v(rbias)/10u
let r_mux = v(rmux)/2u
echo "operating point: out $&out2_v V in phase 2, $&out1_v V in phase 1, $&kelvin K"

* held output at the end of phase 2
* The sweep is the integral's band. It must reach where the density has fallen a thousandfold from the
* closed loop's flat band, or the figure is not printed.
noise v(out2) vvin2 dec 20 1 10g
setplot noise1
let fall = vecmax(onoise_spectrum*(frequency ge 10k))/onoise_spectrum[length(frequency) - 1]
setplot noise2
let held_uvrms = 1e6*onoise_total
let held_fall = noise1.fall

* summing node at the end of phase 1, which Cv takes away
* The summing node's density falls slowly above 1 GHz since the tail was widened, so its sweep reaches
* 100 GHz.
noise v(vg1) vvin1 dec 20 1 100g
setplot noise3
let fall = vecmax(onoise_spectrum*(frequency ge 10k))/onoise_spectrum[length(frequency) - 1]
setplot noise4
let phase1_uvrms = 1e6*onoise_total
let phase1_fall = noise3.fall

* poly resistor density against sqrt(4kTR), at 1 kHz where its body capacitance is negligible
noise v(rbias) ibias_size dec 1 1k 10k
setplot noise5
let ratio = onoise_spectrum[0]/sqrt(4*boltz*op1.kelvin*op1.r_bias)
noise v(rmux) imux_size dec 1 1k 10k
setplot noise7
let ratio = onoise_spectrum[0]/sqrt(4*boltz*op1.kelvin*op1.r_mux)

* the ratio farther from one, in either direction
let poly_noise_ratio = noise5.ratio
if abs(ln(noise7.ratio)) gt abs(ln(noise5.ratio))
  let poly_noise_ratio = noise7.ratio
end
echo "poly resistor noise against sqrt(4kTR): $&noise5.ratio at w=1 l=30, $&noise7.ratio at w=1 l=150"
echo "density falls $&noise2.held_fall fold on out and $&noise4.phase1_fall fold on vg from the band to 100 GHz"

* figures only from the filter's operating point and a whole band
let settled = abs(op1.out2_v - 0.9) lt 50m and abs(op1.out1_v - 0.9) lt 50m
if settled and noise2.held_fall ge 1000
  echo "held_uvrms = $&noise2.held_uvrms"
end
if settled and noise4.phase1_fall ge 1000
  echo "phase1_uvrms = $&noise4.phase1_uvrms"
end
echo "poly_noise_ratio = $&poly_noise_ratio"
.endc
.end
