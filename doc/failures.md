# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from
`signoff sim signoff/sc_filter.toml BENCH --corner CORNER` runs of the version named.

## Op-amp offset over its budget

The first op-amp had a pair of 80 um² a side and loads of 80 um². Forty mismatch runs of the offset bench at
ss_hot gave a sigma of 3.5 mV and a mean magnitude plus three sigma of 10.5 mV, over the 10 mV limit. The
pair and the loads contributed about equally. Doubling only the pair's length halved its gm and raised the load
share, which made it worse (sigma 2.7 mV). The fix was 160 um² for both the pair (W 8, L 10, two devices a side)
and the loads (W 20, L 8), which gave a sigma of 1.6 mV.

## Phase margin lost to the larger pair

The larger pair has about half as much gm again, and with Cc1 still at the solver's 3 pF the unity-gain
crossover moved to 2.0 MHz at tt and 2.8 MHz at ff_cold, with 52.8 and 49.6 degrees. Cc1 went to 4.5 pF, which
brings the GBW back and gives 64 to 68 degrees over the corners with the test pin attached. This slip is kept as
the planted fault `tests/faults/stale_cc1.patch`.

## Phase margin blind to an oscillating inner loop

With Cc2 tied to vss instead of out, the loop bench still reported 80 degrees at tt, while a unity-gain step
oscillated from 0.03 V to 1.4 V. The Bode phase margin of the outer loop cannot see right-half-plane poles of
the inner Miller loop. The loop benches now run a 10 mV unity-gain step on a second copy first, print its
peak-to-peak swing 6 us later as `step_ringing_mv`, and print no phase margin while it exceeds 1 mV. The
case is kept as the planted fault `tests/faults/cc2_to_ground.patch`.

## Controller saw two rising edges a clock

The first whole-filter runs never left normal mode. The input bridge had separate low and high thresholds, so
each clk edge passed through the unknown state, and Icarus counted 0 to x and x to 1 as two rising edges. The
reset release and both mode bits then went by on a single edge. The bridge now has one threshold at 0.8 V.

## Controller never reset at the start of a run

With test_en already high at the first rising clk edge, the controller's flops stayed unknown, because the
co-simulation starts test_en at 0 without a falling edge. In silicon the asynchronous clear acts on the level.
The buffer bench now keeps test_en low through the first rising edge, as a tester does after power-up.

## SAR reconnection from 0 V

With the SAR's 10 pF reconnected from 0 V in phase 1 while out held 1.15 V, vg fell to -0.77 V, S4 and S7
conducted, and the held output dropped to 0.91 V at ss_hot and ff_cold. The SAR's reconnection is now
specified in phase 1 from a voltage inside the output range, and the settle bench checks the worst such case.

## Settle bench preset drift

Presetting out and vg with `.ic` left the op-amp's inner nodes away from their operating point. Out drifted by
about 10 mV in the first microsecond at typical, and in the mismatch runs, where the offset rails the op-amp
against the preset, the falling step shrank to 0.35 V. The bench now holds each op-amp in unity gain through a
level shift until 0.5 us, and checks the end values against charge balance from the level just before the step.
The forty mismatch steps then lie between 0.496 V and 0.502 V.

## Bias start-up pull-up too weak

A regular-threshold PMOS pull-up with its gate on vss has a threshold near 1 V, so the start-up node stayed near
50 mV during the ramp, and the core started by itself only at about 1.35 V. The pull-up is now LVT with its gate
on the core's gate node, so it conducts fully while the core is off.

## No model for a 50 um PMOS

A pfet_01v8 of L 50 um gave "could not find a valid modelname", because the kit's bins stop at L 20 um. The
start-up pull-up is four L 20 devices in series.

## Clock generator edges

The first clock sizing gave a lead of 22 ns on rising edges but 14 ns on falling ones, and only 7 ns of
non-overlap at tt, which would fall under 5 ns at ff_cold. The delay stages were rebalanced to about 14 to 15 ns
at tt. A 58 mV kick on the held p2 line at each rising clk edge came from the NOR stack node through the long
PMOS, and moving that PMOS to the supply end cut it to 2 mV. The trapezoidal rule at a 10 ns step rang by 30 to
90 mV after fast edges, so the clock bench integrates with Gear.

## Solver roots

A two-dimensional root search for alpha and xi from fixed start points missed solutions that exist (for
example PM 77.5 degrees with xi0 0.8). The solver now scans xi, takes alpha from A.4 and solves A.7 with brentq.
