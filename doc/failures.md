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
case was kept as a planted fault. Since the op-amp is drawn, the same slip is planted in the netlist and the
layout as `tests/faults/cc2_on_stage2_diode.patch`, with Cc2 taken to the stage-2 mirror's diode, where the
Bode phase margin reads about 95 degrees while the step swings 1.5 V (about 93 degrees and 1.4 V with the core
redrawn for noise).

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

## Input pair out of headroom at fs and ff, 85 C

With an LVT input pair, the loop bench gave 79.6 dB at fs 85 C 1.62 V and out = 0.9 V, and 75.5 dB at
out = 1.15 V. The pair's threshold falls to 0.38 V there while the LVT loads still need 0.58 V of gate
voltage, so the pair had 0.32 V across it against a vdsat of 0.44 V. Its intrinsic gain dropped to about 3,
so stage 2's small imbalance reached the input almost undivided and the systematic offset was -3.1 mV (-1.1 mV
at ff 85 C 1.62 V). A regular-threshold pair alone moved the problem to the tail, which then had 0.18 V to
0.35 V across it against a vdsat of 0.2 V to 0.37 V at every 1.62 V corner. The fix is a regular-threshold pair
with every PMOS mirror of the op-amp twice as wide at the same ratios, which lowers their vdsat by about 30%.
On the schematic (commit d48ce84, `signoff sim` of loop and offset with ff 85 C 1.62 V added as a corner), the
least gain over out = 0.65 V to 1.15 V is 107.0 to 109.9 dB, the systematic offset is under 0.25 mV at every
corner, and the 40 mismatch runs at ss_hot give a sigma of 1.37 mV and 4.1 mV for the offset row.

## Summing node losing charge at each SAR reconnection

With out held at 1.15 V and the SAR reconnecting its 10 pF from 0.65 V in every phase 1, the kick reached vg
through C2 while S4 and S7 were open and pulled it to -0.36 V. The off S4 and S7 then conducted below
threshold, and nothing restored the lost charge in hold or buffer mode. The new hold_walk bench gave a walk of
-17.6 mV over 40 periods at ss_hot. The fix is S8 and Cv, a 2.4 pF array that vg sees only while the early
phase-1 line is high, so phase 2 keeps its feedback factor. The kick now pulls vg to about -0.2 V, and the walk
is 0.45 mV at ss_hot. The attempts, all at ss_hot with the SAR back 1 us before clk falls:

| S8 | Cv | Walk over 40 kicks | Step-dependent end error | Tone THD |
|---|---|---|---|---|
| 0.42/1 um | 2.4 pF, 4.8 pF | -3.6 mV, -3.5 mV | | |
| 4, 10, 20/0.15 um | 4.8 pF | +0.19, +0.16, -0.10 mV | -4.8 mV (4 um) | |
| 10/0.15 um | 1.2 pF | -1.42 mV | -5.6 mV | |
| 2/0.15 um | 1.6 pF | -0.29 mV | -2.72 mV | -65.1 dBc |
| 2/0.15 um | 2.4 pF | +0.03 mV | -3.01 mV | -65.6 dBc |

A 0.42/1 um switch is too slow for a kick that lasts a few nanoseconds. The walk figures of this table come
from a network-level deck that was not kept, and the rest from `signoff sim` of hold_walk, settle and tone.

## Kick not absorbed before phase 1 ends

With Cv attached, the loop in phase 1 has about half its phase-2 bandwidth. A kick 1 us before clk falls had not
settled when S8 opened (3.7 mV left on out at ss_hot, 10.3 mV at ss_cold), and Cv carried the rest of vg's error
into phase 2. That is a sample error in normal mode, and it left the tone's THD at -65.6 dBc at ss_hot and the
step-dependent end error at -3.3 mV. The SAR interface now asks for the reconnection at least 2 us before clk
falls, which still leaves the SAR 3 us to convert. The leftover is then 0.16 mV at ss_hot and 0.4 mV at ss_cold.

## Charge lost while vg dips at the start of phase 2

