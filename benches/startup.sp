* Bias start-up from a 10 us supply ramp
.include ../ip/bias.spice
.include ../ip/opamp.spice

* supply
* The dc value serves the target op, and the pwl ramp from 0 V serves the transient.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsupply vdd vdd_bias 0

* bias loaded by the op-amp
* The op-amp runs in unity gain at its filter level, so that its supply current is that of the filter. The
* level shift ramps with the supply, so that the op-amp starts from rest.
xbias ibias 0 vdd_bias 0 bias
vsense ibias_amp ibias 0
vamp vdd vdd_amp 0
xamp inn 0 out ibias_amp vdd_amp 0 opamp
vshift out inn dc 0.9 pwl(0 0 10u 0.9)
cload out 0 10p

* The nodeset forces the conducting state in the target op. The transient starts from 0 V, where the
* only solution is the off state, so it does not carry over.
.nodeset v(xbias.nb)=0.6 v(xbias.pb)={vdd-0.7}

.control
set num_threads=1
save vsense#branch vsupply#branch vamp#branch xbias.st xbias.nb

* target current
op
let target = vsense#branch
let supply = vsupply#branch
let amp_target = vamp#branch
let idd_amp_ua = amp_target*1e6
let ibias_ua = target*1e6
let idd_bias_ua = supply*1e6
let injector_vgs_mv = (v(xbias.st) - v(xbias.nb))*1e3
echo "ibias_ua = $&ibias_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "injector_vgs_mv = $&injector_vgs_mv"
echo "idd_amp_ua = $&idd_amp_ua"
set target = "$&target"
set amp_target = "$&amp_target"

if target < 1e-6
  echo "the target op is not conducting, so there is no startup_us"
else

  * supply ramp
  * Trapezoidal integration rings from step to step on the supply and bias currents of the class-AB op-amp
  * once it has started, by several percent, so the ramp runs with gear.
  option method=gear
  tran 20n 60u
  let target = $target
  let current = vsense#branch
  let count = length(time)
  let outside = abs(current - target) gt 0.01*target
  let last = vecmax(outside*(vector(count) + 1))

  if current[0] le 0.01*target
    if last lt count
      let startup_us = time[last]*1e6
      echo "startup_us = $&startup_us"
    else
      echo "ibias does not stay within 1% of the target by the end of the ramp run, so there is no startup_us"
    end
  else
    echo "the ramp run does not start from the off state, so there is no startup_us"
  end

  * op-amp supply current
  * A slow filter on a bias line starves a stage while ibias already looks settled, so the op-amp's own
  * current is held to the same 1% window.
  let amp_target = $amp_target
  let amp_current = vamp#branch
  let amp_outside = abs(amp_current - amp_target) gt 0.01*amp_target
  let amp_last = vecmax(amp_outside*(vector(count) + 1))
  if amp_current[0] le 0.01*amp_target and amp_last lt count
    let amp_startup_us = time[amp_last]*1e6
    echo "amp_startup_us = $&amp_startup_us"
  else
    echo "the op-amp's supply current does not start from zero and stay within 1% by the end of the run, so there is no amp_startup_us"
  end

end
.endc
.end
