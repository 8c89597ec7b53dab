* Noise of the filter held in phase 2 and in phase 1, with each generator's integrated share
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
vvin2 vin2_s 0 dc 0.9 ac 1
rvin2 vin2_s vin2 1k
xbias2 ibias2 0 vdd 0 bias
xamp2 vg2 0 out2 ibias2 vdd 0 opamp
xnet2 vin2 vrefl vrefh vg2 out2 low low high low high low high low high low high vdd 0 sc_network
xmux2 out2 pin2 low vdd 0 test_mux
cpin2 pin2 0 100p
csar2 out2 0 10p

* phase-1 copy
vvin1 vin1_s 0 dc 0.9 ac 1
rvin1 vin1_s vin1 1k
xbias1 ibias1 0 vdd 0 bias
xamp1 vg1 0 out1 ibias1 vdd 0 opamp
xnet1 vin1 vrefl vrefh vg1 out1 high high low high low high low low high low high vdd 0 sc_network
xmux1 out1 pin1 low vdd 0 test_mux
cpin1 pin1 0 100p
csar1 out1 0 10p

* DC point fixture
* The same noiseless level shift and inductor as in the noise bench hold out at 0.9 V.
vshift2 out2 hold2 dc 0.9
lhold2 hold2 vg2 1e15
vshift1 out1 hold1 dc 0.9
lhold1 hold1 vg1 1e15

* KLU has no noise analysis in ngspice
.options sparse

.control
set num_threads=1

op
let out2_v = v(out2)
let out1_v = v(out1)
echo "operating point: out $&out2_v V in phase 2, $&out1_v V in phase 1"

* held output at the end of phase 2
* Given a points-per-summary count (the trailing 1), ngspice keeps every generator's noise, and the integrated
* plot holds each one's integral in V rms. It is printed to a file, because hundreds of 'name = value' lines in
* the log would read as figures.
noise v(out2) vvin2 dec 20 1 10g 1
setplot noise1
let fall = vecmax(onoise_spectrum*(frequency ge 10k))/onoise_spectrum[length(frequency) - 1]
setplot noise2
print all > held_summary.txt
let held_uvrms = 1e6*onoise_total
let held_fall = noise1.fall

* summing node at the end of phase 1
* Its density falls slowly above 1 GHz since the tail was widened, so its sweep reaches 100 GHz.
noise v(vg1) vvin1 dec 20 1 100g 1
setplot noise3
let fall = vecmax(onoise_spectrum*(frequency ge 10k))/onoise_spectrum[length(frequency) - 1]
setplot noise4
print all > phase1_summary.txt
let phase1_uvrms = 1e6*onoise_total
let phase1_fall = noise3.fall

echo "density falls $&noise2.held_fall fold on out and $&noise4.phase1_fall fold on vg from the band to 100 GHz"

* totals only from the filter's operating point and a whole band
let settled = abs(op1.out2_v - 0.9) lt 50m and abs(op1.out1_v - 0.9) lt 50m
if settled and noise2.held_fall ge 1000
  echo "held_uvrms = $&noise2.held_uvrms"
end
if settled and noise4.phase1_fall ge 1000
  echo "phase1_uvrms = $&noise4.phase1_uvrms"
end
.endc
.end