The settle bench's rising step dumps C1's 2.2 pC at once. vg fell to -0.38 V at ss_hot, the off S2 and S5b
conducted, and the step ended 2.4 mV short of charge balance while the falling step, which pushes vg up, did
not. S3 is now a slow 0.42/2 um device, so C1's charge arrives at the rate that the op-amp can follow. vg then
dips to -0.23 V and the step-dependent end error at ss_hot is -0.17 mV, against -0.39 mV with a 0.42/1 um S3
and -3.3 mV with the 1/0.15 um one. Settling at ss_hot grows from 1.68 us to 1.99 us, and the worst of the 40
mismatch runs is 2.08 us. Longer S2 and S5b (L 2 or 4 um), two in series, or no junction area on them moved
both end errors by their channel charge and left the step-dependent part as it was. Removing them shows that
they carry most of it at ff 85 C 1.62 V, where it is -0.70 mV.

## Modes bench read normal mode during the start

At ss -40 C 1.98 V, sf -40 C 1.98 V and ss 85 C 1.62 V with low R and C, the modes bench failed its normal-mode
check by 5.1 to 6.4 mV. It read the ninth sample after power-up, and the filter starts from an empty C2, so
p^9 of the 0.75 V input was still there. Normal mode now runs 19 periods before the first reading and every
later event moved by 100 us. The check then passes at those crossings and at tt (`signoff sim` of modes on
benches/crossings.toml, normal-mode error 0.85 mV at tt and 1.4 mV at ss 85 C 1.62 V with low R and C).

## Step-dependent end error at the hot crossings

At ff 85 C 1.62 V (R and C low, and high) and at sf 85 C 1.62 V, the settle bench's step-dependent end error is
-0.70, -0.79 and -0.81 mV against the own row's 0.25 mV, while every CI corner is within 0.18 mV. The misses
follow the corners with fast PMOS and a hot die. These attempts did not move it: S2 and S5b at L 2 and 4 um,
two in series, with no junction area, and S8 at L 0.5 um at ff 85 C 1.62 V (-0.64 to -0.69 mV), and S2 and S5b at
L 0.15 and 0.5 um at sf 85 C 1.62 V (-0.87 and -0.85 mV). Their channel charge moved both end errors alike. A slower S3 (L 3 um) gave -0.53 mV at ff 85 C 1.62 V and
costs 0.13 us of settling. With S2 and S5b taken out the error fell to -0.25 mV, but the network needs them.
The case stays listed in `signoff/pending` with these figures. The resized op-amp read -0.62 to -0.66 mV
there (commit ab9933a), and the third revision reads -0.73, -0.86 and -0.85 mV (commit 3e6fa79), with -0.18 mV at
worst over the CI corners (extracted, tree of commit 2c7600c). The cause of the larger figure was not studied.

## Clock generator leaking at fast hot corners

The clock generator drew 6.7 uA at ff 85 C 1.62 V and 11.9 uA at fs 85 C 1.62 V, against 0.1 to 0.5 uA
elsewhere. Each of its 36 short PMOS was an LVT device of L 0.35 um, which leaks 0.31 uA (ff) to 0.55 uA (fs)
when off at 85 C, and about half of them are off in any state. They are now regular-threshold devices of L 0.15
um at the same width, with an on-current within 15% and an off-current of a few nA. The long LVT devices that
set the delays stay. The current is 0.10 to 0.26 uA at every corner and crossing (`signoff sim` of clock_edges),
and the new clock_supply_current row holds it under 1 uA.

## Planted op-amp faults stopped applying

Once every filter bench simulated the extracted op-amp, the two planted op-amp faults patched only the netlist,
which no longer set what was simulated, and the first CI run at commit 5ee6cd1 failed its faults check
(stale_cc1 moved no row, and the Cc2 patch no longer applied after the wire loads left the netlist). Both
faults now patch the netlist and the layout script together and rebuild the layout.

## Model short of the transistors at the hot corners

The model bench at commit 7530664 (`signoff sim` of model at the five CI corners) predicts the integrate step's
settling within 0.4% (ff_cold) to 3.0% (ss_cold and tt) of the transistors, but 6.8% short at fs_hot and 7.4% short
at ss_hot (1.84 us against 1.99 us). The model's last time constant agrees with the transistors' tail (235 ns
against 240 ns at ss_hot), and the whole difference builds up in the first 0.3 us. There, C1's charge reaches
vg through the slow S3, out first dips by about 15 mV, and the pair, at gm/ID near 7, takes the 0.22 V of
vg's dip without fully switching, so it leaves the linear region gradually. The model has a step that arrives
at once and a hard knee between slewing and linear settling. The row's limit is 15%, which every corner meets,
and 5% is missed at the two hot corners. Adding S3's time constant would take a figure that the op-amp's
parameters do not give, so the model stays as it is.

