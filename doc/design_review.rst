Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and again in a second round
that worked cases through the benches and the mode sequences. Each finding below has its failing case, its
severity, the fix taken into the design and the test or run that covers it. No limit was eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Least-current sizing ignores the internal slew limits. A pair at gm/ID 20 with a GBW of 0.85 MHz
       slews at 0.53 V/us, and settling reaches 2.6 to 2.8 us at ss_hot.
     - Misses settling
     - Slew floors in the solve: I_tail at least 1.3 SR Cc1 and I_sink2 at least 1.3 SR Cc2, which puts the
       pair near gm/ID 7.
     - Solver test that the floors bind (``tests/test_settling.py``), settle row at every corner
   * - 2
     - The slowest slewing corner is ss_cold. The beta multiplier holds gm constant, so its currents fall by a
       third at -40 C, and a design sized at ss_hot settles in 2.2 to 2.7 us there.
     - Misses settling at ss_cold
     - Slewing sized at ss_cold, GBW at the slower of the two slow corners.
     - settle at ss_cold in CI
   * - 3
     - Dumping 2.2 pC into vg first pulls out down by about 0.12 V, so the slewed swing is 0.62 V, not 0.5 V.
     - Degrades margin
     - V_step = 0.62 V in the slewing split of the settling budget.
     - settle starts from the real charge kick
   * - 4
     - n = 5.69 placed at beta 0.65 leaves 57.8 degrees at unity gain with 10 pF, and the test-pin network
       takes another degree or two.
     - Can miss both phase-margin rows
     - PM 65 degrees and xi0 0.6 are fixed at unity gain with 10 pF and mapped into the filter's loop.
     - Solver test of the mapping, loop and loop_test_pin at every corner
   * - 5
     - With the pair near gm/ID 7 and the LVT loads near 20, load mismatch reaches the input about 2.9 times
       larger. Large loads hold it but put the mirror pole near 1.9 MHz.
     - Degrades offset and phase margin
     - Offset sigma budget 2 mV, loads sized for it, mirror pole kept above five times the crossover.
     - offset row (40 runs at ss_hot), loop rows
   * - 6
     - Each of C1 and C3 is sampled twice a period, so kT/C is 54 uVrms at 85 C, and Cc1 = 2 pF puts the held
       op-amp noise above the stretch limit.
     - Misses the noise stretch row
     - Cc1 at least 3 pF, noise budget rewritten.
     - noise bench, not built yet (listed in ``signoff/pending``)
   * - 7
     - Mode bits sampled while the controller is still in reset: a tester sending 01 gets 00, and buffer mode
       never closes the mux.
     - Misses modes, buffer and the production test
     - The frame starts at the reset release, with the first bit at the third rising edge after test_en rises.
     - modes and buffer benches, which load their modes serially
   * - 8
     - Leaving hold or buffer mode mid-cycle ran a phase 2 with an empty C1, and a release late in clk low cut
       a phase 2 short.
     - Misses modes
     - Phase 1 keeps sampling vin in hold and buffer, and every mode line is re-timed to the rising clk edge.
     - modes bench, with test_en released once while clk is high and once while it is low
   * - 9
     - While vg dips to -0.4 V, S2 and S5b with 1/0.15 um devices lose 0.07 to 0.15 pC, and the step ends
       16 to 34 mV short.
     - Misses settling, measured on the wrong step
     - S2 and S5b are long regular NMOS (0.42/1 um), and the settle bench prints the end value of each step.
     - settle, figures ``end_rise_error_mv`` and ``end_fall_error_mv``
   * - 10
     - A top plate left floating while its bottom plate falls goes below VSS and turns on the switch beside it.
     - Misses tone gain, can break the filter
     - The early phases lead on both edges, and S5a is weaker than S5b.
     - clock_edges rows (lead and non-overlap at every corner), tone row
   * - 11
     - ngspice caps its step at TSTEP, and ``.tran 1n 2.5m`` takes about an hour a run.
     - CI runs out of time
     - Every transient deck uses a TSTEP of 10 ns to 50 ns, and the sources' breakpoints refine the edges.
     - CI run time, printed by ``.ci/run``
   * - 12
     - Wrong numbers in the plan: the ideal corner and 1 kHz gain, and a misread example in the equations.
     - Text only
     - Corrected: 9.96 kHz and 0.9948 for p = 12/22.
     - ``benches/sample_gain.py`` tests use the corrected values

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bias stuck in its zero-current state reaches its own final value within 1% and passes the start-up
       row.
     - A die that never powers up meets every row
     - The start-up bench takes its target from a separate run in the conducting state and reports no
       figure when the ramp run never settles within 1% of it.
     - startup at every corner
   * - 2
     - The SAR reconnecting its 10 pF from 0 V pulls out and then vg negative, and the off switches on vg
       lose the stored charge.
     - Corrupts later samples
     - The SAR may reconnect only during phase 1, at least 1 us before clk falls, from a voltage inside the
       output range. The settle, corner and tone benches switch their 10 pF that way from the far end of the
       range. From 0 V the held 1.15 V fell to 0.91 V at ss_hot, and from 0.65 V it moves by 0.4 mV.
     - sar_reconnect row (``settle.sar_kick_mv``, at most 1 mV at every corner), tone row
   * - 3
     - Rows that the specification sets on the extracted op-amp are judged on the schematic.
     - Layout parasitics could hide a phase-margin miss
     - The op-amp core is drawn by ``layout/opamp.py``, and every bench of the filter simulates its C-only
       extraction. ``signoff/opamp.toml`` holds its DRC, LVS and extracted phase margin.
     - ``signoff/opamp.toml``, and every row of ``signoff/sc_filter.toml``
   * - 4
     - Releasing hold while the ungated phase-2 line is still high lets a stray phase-2 pulse through.
     - Can dump C1 and C2 charge
     - Hold is applied at the gate of the phase-2 branch, ahead of the delay that makes phase 2 from the early
       phase, where a high clk already blocks it.
     - clock_hold_glitch row and first_sample_after_release row at every corner

