* DC gain and sampled pole of the capacitor network with an ideal amplifier, from a step of the input
.include ../ip/sc_network.spice

vdd vdd 0 {vdd}

* phases of the clock generator, 100 kHz, rising clk edge k at 5 + 10 (k - 1) us
* Each early phase leads its late phase by 15 ns, and 15 ns separate the two families, as in clock_gen at tt.
* The lines have 1 ns edges through 1 kOhm, about the on-resistance of the generator's drivers.
vp1e p1e_s 0 pulse(0 {vdd} 5.032u 1n 1n 4.969u 10u)
vp1 p1_s 0 pulse(0 {vdd} 5.047u 1n 1n 4.969u 10u)
vsel_in sel_in_s 0 pulse(0 {vdd} 5.047u 1n 1n 4.969u 10u)
vsel_in_b sel_in_b_s 0 pulse({vdd} 0 5.047u 1n 1n 4.969u 10u)
vp2e p2e_s 0 pulse(0 {vdd} 0.032u 1n 1n 4.969u 10u)
vp2 p2_s 0 pulse(0 {vdd} 0.047u 1n 1n 4.969u 10u)
vp2b p2b_s 0 pulse({vdd} 0 0.047u 1n 1n 4.969u 10u)
rp1e p1e_s p1e 1k
rp1 p1_s p1 1k
rsel_in sel_in_s sel_in 1k
rsel_in_b sel_in_b_s sel_in_b 1k
rp2e p2e_s p2e 1k
rp2 p2_s p2 1k
rp2b p2b_s p2b 1k
vlow low 0 0
vhigh high 0 {vdd}

* input through the filter's 1 kOhm source, stepped from 0.8 V to 1 V in phase 2 after edge 30
* The references stay deselected.
vvin vin_s 0 pwl(0 0.8 302u 0.8 302.001u 1.0)
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* ideal amplifier, vss as its reference, and the SAR's 10 pF
* out starts from 0 V, and 30 periods take it to within 0.1 uV of its level before the step.
xnet vin vrefl vrefh vg out p1 p1e p2 p2b p2e sel_in sel_in_b low high low high vdd 0 sc_network
eamp out 0 0 vg 1e6
csar out 0 10p

.save v(out)
.tran 10n 505u

.control
set num_threads=1
run

* samples at the end of phase 2, 5 ns before rising edges 30 to 51
* A failed measure keeps the value it had, so each sample starts at -1 V and only those that ran are counted.
let sample_v = vector(22)
let count = 0
let k = 30
while k le 51
  let at_time = 5u + 10u*(k-1) - 5n
  let sample = -1
  meas tran sample find v(out) at=at_time
  if sample > 0
    let count = count + 1
  end
  let sample_v[k-30] = sample
  let k = k + 1
end

* Edge 32 ends the first phase 2 that carries the new input.
* The gain is the settled change over the input's, and the pole the ratio of the sums of three successive changes.
let before_drift_uv = 1e6*abs(sample_v[1] - sample_v[0])
let after_drift_uv = 1e6*abs(sample_v[21] - sample_v[20])
if count < 22
  echo "only $&count of the 22 samples were measured, so there is no gain or pole"
else
  if before_drift_uv > 20 or after_drift_uv > 20
    echo "out moved $&before_drift_uv uV before the step and $&after_drift_uv uV at the end, so there is no gain or pole"
  else
    let gain = (sample_v[21] - sample_v[1])/0.2
    let pole = (sample_v[5] - sample_v[2])/(sample_v[4] - sample_v[1])
    let gain_error_pct = 100*(gain - 1)
    let pole_error_pct = 100*(pole*22/12 - 1)
    echo "gain = $&gain"
    echo "pole = $&pole"
    echo "gain_error_pct = $&gain_error_pct"
    echo "pole_error_pct = $&pole_error_pct"
  end
end
.endc
.end