## Model with a slewing-limited op-amp

With stage 3's current source at a third of its width (the planted fault `tests/faults/starved_stage3.patch`),
the rising output slews at 0.49 V/us at ss_cold instead of 1.23 V/us, and the transistors settle in 3.54 us.
The model predicts 2.32 us, 34% short (27% at ss_hot). During a long slew the first two stages run into their
rails and take time to recover, which the model's slewing omits. The settling row and the model row both catch
the fault, and the model is only used where the op-amp settles mostly linearly.

## Output noise over the stretch row

The noise bench at commit 7530664 estimates 345 to 449 uVrms at the output over the CI corners (tt 417.5,
fs_hot 448.9), against the stretch row's 120 uVrms. The kT/C part is the budgeted 44 to 54 uVrms, and Cv's
phase-1 samples add 0.62 times the 169 to 216 uVrms of vg's noise. The held op-amp noise is 319 to 417 uVrms,
where the budget had 90 uVrms. The budget counted only stage 1, integrated over the loop's bandwidth. A
breakdown of the held noise at tt (`noise` with per-device output) gives the op-amp 56% of the power, most of
it stage 2's sink and its bias diode (xmnb 13.6%, xm8 11.9%, xm5 7.7%), the stage-1 mirror 9.7% and the pair
2%, and the bias block 40% (xmn1 alone 20.8%). Above the loop's crossover the inner Miller loop still passes
stage 2's noise to out, so the output density stays near 150 nV/√Hz up to about 5 MHz. We first judged that filtering the bias lines at those frequencies would take tens of picofarads, and left the
design as it was. That was wrong, because nbias and ibias carry no current into the gates they feed, so a poly
resistor of a few hundred kilohms into a few picofarads is enough. The next section has the attempts.

## Output noise: three attempts

The stretch row asks for 120 uVrms. Each attempt was simulated on the schematic op-amp with the steps of
`make noise-split` run by hand (`signoff sim benches/crossings.toml noise` and `noise_split` with
`--schematic`, then `benches/noise_split.py`) at tt and fs_hot, and the power with `signoff sim
signoff/sc_filter.toml power --corner tt --schematic`.

| Commit | Change | Output noise, tt and fs_hot | Held | Phase 1 at vg | Power at tt |
|---|---|---|---|---|---|
| c63bacd | as landed | 411.4, 442.2 uVrms | 380.4, 410.3 | 204.4, 212.0 | 134.3 uW |
| 0d02272 | bias lines filtered | 270.1, 297.1 | 249.8, 275.0 | 120.0, 131.1 | 134.3 uW |
| 22caf9a | stage 2 scaled by 3 with Cc2, long mirror and sink | 207.2, 225.5 | 188.5, 205.1 | 95.4, 103.5 | 163.2 uW |
| 8faae9a | stage 1 scaled by 1.5 with Cc1, stage 3 for the slew load | 184.8, 200.0 | 167.5, 181.1 | 80.3, 86.9 | 195.3 uW |

Shares of the held noise power, at tt and then fs_hot:

| Commit | Bias block | Op-amp bias input | Stage 2 | Stage 1 loads | Stage 1 pair | Flicker |
|---|---|---|---|---|---|---|
| c63bacd | 39.9, 37.0% | 19.1, 19.5% | 27.5, 28.9% | 10.3, 11.2% | 2.3, 2.4% | 7.0, 6.6% |
| 0d02272 | 3.3, 2.1% | under 1% | 63.7, 64.3% | 24.0, 24.9% | 5.4, 5.4% | 7.8, 7.4% |
| 22caf9a | 6.2, 3.7% | under 1% | 32.8, 32.9% | 45.0, 47.5% | 10.2, 10.4% | 5.3, 5.8% |
| 8faae9a | 7.5, 3.9% | under 1% | 38.0, 38.6% | 39.1, 42.0% | 8.9, 9.2% | 7.7, 6.9% |

