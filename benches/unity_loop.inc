* Op-amp loop gain and closed-loop step at the filter operating point, unity gain into 10 pF
.include ../ip/opamp.spice
.include ../ip/bias.spice

vdd vdd 0 {vdd}
xbias ibias 0 vdd 0 bias
xamp inn 0 out ibias vdd 0 opamp
cload out 0 10p

* level shift and loop break
* The 0.9 V source holds out at its filter level while inn sits at 0 V. The inductor closes the loop at DC
* only, and the test signal enters through the capacitor.
vshift out fb dc 0.9
lbreak fb inn 1g
cinject inn inject 1
vinject inject 0 dc 0 ac 1

* closed-loop step on a second copy
* The Bode figures cannot see an inner Miller loop that oscillates, so a unity-gain step must settle before
* the phase margin is reported.
xbias_step ibias_step 0 vdd 0 bias
xamp_step inn_step inp_step out_step ibias_step vdd 0 opamp
cload_step out_step 0 10p
vshift_step out_step inn_step dc 0.9
vstep inp_step 0 pwl(0 0 2u 0 2.01u 10m)


.control
set num_threads=1
save v(out_step)
tran 10n 12u
meas tran step_v find v(out_step) at=12u
meas tran late_swing pp v(out_step) from=8u to=12u
let step_ringing_mv = 1000*late_swing
echo "step_ringing_mv = $&step_ringing_mv"
set ringing_mv = "$&step_ringing_mv"

* gain and phase margin over the output range
* Each level's figures live in its own ac plot, so the least values are carried in variables.
save v(out) v(inn)
set least_gain = 1000
set least_margin = 1000
set least_gain_margin = 1000
set phase_crossing_mhz = 0
set gain_margin_lost = 0
foreach level 0.65 0.9 1.15
  alter vshift dc = $level
  ac dec 40 1 200meg
  let loop_gain = -v(out)/v(inn)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac gain_db find loop_db at=1
  let unity_hz = 0
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_phase find loop_phase at=unity_hz
  let margin_deg = 180 + unity_phase
  echo "out $level V: dc gain $&gain_db dB, unity $&unity_hz Hz, margin $&margin_deg deg"
  let least = $least_gain
  if gain_db < least
    set least_gain = "$&gain_db"
  end
  let least = $least_margin
  if margin_deg < least
    set least_margin = "$&margin_deg"
  end
  if $level = 0.9
    let mhz = unity_hz/1e6
    set unity_mhz = "$&mhz"
  end

  * gain margin at the first -180 deg crossing
  * A failed meas keeps the value set before it, so each starts from one that it can't return. A loop gain back
  * above 0 dB past the first unity crossing is unsafe whatever the phase crossing reads, so the margin is then
  * at most minus its peak.
  let phase_hz = 0
  let phase_db = 1000
  meas ac phase_hz when loop_phase=-180 fall=1
  if phase_hz > 0
    meas ac phase_db find loop_db at=phase_hz
  end
  let gain_margin_db = -phase_db
  let late = (real(frequency) gt unity_hz) * (loop_db gt 0)
  let late_db = vecmax(late * loop_db)
  if late_db > 0
    echo "out $level V: the loop gain comes back to $&late_db dB past its first unity crossing"
    if late_db > phase_db
      let gain_margin_db = -late_db
    end
  end
  let measured = (unity_hz gt 0) * (phase_hz gt 0) * (phase_db lt 1000)
  if measured
    echo "out $level V: phase -180 deg at $&phase_hz Hz, gain margin $&gain_margin_db dB"
    let least = $least_gain_margin
    if gain_margin_db < least
      set least_gain_margin = "$&gain_margin_db"
      let crossing_mhz = phase_hz/1e6
      set phase_crossing_mhz = "$&crossing_mhz"
    end
  else
    echo "out $level V: no gain margin, as the loop gain does not cross 0 dB or its phase -180 deg in the sweep"
    set gain_margin_lost = 1
  end
end
echo "dc_gain_db = $least_gain"
if $ringing_mv > 1
  echo "the unity-gain step still swings $ringing_mv mV after 6 us, so there is no pm_deg"
else
  echo "pm_deg = $least_margin"
end
echo "unity_mhz = $unity_mhz"
if $gain_margin_lost = 1
  echo "a level has no gain margin, so there is no gain_margin_db"
else
  echo "gain_margin_db = $least_gain_margin"
  echo "phase_crossing_mhz = $phase_crossing_mhz"
end
.endc
