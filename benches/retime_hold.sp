* Latest mode-line change after a rising clk edge that the clock generator still re-times at that edge
.include ../ip/clock_gen.spice

vdd vdd 0 {vdd}

* clock, 100 ns period, 1 ns edges through 50 ohm, rising edge k crossing 50% at 50 ns + k*100 ns
vclk clk_source 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rclk clk_source clk 50

* hold line on a vernier
* The line toggles every 100.05 ns through a kit buffer, as the controller's output cell drives it, so each
* edge sees it change 50 ps later than the edge before, from before the edge to well after it.
vline line_source 0 pulse(0 {vdd} 49.6n 0.1n 0.1n 99.95n 200.1n)
xbuffer line_source 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
cline hold 0 5f

xclock clk hold 0 0 0 p1 p1e p2 p2b p2e sel_in sel_in_b sel_l sel_l_b sel_h sel_h_b mux_on vdd 0 clock_gen

.save v(clk) v(hold) v(xclock.hold_r) v(vdd)
.tran 0.5n 2.43u

.control
set num_threads=1
run

* An edge takes its change when the re-timed line has the new level 30 ns after it. Odd edges see the line
* rise and even ones see it fall, each direction stepping 100 ps an edge.
let half = v(vdd)[0]/2
let caught = vector(2) - 100
let missed = vector(2) + 100
foreach edge 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  meas tran clock_at when v(clk)=$&half rise=$edge
  meas tran line_at when v(hold)=$&half cross=$edge
  let sample_at = clock_at + 30n
  meas tran retimed find v(xclock.hold_r) at=$&sample_at
  let delay_ns = (line_at - clock_at)*1e9
  let falling = $edge % 2 eq 0
  let taken = (retimed gt half) ne falling
  echo "edge $edge: line moves $&delay_ns ns after clk, taken $&taken"
  if taken
    let caught[falling] = max(caught[falling], delay_ns)
  else
    let missed[falling] = min(missed[falling], delay_ns)
  end
end

* Each direction must show both outcomes, with every taken change ahead of every missed one.
let valid = caught[0] gt -99 and caught[1] gt -99 and missed[0] lt 99 and missed[1] lt 99
let ordered = caught[0] lt missed[0] and caught[1] lt missed[1]
if valid and ordered
  let caught_ns = max(caught[0], caught[1])
  let missed_ns = min(missed[0], missed[1])
  let caught_rise_ns = caught[0]
  let caught_fall_ns = caught[1]
  echo "caught_rise_ns = $&caught_rise_ns"
  echo "caught_fall_ns = $&caught_fall_ns"
  echo "caught_ns = $&caught_ns"
  echo "missed_ns = $&missed_ns"
else
  echo "the vernier does not show a taken change followed by missed ones in both directions, so there is no caught_ns"
end
.endc
.end