The first attempt filters the lines that feed xm8 (nbias_f) and xmpn, xmtail and xm10 (pbias_f) with
res_high_po resistors into MOS capacitors. A filter of 4 Mohm into 4 pF on nbias and 2 Mohm into 4 pF on pbias,
with a start-up bypass, gave 265.3 uVrms at tt, and 200 kohm into 4 pF with 200 kohm into 2 pF gave 270.1 uVrms
with no bypass. Below a few hundred kilohertz the loop suppresses a gate's noise anyway, so the corner need not
be low, and the resistors' own noise is about 1% of the total. The bypass opened 11 to 16.6 us into the supply
ramp across the corners and needed a delay chain, so it was dropped. A later commit doubled the pbias filter
(400 kohm into 4 pF) for another 1.5 uVrms. A new own row holds the op-amp's supply current within 1% of its
final value by 20 us from the start of the supply ramp (12.9 to 16.6 us on the schematic).

The second attempt runs stage 2's mirror and sink long (L 4 um) and strongly inverted, which halves their share
of stage 2's noise, and then scales stage 2 by three with Cc2 (3 pF), which keeps gm2/Cc2 and the pole pair.
xm8 keeps 0.17 V over vdsat at fs_hot. The third scales stage 1 by 1.5 with Cc1 (6.75 pF), and stage 3's current
source by 1.25 for its larger slew load. Scaling stage 1 by 2 instead gave 185.2 uVrms at 220.5 uW, over the
power row. Longer loads of the same area (L 16 and 20 um) lowered the mirror pole and gave 194 and 204 uVrms, and
narrower loads (W 10 um) gave 157.7 uVrms held but a systematic offset of -0.9 to -1.1 mV, which the output
doubles, so neither was kept.