Review of the first landing
---------------------------

The landed filter was simulated outside CI, one suspicious case a bench at one corner, at the crossings of the
ranges, and with tones that no bench uses.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The SAR reconnecting from 0.65 V while out holds 1.15 V pulls vg to -0.36 V, and the off S4 and S7
       leak. Out walked -17.6 mV over 40 periods of hold at ss_hot, and the tone's THD was -59.8 dBc.
     - Corrupts held outputs, misses the THD aim
     - Cv (2.4 pF) on vg through S8 while the early phase-1 line is high, so the dip is about -0.2 V and
       phase 2 keeps its feedback factor. S3 is slow, so the phase-2 dip is -0.23 V instead of -0.38 V.
     - hold_walk row (40 periods of hold and of buffer mode), tone_thd row, at every corner
   * - 14
     - An LVT input pair falls into triode at fs and ff, 85 C, 1.62 V. The gain was 79.6 dB at fs_hot and
       75.5 dB there at out = 1.15 V.
     - Misses dc_gain
     - Regular-threshold pair, and every PMOS mirror twice as wide. fs_hot is a CI corner, and the loop
       benches report the least gain and phase margin over out = 0.65 V, 0.9 V and 1.15 V.
     - dc_gain row at every corner, extracted, and ``signoff/opamp.toml``
   * - 15
     - With C1 = C3 both on VSS the output is vin + 2 Vos, and the systematic offset was -3.1 mV at fs_hot,
       so the modes bench failed three checks there.
     - Misses modes at fs_hot
     - The pair's headroom fix takes the systematic offset under 0.25 mV at every corner.
     - tone_dc_error row (the DC term of the tone's samples against 0.9 V, within 5 mV), offset row
   * - 16
     - The interface allowed the SAR back 1 us before clk falls, and the settle bench used 2.02 us. With Cv
       attached, the kick was 3.7 mV from settled at ss_hot and 10.3 mV at ss_cold when S8 opened.
     - Sample error in normal mode
     - The SAR must be back at least 2 us before clk falls, and every bench with the SAR reconnects at
       exactly that limit.
     - sar_reconnect row, and settle's kick_tail figures
   * - 17
     - The settle bench's end value had no limit. Rising against falling, it differed by 0.7 mV at tt and
       1.7 mV at ss_hot.
     - A short step could meet the settling row
     - The slow S3 and the 2 us interface. The step-dependent part is within 0.18 mV at every CI corner, but
       -0.70 to -0.81 mV at ff and sf, 85 C, 1.62 V, which stays listed.
     - settle_end_step row, ``doc/crossings.md``, ``signoff/pending``
   * - 18
     - Long holds droop with no stated limit, and the clock generator drew 6.7 uA at ff 85 C 1.62 V and
       11.9 uA at fs 85 C 1.62 V.
     - Undocumented droop, wasted current
     - Every short PMOS of the clock generator became a regular-threshold device, because the minimum-length
       LVT ones leaked 0.3 to 0.55 uA each when off. The current is now 0.10 to 0.26 uA at every corner and
       crossing. The README states the longest hold for a 1 mV change, 0.78 ms at ff 85 C 1.62 V.
     - clock_supply_current row, ``make droop``

Review of the model, the noise estimate and the controller
-----------------------------------------------------------

The model, the noise bench and the controller's benches were checked against the plan's budgets and against
the transistors at the five CI corners.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The noise budget counted stage 1 alone over the loop's bandwidth (90 uVrms). The .noise estimate of
       the held output is 319 to 417 uVrms, because the inner Miller loop passes stage 2's sink, its bias
       diode and the bias block to out up to about 5 MHz.
     - Misses the noise stretch row (345 to 449 uVrms against 120)
     - The bias lines carry no current into the gates they feed, so a poly resistor of a few hundred kilohms
       into a few picofarads filters them (finding 23). The first reason given here, that it takes tens of
       picofarads, was wrong.
     - noise bench at every corner, ``signoff/pending``
   * - 20
     - Cv carries the summing node's phase-1 noise away each period and brings it back the next, which the
       budget did not count. It adds 0.62 times vg's phase-1 noise at the output.
     - Noise estimate low
     - Counted in the estimate from a phase-1 .noise of vg (``model/sc_filter.py``).
     - noise bench
   * - 21
     - The model's slewing ends at a hard knee and omits slew recovery. With stage 3 starved it predicts
       2.32 us where the transistors take 3.54 us at ss_cold.
     - A slewing-limited op-amp escapes the model
     - The model row fails such a design, as does the settling row. The model is used where settling is
       mostly linear (within 7.4% at every CI corner).
     - model_settling row, the starved_stage3 faults
   * - 22
     - The controller's outputs and the clock generator's re-timing flops share the rising clk edge. The
       clock_edges bench moves the mode lines 2 to 3 ns after the edge, but the synthesised controller moves
       them about 0.67 ns after it at the fast corner, and a flop that took a change 0.3 ns after the edge
       would let a mode start one period early.
     - Mode changes a period early
     - The flow's constraints give the outputs a minimum output delay of -0.5 ns, which the flow meets with
       0.166 ns of hold slack at the fast corner. The re-timing flops take no change later than 0.30 ns after
       the edge at any CI corner.
     - flow_hold_slack row, retime_hold row (at most 0.4 ns on a 100 ps vernier)

Review of the second and third landings, and of the noise plan
--------------------------------------------------------------

The landed filter was simulated case by case, one bench at one corner, and the plan for the noise work was
checked by hand before it was built. Findings 30 and 32 concern the biquad, built later on the third
revision of the op-amp.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The held noise at tt (386 uVrms) was 43.5% the bias block and 17.8% the nbias line, and 61% of it
       reached out through xm8's gate, a line with no DC current.
     - Misses the noise stretch row
     - Poly resistors into MOS capacitors on nbias_f and pbias_f, then stage 2 and stage 1 scaled with their
       Miller capacitors, each a recorded attempt (``doc/failures.md``). The output noise at tt fell from 417.5
       (CI run of 546ba38) to 183.4 uVrms (CI run of bc77510), and the row stays listed at about 1.5 times its
       limit.
     - noise bench at every corner, ``make noise-split``, ``signoff/pending``
   * - 24
     - The buffer row was measured with the SAR idle, though the interface lets it convert in buffer mode.
       With the SAR converting, the pin at the end of phase 2 was -0.25 to +0.02 mV from out.
     - The buffer row judged a milder case than the datasheet allows
     - The buffer bench loads the SAR converting and reconnecting from the far end every period, and reads the
       pin against out just before two rising clk edges, printing a figure only when the two agree.
     - buffer_error row at every corner (-0.255 to +0.002 mV in the CI run)
   * - 25
     - The output is vin + 2 Vos, and the offset row allows about +-4.4 mV at 3 sigma at ss_hot, while the
       datasheet gave the nominal die's DC error alone (0.82 to 0.92 mV).
     - DC error understated
     - A DC bench (``benches/dc_level.sp``) judges the output's DC error over the 40 mismatch runs at ss_hot
       (mean and 3 sigma, within twice the 10 mV offset limit) and at every corner, and the datasheet gives
       the spread.
     - output_dc_error and output_dc_error_mismatch rows (1.25 to 1.56 mV nominal, -4.65 to +7.66 mV over the 40 runs, in the CI run)
   * - 26
     - The modes bench runs at every corner for the release row, but its failure count was a row at tt only.
     - A failed mode at another corner would pass
     - A row on the failure count with no corners key, beside the locked one.
     - modes_every_corner row
   * - 27
     - The hold-walk SAR reconnected from 0.65 V every period, whose small loss offset the hot droop, so the
       row read 0.05 to 0.15 mV where a SAR near the held level gives about 0.5 mV.
     - Two errors cancelled in the walk row
     - Four cases, hold and buffer mode with the SAR from the far end and precharged to the held level, the
       largest judged. hold_walk joined ``make crossings``.
     - hold_walk row at every corner (0.12 to 0.57 mV in the CI run, 0.65 mV at sf 85 C 1.62 V), ``doc/crossings.md``
   * - 28
     - The model's THD was about 25 dB better than a 2000-sample transistor tone (-77.3 dBc at ss_hot),
       because it left out the level-dependent charge lost at vg.
     - The model's distortion figure was not credible
     - The model takes the summing node's charge per period, and Cv's phase-1 level, against the held output level
       and the step from one period of the transistor filter at five levels (``benches/model/period_charge.sp``),
       with the input's slope, at the same corner. Its THD went from -102.7 to -85.4 dBc at worst (ss_cold), and
       is within 1.4 dB of the long transistor tone at ss_hot and tt.
     - ``make long-tone`` (``doc/long_tone.md``), thd row
   * - 29
     - A long-NMOS filter on nbias has almost no gate drive at ss_cold, starts stage 2 45 us or more after the
       ramp, and adds its own noise, while the start-up row watches only ibias.
     - Late start of stage 2, unseen
     - Poly resistors, whose value does not collapse in the cold, at a time constant of 0.8 and 1.6 us, so no
       bypass is needed. Their noise is about 1% of the total.
     - amp_startup row (the op-amp's supply current within 1% by 20 us) at every corner
   * - 30
     - In phase 1 the biquad's C1b takes about 1.8 pC from v1 through a fast switch, faster than op-amp A's
       output stage sources it, so v1 sags and vgA follows it below VSS every period, deeper as v1 rises.
     - Signal-dependent leak on vgA, fails THD, DC and gain
     - C1b's phase-1 switch is a transmission gate in series with 75 kOhm of res_high_po (xr1b), which holds
       the peak current near 16 uA and puts C1b's time constant near 225 ns. S3b, its phase-2 switch, is slow
       like S3, 1.5 times as wide for C1b's 1.5 times C1, so op-amp B follows C1b's charge. Simulated without
       the resistor, vga dips to -0.04 to -0.07 V at tt, ss_hot and ss_cold rather than the -0.35 to -0.6 V
       found for a class-A stage 3, because the class-AB stage sources on demand; with it, -0.013 V. S8 is
       twice the first-order network's, so that Cv takes the SAR's fast kick on vgb.
     - vga_phase1_low and vgb_phase1_low rows (at least -0.15 V) at the five corners, read over the phases 1 of
       the biquad's tone; ``make biquad-crossings`` at the three hot fast-PMOS crossings
       (``doc/biquad_crossings.md``); tone_thd, tone_gain_error and gain_error rows of ``signoff/sc_biquad.toml``
   * - 31
     - The noise row needs about 145 uA of op-amp current, 270 uW, at fixed settling, and scaling gm2 with Cc2
       moves the pole pair's damping unless gm3 follows.
     - The row can't be met within the power row
     - The free step first, then power up to 200 uW at tt (194 uW in the CI run). Stage 3's gm3 stays far
       above the (k - 1) gm2 the damping needs, and the arithmetic and the best figure stay with the pending
       row. The bias block has a second 5 uA output, ibias2, matched to the first and drawn interleaved with it,
       for the biquad's second op-amp.
     - power, phase_margin and loop_stability rows, ``design/opamp_sizing.md``; ``benches/bias_current.sp`` in
       ``signoff/bias.toml`` prints ibias2 and its ratio to ibias, and the LVS fault
       ``tests/faults/output_copy_on_ibias.patch`` moves one copy between the outputs
   * - 32
     - The first-order filter's noise arithmetic does not hold for the biquad: B's held noise sees 1/beta_B near
       1.7 and a memory gain near 1.21 in power, Cv's phase-1 term a gain near 0.94, and A adds its held noise,
       its phase-1 noise sampled by C1b and the kT/C of C1a and C4.
     - Noise estimate wrong by a factor
     - The biquad's own noise model (``model/sc_biquad.py``), whose gains come from its difference equations,
       and ``benches/biquad_noise.sp`` with .noise of each op-amp in each phase, totalled by
       ``benches/biquad_noise_total.py``. The model gives 1/beta_B = 1.58 from the capacitors alone (the bench's
       .noise includes the op-amp's input capacitance, which the review's 1.7 counted), B's memory gain 1.21 in
       power, and Cv's phase-1 term 0.63 rms, from G (1 - z^-1)^2 / D(z) with G = Cv/(C2 + C3) = 0.46 and D(z)
       the biquad's denominator. The review's 0.94 for that term was not reproduced; the tests check the
       model's gains against these transfer functions.
     - noise row of ``signoff/sc_biquad.toml`` (stretch, at most 200 uVrms), ``tests/test_biquad_model.py``,
       ``tests/test_biquad_noise_total.py``
   * - -
     - corner.sp and tone.sp, and loop.sp and loop_test_pin.sp, repeated one deck each, and the whole-filter
       decks repeated their preamble.
     - Upkeep
     - Shared fragments under ``benches/`` (``whole_filter.inc``, ``sar_converting.inc``, ``tone_record.inc``,
       ``unity_loop.inc``). The locked rows name the corner, tone, loop and loop_test_pin benches, and a bench
       entry carries no parameter, so those stay four short decks.
     - corner, tone, power, modes and loop gave the same figures at tt before and after the change, and
       loop_test_pin the same but for 5 pV of its ringing figure

Op-amp, third revision
----------------------

The landed noise work and the plan for the op-amp's third revision were read against the built op-amp.
Findings 30 and 32, on the biquad, are in the list above with what covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The stage-1 tail kept 0.256 V against a vdsat of 0.277 V at fs_hot, and 0.206 against 0.232 V at sf 85 C
       1.62 V, under the regular-threshold pair's 1.36 to 1.41 V of source-gate voltage.
     - Current source in triode, unseen
     - The pbias family at 0.21 uA per um at L 2 (xmtail W 182.4), the pair at W 20 L 6 for the same area, and a
       bench that prints vds - vdsat of every current source, xm5, the mirrors and the pair.
     - headroom row (at least 50 mV) at every corner, ``make crossings``
   * - 34
     - The pbias_f filter's regular PMOS capacitors sat in depletion, about 1 pF instead of 4 pF.
     - Filter corner four times too high, comments wrong
     - A 4 pF MIM capacitor to vdd. The netlist's comment and ``doc/failures.md`` are corrected.
     - noise row (stretch), the netlist
   * - 35
     - Stage 1's loads ran at twice the pair's gm/ID and made 42% of the held noise, and the class-A stage 3 took
       56 of 101 uA, so the out-of-reach record assumed a class-A stage 3.
     - Out-of-reach record not shown for the architecture
     - A fourth recorded attempt with both changes (``doc/failures.md``).
     - noise row (stretch), ``make noise-split`` at tt and fs_hot
   * - 36
     - gm3 taken from the solver's stage 2 leaves the built loop with a gain margin near 1.6 dB, which the Bode
       phase margin does not show.
     - Near-unstable loop, unseen
     - gm3 from the built gm2. At 24 uA of rest current the schematic gave 4.7 to 5.1 dB, so xm10 rested at 42 uA
       and stage 2 runs at 15 uA. For the biquad's power row xm10 now rests at 34 uA, with the least gain margin
       near 6.4 dB at ff_cold (``doc/failures.md``). The loop benches print the gain margin, with a second unity crossing read as no
       margin.
     - gain_margin and gain_margin_test_pin rows (at least 6 dB), loop_stability rows, ``tests/test_loop_margin.py``
   * - 37
     - A quasi-floating gate slow enough for slewing lags pbias at the end of the supply ramp and misses the
       op-amp's start-up row.
     - Misses amp_startup
     - Switches tie pg and pbias_f to ibias until a delay capacitor, charged from a pbias copy and squared by two
       inverters, releases them after the bias has settled.
     - amp_startup row at every corner
   * - 38
     - The noise arithmetic scaled every source as one over the current, while the bias block, the bias input
       and stage 3 stay.
     - Expected figure optimistic
     - The fourth attempt's measured figures, not the arithmetic, stand with the pending row.
     - noise row (stretch), ``doc/failures.md``
   * - 39
     - A wider pair at the same gm/ID loads vg, and beta in phase 2 falls from 0.61 to 0.57.
     - Settling longer than budgeted
     - The pair keeps its gate area at a shorter L. The model bench reads beta at every corner.
     - settling and settling_mismatch rows, model bench's beta figure
   * - 40
     - Loads near W 12 at the revision's current put xm5 in triode at sf 85 C 1.62 V.
     - Current source in triode
     - The loads and xm5 sized by current density (loads W 24, xm5 W 19 at L 8).
     - headroom row, which includes xm5 and the pair, ``make crossings``
