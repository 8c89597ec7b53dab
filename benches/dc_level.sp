* Whole filter on a DC input, settled output samples against the input

* The summing node floats between phases, so each Newton step's residual current stays on it as charge, as in
* long_tone.sp. At the default reltol that scatters the settled samples by up to 30 uV from period to period (mismatch
* run 20 at ss_hot), as much as the settled check below allows; at 1e-4 they agree within 1 uV.
.options reltol=1e-4

.include whole_filter.inc

* 0.9 V through the 1 kOhm source
vvin vin_s 0 0.9
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* test mode off: normal mode
vtest test_en_s 0 0
rtest test_en_s test_en 1k
vmode mode_in_s 0 0
rmode mode_in_s mode_in 1k

xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
cpin test_pin 0 100p

* SAR, reconnecting from 0.65 V, the far end of the output range
.include sar_converting.inc
vstart start 0 0.65

* C2 starts charged to the input's level. The op-amp leaves the operating point saturated, because its loop is
* open at DC while the .ic holds out, and its recovery moves out by as much as 0.2 V with mismatch. That error
* decays by p = 0.5455 a period, so the samples are read from edge 17 on.
.ic v(out)=0.9

.save v(out)
.tran 50n 195u

.control
set num_threads=1
run

* samples at the end of phase 2, 5 ns before rising edges 17 to 20
* A failed measure keeps the value it had, so each sample starts at -1 V and only those that ran are counted.
let count = 0
let total = 0
let lowest = 10
let highest = -10
let k = 17
while k le 20
  let at_time = 5u + 10u*(k-1) - 5n
  let sample = -1
  meas tran sample find v(out) at=at_time
  if sample > 0
    let count = count + 1
    let total = total + sample
    if sample < lowest
      let lowest = sample
    end
    if sample > highest
      let highest = sample
    end
  end
  let k = k + 1
end

* Their mean is taken, because the solver's own scatter is a few microvolts from sample to sample.
let spread_mv = 1000*(highest - lowest)
if count < 4
  echo "only $&count of the four samples were measured, so there is no error_mv"
else
  if spread_mv > 0.03
    echo "the last four samples spread over $&spread_mv mV, so the output has not settled and there is no error_mv"
  else
    let error_mv = 1000*(total/4 - 0.9)
    echo "error_mv = $&error_mv"
  end
end
.endc
.end