Extracted, the third attempt gives 183.4 uVrms at tt and 198.2 uVrms at fs_hot (`make noise-split` at commit
18cf6f6 and later, with the redrawn core). The row is still missed by about 1.5 times. At fixed settling each
stage's held noise power goes as kT times its excess noise over beta Cc, and Cc follows gm and so the current,
so noise power falls only as current rises. Stage 1's loads and stage 2 now hold about equal shares and the pair
a tenth. Reaching 120 uVrms needs the op-amp's noise power cut by about 2.6, which at this split costs about
100 uA more over the three stages (stage 3's slew floor grows with both Miller capacitors), or about 380 uW
in all, over the 220 uW row. The design keeps the third attempt, which holds every other row, and the row stays
listed in `signoff/pending` with its figures.

## Output noise: the fourth attempt

The third revision of the op-amp spends the current that a class-AB stage 3 frees on stages 1 and 2 at about
the same GBW, and runs stage 1's loads at a lower gm/ID. The figures are `make noise-split` at tt and fs_hot on
the extracted core (commit c808848), against the CI run of bc77510 for the second revision.

| Op-amp | Output noise, tt and fs_hot | Held | Phase 1 at vg | Power at tt |
|---|---|---|---|---|
| second revision, CI run of bc77510 | 183.4, 198.2 uVrms | | | 194.0 uW |
| third revision | 131.8, 146.2 uVrms | 114.6, 127.5 | 57.4, 63.1 | 213.7 uW |

Shares of the held noise power, at tt and then fs_hot:

| Op-amp | Bias block | Stage 2 | Stage 1 loads | Stage 1 pair | Stage 3 | Flicker |
|---|---|---|---|---|---|---|
| second revision | 7.5, 3.9% | 38.0, 38.6% | 39.1, 42.0% | 8.9, 9.2% | | 7.7, 6.9% |
| third revision | 7.8, 6.3% | 48.0, 47.5% | 23.9, 25.3% | 9.3, 9.2% | 6.7, 7.1% | 12.3, 13.2% |

The loads' share fell from about 40% to 24%, as their gm/ID went from above 10 to near 8. Stage 2 now holds
about half, xm8 and xm5 a fifth each. The stage-2 current had to stay at 15 uA, because gm2 sets how much gm3
the pole pair's damping needs, and gm3 costs rest current in stage 3 (the gain margin entry above). The row
still misses. At tt the op-amp's share of the output's noise power is 131.8² − 49.4² = 14,940 uV², and 120 uVrms
leaves it 11,960 uV², a cut of 20%. At fs_hot it is 146.2² − 53.9² = 18,470 uV² against 11,490, a cut of 38%.
Stages 1 and 2 make about 82% of the held power, and their noise power falls as one over their current at a fixed
GBW and pole pair, so fs_hot asks for about 1.9 times their 68 uA, or about 60 uA more. With the stage-3 rest
current that gm3 then needs, that is about 330 uW at tt against the 220 uW row. The row stays in
`signoff/pending` with these figures after four recorded attempts.

## Model's falling slew read on the rising step

With the larger stage 1 and Cc1, the model bench's unity-gain step overshoots 1.10 V on its rising edge at
ss_cold, and `benches/model/slew.sp` took that crossing as the start of the falling edge. The falling slew read
0.04 V/us and the model's settling error +637% (`signoff sim` of model at ss_cold, schematic op-amp). The falling
edge's measures now start after 5 us.

## Newton residue on the floating summing node

vg floats between phases, so the current residual of every Newton step stays on it as charge. At ngspice's
default reltol of 1e-3 a steady DC input at ss_hot gives out - vin of 900 uV at 0.9 V and 1044 uV at 1.15 V,
moving by 25 uV from period to period, against 892 and 889 uV at reltol=1e-5. The long tone showed it as a
non-harmonic floor of -81.6 dBc at ss_hot, so `benches/long_tone.sp` and `benches/model/period_charge.sp` run
at reltol=1e-5 (`doc/long_tone.md`). The CI tone still runs at the default, and its THD row is pessimistic by
about 11 dB at ss_hot (-81.3 against -92.2 dBc at 1e-5, 13 CPU minutes instead of about 6). The settle bench's
end error, the hold walk and the droop run measure charge on the same node at the default reltol and were not
checked for it.

## Start-up bench drawing current before the ramp

The first op-amp start-up row gave no figure at ss_cold. The op-amp ran in unity gain through a fixed 0.9 V
level shift, which held inn at -0.87 V while the supply was still at 0 V, and the transient's first point then
showed 23 uA of op-amp current, so the bench found no start from zero. The level shift now ramps with the supply.

## Model bench and faults after the op-amp was resized

The model's period deck runs the filter's own clock generator, which the model bench did not list among its
cells, so ngspice stopped on an unknown subcircuit. The bench now lists clock_gen. In the first clean-clone CI
run of the resized op-amp (commit 03d8541) the starved stage-3 fault no longer applied, because a later
comment on xm10 had changed its line, and the faults check failed. The patch was regenerated against the
current line.

## Tail out of saturation after the noise work

The second revision's pair (regular threshold, L 10) took 1.36 V to 1.41 V of source-gate voltage at 1.62 V
and 85 C, which left the tail 0.256 V against a vdsat of 0.277 V at fs_hot, so the tail ran in triode with ten
times its saturated output conductance. No row failed, because the pair's common mode is fixed, but the earlier
entry on the pair's headroom had called this fixed. The headroom bench (`benches/headroom.py`) now prints
vds - vdsat of every current source, xm5, the mirrors and the pair with out at 0.65 V and 1.15 V, and an own row
holds the least at 50 mV. On that op-amp it read -20.3 mV at fs_hot extracted (commit 8567fce). The third
revision runs the pbias family at 0.21 uA per um (xmtail W 182.4 at L 2) and the pair at W 20 L 6 for the same
gate area. With the pair first at W 17 L 7 the tail kept 54 mV at sf 85 C 1.62 V but only 28 mV at ff 85 C
1.62 V with low R and C, where the bias runs fastest. W 20 L 6 gives 76 mV there and 54 to 315 mV over the
CI corners (schematic, commit 8489839). The shorter pair raised the GBW by 20%, so Cc1 went from 14.5 to 17 pF,
and later to 16 pF (below).

## Class-AB gate returning to the filtered bias line

The first class-AB stage 3 biased xm10's gate pg from pbias_f through 400 kohm. The settle bench then gave
3.90 us at ss_hot on the schematic, with out still creeping by 1 mV between 5 us and 8 us. A slew leaves charge
on pg, and through the resistor it reached pbias_f, which moved the tail's current and so the pair's source
voltage. The pair's gate capacitance at vg turned that into charge at the summing node. A 4 Mohm resistor gave
2.00 us but an end error of -0.45 mV against charge balance. Returned to ibias, the reference's low-impedance
diode node, 400 kohm gives 2.02 us and -0.15 mV, and 4 Mohm 2.00 us and -0.10 mV, so 400 kohm was kept.

## Gain margin under 6 dB with a small class-AB stage

At the planned 24 uA of rest current (xm10 W 115.2) the loop bench's gain margin was 4.7 to 5.1 dB at tt on the
schematic, with a phase margin of 72 degrees. The built gm2 (xm5, 180 uS at tt) is well above the second
revision's, and the pole pair's damping follows gm3 - gm2. A wider xm9 or a larger coupling capacitor gained
under 0.5 dB, a larger Cc2 about as much, and the margin followed xm10's share of gm3. Stage 2 went down to
15 uA (xm5 W 19) and xm10 up to 38 uA (W 175), with Cc2 at 5 pF. The least gain margin was then 7.2 dB at ff_cold
and the least phase margin 63.7 degrees at sf 85 C 1.62 V (schematic, commit 8489839).

Extracted, that op-amp settled in 2.13 us at ss_hot and 2.27 us in the worst of the 40 mismatch runs, over the
2.2 us budget, because the extraction adds about 2.7 pF of wiring, much of it beside the MIM plates. Cc1 at 16 pF
brought the worst mismatch run to 2.10 us but the gain margin to 6.7 dB at ff_cold, so xm10 went to W 200 (42 uA
at rest). Extracted, the least gain margin is 7.4 dB (ff_cold), the least phase margin 62.2 degrees (fs_hot),
settling 1.99 us at ss_hot and 2.08 us in the worst mismatch run, and the power 213.7 uW at tt (the tree of
commit 2c7600c).

## Op-amp start-up with the class-AB gate

The first power-on bypass drove its two switches straight from the delay capacitor's node, so they turned off
gradually. While the output was still rising, a switch already weak let the output's swing couple through xcq
onto pg, and pg then recovered through 400 kohm and xm10's gate capacitance. The op-amp's current reached its 1%
window 22.5 to 29.4 us after the ramp started. Two inverters now square the delay, and a 3 pF delay capacitor
holds the bypass until the bias has settled at every corner, which gives 12.5 to 16.0 us (schematic).

## Trapezoidal ringing in the start-up bench

With the class-AB op-amp, the start-up bench's bias and supply currents alternated by 1.7% and 0.5% from one
time step to the next after start-up, at any step size, and ibias then never stayed within its 1% window. With
gear integration the currents are steady at the operating point's values, so the ramp now runs with gear.

## Phase-1 noise band

The noise bench prints a figure only when the density has fallen a thousandfold from its band to the top of the
sweep. With the wider tail, the summing node's phase-1 density fell only 815 times by 10 GHz. The split over the
whole band names S8 and the tail among the largest phase-1 sources, and which device sets the slow fall above
1 GHz was not studied. The phase-1 sweeps of the noise and noise-split benches now reach 100 GHz, where the
density has fallen 1636 times at tt (schematic).

## Drawn network's end-step error

The first drawing of the capacitor network joined each capacitor's units by met4 bridges and met3 sheets in the
gaps, C1 and C3 along their rows and C2 both ways, and ran met5 drops and straps over other capacitors' units.
Extracted, C2 carried 11.0 fF of its own fringe a unit against 10.9 for C1 and C3, and the top plates saw other
capacitors' bottom plates through the gaps (1.1 fF from c1t to c3b). The network's ratios moved by about 0.05%,
and the settle bench's end-step error went from -0.067 to -0.363 mV at tt against at most 0.25 mV, because that
row compares a 0.5 V step with charge balance and so holds the ratio (C1 + C3)/(C2 + C3) to about 0.02%.

Every unit is now drawn alike. Its met4 plate covers its met3 sheet, one via4 takes it to met5 and one via2 takes
the sheet to a met2 strap at its net's height in the row, and a met4 grid on vss fills every gap, so a top plate
sees only its own sheet, the grid and other top plates. The bottom plates' tracks run nearest the array, so the
top plates' stubs from the switches stay short. The units then carry 10.22 to 10.27 fF of fringe each.

On the way, the grid stood 0.3 um from the plates where metal wider than 3 um needs 0.4 um, and the via2 sat under
the capm, which may not cover a via2. The grid is 1.2 um wide, and the via2 sits in the sheet's margin.

## Held output moved by top-plate coupling

With every unit alike but C1 and C3 in four rows, the inner rows' units could leave the array only over other
capacitors, and met5 straps of vg and cvt ran over C1's and C3's units. Extracted, c1t coupled 33 fF to vg. When
the input moves at the end of phase 1, the floating c1t moves with it in a held phase 2 (73 mV in the modes
bench at ss_hot), and that coupling moved the first held sample by about 1 mV, so the CI run of commit e7e0f9d failed
the modes row at ss_hot, ss_cold and fs_hot (held output moved 1.4 to 1.7 mV against at most 1 mV).

C1 and C3 now sit in a checkerboard of two rows, so every unit touches a dummy row. The lower row's units leave
straight down on met5 to their tracks and the upper row's up to collectors above the array, while C2 and Cv
leave sideways over Cv and the dummies. c1t and c3t each couple under 1 fF to vg, and at ss_hot the held output
moves -0.03 and +0.05 mV, the end-step error is -0.070 mV and the settling time 2.104 us (signoff sim of modes and
settle at commit 12395a8, with the network, bias and op-amp extracted; the CI run of eb7050c gave -0.161 mV and
1.985 us). The grid adds about 90 fF from vg to vss, which with the extracted bottom plates slows the settling
by about 6%.

## Biquad power over 400 uW

The biquad's power bench at tt (signoff sim of biquad_power at commit a22e918) gives 425.5 uW against at most
400 uW. In the same run one op-amp with its share of the bias draws 211.9 uW and the first-order filter 214.6 uW,
so the two op-amps alone take 423.8 uW, and the row needs about 6% less current in each. That current holds the
first-order filter's settling (2.10 us at ss_hot against 2.5) and its noise, whose stretch row is already missed,
so the op-amp was not cut for the biquad. The second part of the row, the biquad's power against the first-order
filter's plus one more op-amp's (426.5 uW from the same run), holds with 1.0 uW to spare. This is the first
recorded attempt, and the row stayed listed in `signoff/pending` with its figure.

The second recorded attempt cut every current by trimming the bias: its six degeneration segments went from
30 to 32 um long (R up 6.7%), drawn and extracted, in a trial copy of commit 9d9072d. At tt the biquad then drew
397.5 uW and the first-order filter 200.5 uW, and the filter's noise at fs_hot was 147.5 uVrms against 147.4, but
the filter's settling at ss_hot went from 2.104 to 2.165 us and the biquad's from 2.354 to 2.416 us, too near
2.5 us for its mismatch runs (see the next entry). With S3b widened (commit 8e9b89e) the trimmed bias gave the
biquad 2.149 us at ss_hot, a gain margin of 7.28 dB at ff_cold and a model error of -11.9% at fs_hot. The trim
was not taken, because it moves every current of the op-amp off the 5 uA that `design/size_opamp.py` sizes it
for and that each op-amp's bias leg is set to (signoff sim of biquad_power at tt, settle, biquad_settle at
ss_hot, loop at ff_cold, model and noise at fs_hot, each in the trial copy).

