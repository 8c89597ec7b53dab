* Bias output currents into the op-amp's reference diode after a supply ramp
.include ../ip/bias.spice

* supply ramp from 0 V
vdd vdd 0 pwl(0 0 10u {vdd})

* each output loaded by a copy of the op-amp's diode xmpb
xbias ibias ibias2 vdd 0 bias
vsense diode ibias 0
vsense2 diode2 ibias2 0
xdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xdiode2 diode2 diode2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58

.save vsense#branch vsense2#branch
.tran 20n 60u

.control
set num_threads=1
run

* The run must reach 60 us, because the measures below read the currents there.
let count = length(time)
let end_us = time[count - 1]*1e6
if end_us < 59.999
  echo "the run ends at $&end_us us, so there is no ibias_ua"
else

  * currents at the start of the ramp, 10 us before the end and at the end
  meas tran start_a find vsense#branch at=0
  meas tran early_a find vsense#branch at=50u
  meas tran ibias_a find vsense#branch at=60u
  meas tran early2_a find vsense2#branch at=50u
  meas tran ibias2_a find vsense2#branch at=60u
  let ibias_ua = ibias_a*1e6
  let ibias2_ua = ibias2_a*1e6
  let drift = abs(ibias_a - early_a) + abs(ibias2_a - early2_a)

  * Less than 0.1 uA into the diode is a core that did not start, or a current of the wrong sign. Both
  * outputs count as settled once they move by less than 0.01% of ibias in the last 10 us.
  if ibias_a < 0.1e-6
    echo "ibias is $&ibias_ua uA at the end of the run, so the bias did not start and there is no ibias_ua"
  else
    if abs(start_a) > 0.01*ibias_a
      echo "ibias does not start from the off state, so there is no ibias_ua"
    else
      if drift > 1e-4*ibias_a
        echo "the outputs moved by $&drift A in the last 10 us, so there is no ibias_ua"
      else
        let output_ratio = ibias2_a/ibias_a
        echo "ibias_ua = $&ibias_ua"
        echo "ibias2_ua = $&ibias2_ua"
        echo "output_ratio = $&output_ratio"
      end
    end
  end
end
.endc
.end
