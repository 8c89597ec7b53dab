* Bias start-up from a 10 us supply ramp
.include ../ip/bias.spice
.include ../ip/opamp.spice

* supply
* The dc value serves the target op, and the pwl ramp from 0 V serves the transient.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsupply vdd vdd_bias 0

* bias loaded by the op-amp
xbias ibias vdd_bias 0 bias
vsense ibias_amp ibias 0
xamp 0 0 out ibias_amp vdd 0 opamp
cload out 0 10p

* The nodeset forces the conducting state in the target op. The transient starts from 0 V, where the
* only solution is the off state, so it does not carry over.
.nodeset v(xbias.nb)=0.6 v(xbias.pb)={vdd-0.7}

.control
set num_threads=1
save vsense#branch vsupply#branch xbias.st xbias.nb

* target current
op
let target = vsense#branch
let supply = vsupply#branch
let ibias_ua = target*1e6
let idd_bias_ua = supply*1e6
let injector_vgs_mv = (v(xbias.st) - v(xbias.nb))*1e3
echo "ibias_ua = $&ibias_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "injector_vgs_mv = $&injector_vgs_mv"
set target = "$&target"

if target < 1e-6
  echo "the target op is not conducting, so there is no startup_us"
else

  * supply ramp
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

end
.endc
.end