The third recorded attempt took the power from stage 3's rest current alone, which sets gm3 and through it the
gain margin, and leaves the bias, stages 1 and 2, and so the noise and the slew rates, as they were. xm10 at W 168
(35 uA) gave 400.8 uW, just over; at W 160 (33 uA) 394.3 uW with a gain margin of 6.28 dB at ff_cold. xm10 is now
W 164 (34 uA at rest), drawn and extracted: 397.4 uW at tt, the first-order filter 200.6 uW, a gain margin of
6.41 dB at ff_cold (7.38 before) and 6.51 dB at ff 85 C 1.62 V with low R and C, a phase margin of 63.8 degrees at
ff_cold, the filter's settling 2.119 us at ss_hot (2.104 before), the op-amp's start-up 16.93 us at ss_hot, and
the model's settling error -14.1% at fs_hot (-12.5 before) against at most 15% (signoff sim of biquad_power at
tt, loop at ff_cold, the crossings configuration's loop at ff_hot, settle and startup at ss_hot and model at
fs_hot, at commit 8e9b89e with xm10 at W 164). The row is met; the gain margin and the model's row keep less
room than before.

## Biquad settling over 40 mismatch runs

With S3b, C1b's phase-2 switch, drawn as S3 of the first-order network (W 0.42, L 2), the biquad's output
integrator settled in 2.354 us at ss_hot on the nominal die and in up to 2.5065 us over 40 mismatch runs
(sample 11), against at most 2.5 (signoff sim of biquad_settle at ss_hot with 40 samples, commit 9d9072d). S3 is
slow so that the op-amp follows C1's charge at the start of phase 2, but C1b is 15 units against C1's 10, so
S3b dumped it with 1.5 times S3's time constant. S3b is now 0.63 wide, which gives C1b S3's time constant:
2.084 us on the nominal die and 2.013 to 2.245 us over the same 40 runs. On a full rising step vgb then dips to
-0.228 V in phase 2, as the filter's vg does on its full step, against -0.188 V before (the same bench with a
measure of vgb's low added in a trial copy).

## Unsettled DC samples from solver scatter

In the CI run of commit c61704d, mismatch run 20 of the DC-level bench at ss_hot printed no error_mv: its four
samples at edges 17 to 20 spread over 31.5 uV, against the 30 uV that the bench takes as settled. Read out to
edge 40 in the same environment, the output had settled by edge 12 and then jumped by 10 to 20 uV from period
to period without a trend: the summing node floats between phases, so each Newton step's residual stays on it as
charge, which the long tone had already shown. At reltol 1e-4 the same run settles to within 1 uV by edge 14 and
its mean moves by 2 uV; the bench now runs at that tolerance, in about twice the time.

## Biquad's vgb below -0.15 V at ss_hot

In the CI run of commit c61704d the lowest vgb in phase 1 was -0.1533 V at ss_hot against at least -0.15 V
(-0.122 to -0.147 V at the other corners). It comes 3 us into phase 1, when the SAR reconnects its 10 pF from
0.65 V with out near 1.15 V: out falls by 0.30 V within a few nanoseconds and C2 carries half of that onto vgb.
Cv is there to share it, but S8 (W 2, as in the first-order network) has about as long a time constant into Cv as
the SAR's edge, so 14 and 16 units of Cv gave only -0.151 and -0.149 V (signoff sim of biquad_tone at ss_hot in
trial copies). S8 is now W 4: -0.128 V at ss_hot (W 6 gave -0.125 V), with the tone's gain, distortion and DC
level unchanged to within 0.001%, 1 dB and 0.01 mV. The stage-3 rest current cut for the power row had made the
dip deeper by about 3 mV, because xm10 sources the SAR's charge.

## Planted CA-on-out fault not caught

The fault that returns CA's units to out (`tests/faults/ca_on_out.patch`) was meant to fail op-amp A's phase
margin row. In the CI run of commit c61704d it left A with no loop of its own, so the loop bench printed no
phase margin at all ("the loop gain starts at 9.55 dB and 97.3 deg, not as a stable negative-feedback loop"),
and signoff counts a missing figure as an error of the row, not as a row that went from met to missed. No change
of CA can lower A's phase margin, because CA sets A's feedback factor and less of it only adds margin. The fault
stays in the configuration and is listed in `signoff/pending`. A second fault, CA drawn with half its units
(`tests/faults/ca_half_units.patch`), doubles k and moves the -3 dB frequency to 18.97 kHz at tt, and the
corner-frequency row catches it (signoff sim of biquad_corner at tt with the patch applied in a trial copy).
Without the 75 kOhm in C1b's phase-1 switch, vga dipped to -0.043 to -0.067 V at tt, ss_hot and ss_cold, five
times the -0.013 V with it but inside the -0.15 V row, so that case was not planted: the class-AB output stage
sources C1b's charge faster than the class-A stage that finding 30 of the review assumed.
