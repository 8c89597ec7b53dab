# piecewise-settle: SC low-pass filter and SAR driver on SKY130

This IP is a switched-capacitor low-pass filter that drives the 10 pF sampling capacitor of a
microcontroller's SAR ADC, in two orders. The first-order filter is a damped SC integrator referenced to VSS,
and the second-order biquad adds a second integrator ahead of it. Both are clocked at 100 kS/s, with a 10 kHz
corner and a DC gain of one. A three-stage nested-Miller op-amp, sized by settling-time design, settles
the SAR's input to 0.05% within 2.5 us from a 1.62 V supply. A beta-multiplier bias, a non-overlapping clock
generator, MIM capacitor arrays with bottom-plate switches, a test mux to an analog test pin and a serial mode
controller complete the block. Every analog block is hand-written SPICE on the SKY130 kit at transistor level,
and the controller is synthesisable SystemVerilog.

## Products

Two products share the op-amp, the bias, the clock generator, the controller, the test mux and the SAR
interface, and a user picks the order at integration. Each row belongs to one product or one drawn block, and
each product's rows are judged in its own configuration:

| Product or block | Top cell | Configuration | Its rows |
|---|---|---|---|
| first-order filter | `sc_filter` | `signoff/sc_filter.toml` | the specification's locked rows in `signoff/sc_filter.limits.toml` and the filter's own rows in `signoff/sc_filter.toml`; Results below |
| second-order biquad | `sc_biquad` | `signoff/sc_biquad.toml` | the biquad's own rows, none of them locked; The biquad below |
| op-amp core, drawn | `opamp` | `signoff/opamp.toml` | the locked phase-margin row in `signoff/opamp.limits.toml`, with DRC, LVS and extraction |
| capacitor network, drawn | `sc_network` | `signoff/sc_network.toml` | the network's DC gain and pole with an ideal amplifier |
| bias, drawn | `bias` | `signoff/bias.toml` | ibias at tt against the schematic's |

## Block diagram

```
                 vrefl  vrefh
  vin ──(1 kΩ)─┐   │      │
               S1 input select ──┤C1├── S4 ──┬──────────┤C2├──────────┐
               (φ1)  S3 to VSS (φ2)  S2 to VSS (φ1e)    │             │
                                              vg ├──┤C3├─ S6 ─┐        │
                                                 │  S5a, S5b: plates  │
                                                 │  to VSS in φ1      │
                                                 ├── S8 (φ1e) ──┤Cv├── VSS
                                                 └── (−)              │
                                            VSS ──── (+)  opamp  ─────┴── out ── SAR 10 pF
                                                                  │
                                                         test_mux ─ R_iso ─ test_pin (100 pF)
  clk ────────────── clock_gen ── φ1 φ1e φ2 φ2e, input select, re-timed mode lines
  test_en, mode_in ─ mode_control ── hold, ref_en, ref_sel, mux_en
  bias (beta multiplier, start-up) ── ibias to the op-amp, ibias2 unused (the biquad's op-amp B)
```

The output follows

    H(z) = C1/(C2 + C3) · z^-1/2 / (1 − p z^-1),   p = C2/(C2 + C3)

with C1 = C3 = 10 and C2 = 12 units of 0.2 pF, so p = 0.5455, the ideal corner is 9.96 kHz and the ideal gain
at 1 kHz is 0.9948. The SAR reads out at the end of φ2 (the rising clk edge). It may disconnect its capacitor to
convert, and must reconnect it during φ1, at least 2 us before clk falls, from a voltage inside the output range
of 0.65 V to 1.15 V.

The summing node vg sits at VSS, so any dip below VSS turns on the off NMOS switches beside it and loses
charge. Two parts of the network keep the dips small. Cv (2.4 pF) hangs on vg through S8 while φ1e is high, so
a SAR reconnecting from the far end of the range pulls vg to about -0.2 V instead of -0.36 V. Cv is off in φ2,
which keeps the integrate phase's feedback factor. The loop in φ1 is slower with Cv attached, which is why the
SAR must be back 2 us before clk falls, and the SAR still has 3 us to convert. S3 is a slow device, so C1's
charge arrives at the start of φ2 at a rate that the op-amp can follow, and vg dips to about -0.23 V on a full
0.5 V step instead of -0.38 V.

A held output (hold and buffer modes) is kept by C2 alone, so junction and channel leakage on vg moves it
slowly. At 85 C it rises by 0.32 to 1.29 mV/ms, fastest at ff 85 C 1.62 V, so a hold is good to 1 mV for
0.78 ms. These figures are from `make droop` at commit 04f3395, with the SAR's 10 pF connected and out held
at 0.65 V and 1.15 V (ss_hot 0.50 and 0.56 mV/ms, fs_hot 0.32 and 0.40 mV/ms).

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | vss is also the integrator's reference |
| vin | input | 0.65 V to 1.15 V | signal, from a 1 kΩ source |
| vrefl, vrefh | input | 0.65 V, 1.15 V | step references |
| clk | input | 100 kHz, 50% | φ1 while high, φ2 while low |
| test_en, mode_in | input | logic | mode control |
| out | output | 0.65 V to 1.15 V | into the SAR's 10 pF, valid at the end of φ2 |
| test_pin | output | 0.65 V to 1.15 V | tester's 100 pF, through the mux and R_iso |

## Modes

test_en low holds the controller in reset, which is normal mode. After test_en rises, the controller leaves
reset at the second rising clk edge, and the two mode bits are sampled at the third and fourth, most
significant first. The tester changes mode_in on falling edges. The code then holds until test_en falls, and
every mode line changes only at a rising clk edge.

| Code | Mode | Integrator | Test mux |
|---|---|---|---|
| 00 | normal | running | open |
| 01 | buffer | held | closed, the op-amp drives the test pin |
| 10 | hold | held | open |
| 11 | reference step | running on vrefl and vrefh, swapped every 16 clocks | open |

The held level sits slightly above the SAR's last sample before the mode, by the charge that the phase-2
switches leave as they open at the edge that starts the mode, so a tester compares test_pin with the SAR's codes
taken during buffer mode, not with the last code before it.

## Op-amp

The op-amp (`ip/opamp.spice`) is a three-stage nested-Miller amplifier with its inputs at VSS: a
common-centroid PMOS pair over LVT NMOS mirror loads, a non-inverting second stage and a class-AB output stage.
`design/size_opamp.py` solves the settling-time equations for the least current that settles 0.05% in 2 us,
and writes `design/opamp_sizing.md`. The built op-amp keeps the solver's GBW and spends its current on noise
and headroom. Stage 1 runs at 38 uA with Cc1 at 16 pF, its loads at about 1.26 um of width per uA (gm/ID near
8) so that they add little to the pair's noise, and the pair keeps its gate area at a shorter L, which holds
the feedback factor in phase 2 at 0.580 at tt (0.568 to 0.591 over the CI corners with the network and bias
extracted, model bench in the CI run of c9502e4) and leaves the tail its headroom. Stage 2 runs at 15 uA with Cc2 at 5 pF. The
pbias family (the reference diode, the tail and the output PMOS) runs at 0.21 uA per um of width at L 2, so
every current source, xm5, the mirrors and the pair keep at least 50 mV over vdsat at 1.62 V (headroom row).

The output PMOS has a quasi-floating gate. A 5 pF MIM capacitor drives it from n2 above about 60 kHz, and
400 kOhm of res_high_po holds its mean at the reference diode's level, so the stage rests at 34 uA and sources
its slew current on demand. Its rest current sets gm3, and with it the damping of the pole pair, which the gain
margin rows hold at 6 dB or more. It rested at 42 uA until the biquad, whose two op-amps must stay within
400 uW, and 34 uA leaves the least gain margin near 6.4 dB (`doc/failures.md`). The resistor returns to the reference diode rather than to the filtered bias
line, because the charge that a slew leaves on the gate would otherwise reach the tail and the summing node. At
power-on two switches tie the gate and the filtered bias line to the reference until a 3 pF capacitor, charged
from a copy of the bias and squared by two inverters, releases them about 5 us after the bias runs, so the
op-amp's current is within 1% of its final value 12.5 to 16 us after the supply starts to ramp. The gates of
the current sources and of stage 2's sink draw no current, so their bias lines pass through 200 kOhm and
400 kOhm poly resistors into 4 pF of NMOS and MIM capacitance, which keep the bias block's noise off them.

## Model, noise and controller

`model/sc_filter.py` is the filter's behavioural model. At each corner the model bench (`benches/model.py`)
simulates four decks through the corner's netlists: the integrate phase's loop gain with Middlebrook's two
injections at the op-amp's input (`benches/model/loop_gain.sp`), a slew step of the op-amp in unity gain with
the phase-2 loads (`benches/model/slew.sp`), the settle bench's own step, and one period of the filter with its
own clock at five input levels, each rising and falling (`benches/model/period_charge.sp`). From them it extracts the op-amp's
DC gain, GBW, non-dominant pole pair and damping with the filter's load, the feedback factor, both slew rates
and the offset. The model then predicts the step's settling by slewing and the third-order closed loop of the
settling-time equations, and the THD of a 0.6 Vpp tone over 4096 samples from the finite gain over the output
range and each period's slewing and incomplete settling. The charge that reaches the summing node each
period, which the op-amp's parameters cannot show, is taken from the period deck against the held level and the
input's slope, with vg's level at the end of phase 1 that Cv carries over. The model's THD is within 1.4 dB of a
2000-sample transistor tone at ss_hot and tt (`doc/long_tone.md`).

The noise bench (`benches/noise.sp`) runs .noise on the filter held in phase 2 (at out) and in phase 1 (at vg,
which Cv samples), and `benches/noise_total.py` adds the kT/C of C1 and C3 sampled twice a period. The figure is
an estimate, because ngspice has no periodic noise analysis. The same deck checks that the kit's res_high_po
makes thermal noise, since a noiseless resistor model would go unseen. `make noise-split CORNER=tt` runs the same two
analyses with ngspice's per-device summary and prints each block's, section's and device's share of the held
and phase-1 noise (`benches/noise_split.sp` and `benches/noise_split.py`). Stage 2 makes about half of the
held noise and stage 1's loads a quarter. The four attempts that brought the estimate from 417.5 uVrms at tt (CI
run of 546ba38) to 183.4 uVrms (CI run of bc77510) and then to 131.8 uVrms (`make noise-split` at commit c808848)
are in `doc/failures.md`. The phase-1 analysis runs to 100 GHz, because with the wider tail the density at vg falls
slowly above 1 GHz.

The controller's self-checking Icarus bench and its reset test are in `benches/logic/`, run by
`benches/logic.sh`. `flow/run_flow.sh` takes the same SystemVerilog through the stock OpenROAD-flow-scripts
flow on `sky130_fd_sc_hd` (Yosys with read_slang, the slow and fast corners with a 5% derate) and prints its
violations and worst slacks. The flow's own `make lvs` fails as installed and is not used. Its outputs may move
0.5 ns after clk at the earliest (`flow/mode_control/constraint.sdc`), because the clock generator's re-timing
flops take a change up to 0.30 ns after the edge (retime_hold row). At the seven crossings of the ranges the
window is 0.13 to 0.29 ns (`signoff sim benches/crossings.toml retime_hold` at commit 546ba38).

## Results

The table below is `build/signoff/sc_filter/spec/table.md` from the CI run (`.ci/run` on a clean clone with an
empty HOME, 1,860 s for all five configurations) of commit f4b000d, with its Status column reworded to say what
was simulated. Every bench of the filter simulates the C-only extractions of the drawn op-amp core, capacitor
network and bias together, and the clock generator, test mux and top-level wiring as schematics with estimated
wire loads. Signoff's own status reads "on the schematic" for the rows whose benches include those schematics.
The clock generator's rows involve no drawn block, the controller's rows come from Icarus and the stock flow, and
the model's rows compare the model with the extracted blocks at the same corner. In that run the op-amp, the
capacitor network, the bias and the filter ended SIGNOFF PASS, and all ten of their fault entries were caught.
They plant eight faults: four in the op-amp's circuit, one in each drawn layout and one in the controller. Two of
the circuit faults are judged on both the settling and the model rows. A starved class-AB stage 3 (xm10 at a
third of its width) moves the model's falling slew rate, and a class-AB gate resistor returned to the filtered
bias line leaves a slow tail that the model does not see. The noise estimate is a stretch row and stays listed in
`signoff/pending` with its figures. The biquad's configuration ended SIGNOFF OPEN, with every row met and one of
its two planted faults listed in `signoff/pending` (The biquad, below). `doc/datasheet.md` gives the same results
for users.

Against the CI run of commit c9502e4, stage 3 rests at 34 uA instead of 42 uA (xm10 at W 164, not 200), so that
the biquad's two op-amps stay within its 400 uW row (`doc/failures.md`). The filter's power went from 214.6 to
200.6 uW. The least gain margin went from 7.38 to 6.41 dB (ff_cold) and with the test pin from 7.52 to 6.59 dB,
against 6 dB, and the least phase margin from 62.2 to 61.6 degrees (fs_hot). The worst settling moved from 2.104
to 2.119 us (ss_hot) and over the 40 mismatch runs from 2.227 to 2.246 us. The model's settling error went from
-12.5% at fs_hot to -14.2% at ss_hot (-14.1% at fs_hot), against 15%. The output noise went from 108.8 to 147.4
uVrms to 111.9 to 150.8 uVrms. The transistor THD of the 1 kHz tone went from -77.5 dBc (fs_hot) to -83.5 dBc at
worst (ss_cold, -87.0 at fs_hot). The step-dependent end error went from -0.070 to +0.099 mV to -0.079 to +0.105
mV. The DC-level bench now runs at reltol 1e-4, and the output's DC error over the mismatch runs went from -4.87
to +5.74 mV to -4.89 to +5.71 mV. The offset, the corner frequency, the start-up times, the headroom, the
test-pin error and the DC gain moved by under 0.5% of their figures or not at all.

Earlier, against the CI run of commit 359ee5c (the drawn network and bias in the CI run of c9502e4), which simulated the network and the bias as schematics with estimated wire
and plate loads, the worst settling moved from 1.985 to 2.104 us (ss_hot) and over the 40 mismatch runs from
2.082 to 2.227 us, because the extraction adds about 110 fF from vg to vss (mostly the vss grid between the
capacitor units) and the bottom plates' real parasitics. The corner frequency moved from 9.958 to 9.959 kHz. The
output's DC error on the nominal die went from 0.51 to 0.84 mV to 0.58 to 0.83 mV, and over the mismatch runs from
−5.06 to +6.31 mV to −4.87 to +5.74 mV. The step-dependent end error went from −0.161 to −0.022 mV to −0.070 to
+0.099 mV. The output noise went from 109.2 to 146.2 uVrms to 108.8 to 147.4 uVrms, and the power from 213.7 to
214.6 uW. The transistor THD of the 1 kHz tone went from −83.5 to −77.5 dBc at worst (fs_hot), against −66 dBc,
and the model's settling error from −10.6 to −12.5% (fs_hot), against 15%. The bias start-up moved from 10.55 to
11.89 us (ss_cold) and the op-amp's from 16.3 to 17.0 us (ss_hot), against 20 us, because the second output leg
doubles the gates on the bias core's nb node. The offset's mean and three sigma went from 2.98 to 2.62 mV. The
phase and gain margins, the test-pin error and the headroom moved by under 0.5% of their figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.05% settling of a 0.65 V to 1.15 V output step into 10 pF, integrate-phase feedback | at most 2.5 | 2.1193 | us | ss_hot | 1.2168 | 2.1193 | met, drawn blocks extracted |
| 0.05% settling, every one of 40 fixed-seed mismatch runs | at most 2.5 | 2.246 | us | ss_hot sample 11 | 2.0152 | 2.246 | met, drawn blocks extracted |
| open-loop DC gain | at least 80 | 114.63 | dB | fs_hot | 114.63 | 120.05 | met, drawn blocks extracted |
| phase margin in unity gain with 10 pF | at least 55 | 61.595 | deg | fs_hot | 61.595 | 66.767 | met, drawn blocks extracted |
| phase margin in unity gain with 10 pF and the test-pin network attached | at least 55 | 61.169 | deg | fs_hot | 61.169 | 66.382 | met, drawn blocks extracted |
| untrimmed input offset, mean magnitude plus three sigma of 40 runs | at least -10, at most 10 | 2.6178 | mV | ss_hot, 3sigma of 40 samples | -2.5413 | 2.6178 | met, drawn blocks extracted |
| bias start-up after a 10 us supply ramp | at most 20 | 11.89 | us | ss_cold | 10.462 | 11.89 | met, drawn blocks extracted |
| corner frequency from a tone's gain | at least 9.6, at most 10.4 | 9.959 | kHz | tt | 9.959 | 9.959 | met, drawn blocks extracted |
| gain of a 1 kHz, 0.5 Vpp tone over two periods against the ideal filter | at least -1, at most 1 | 0.030122 | % | fs_hot | 0.020173 | 0.030122 | met, drawn blocks extracted |
| settled test-pin voltage against the output node in buffer mode | at least -1, at most 1 | -0.265 | mV | ff_cold | -0.265 | -0.165 | met, drawn blocks extracted |
| supply power while filtering | at most 220 | 200.59 | uW | tt | 200.59 | 200.59 | met, drawn blocks extracted |
| checks failed while the whole filter is loaded serially with each of its four modes | at most 0 | 0 |  | tt | 0 | 0 | met, drawn blocks extracted |
| model's settling time against the transistors' at the same corner | at least -15, at most 15 | -14.21 | % | ss_hot | -14.21 | -4.5292 | met, drawn blocks extracted |
| THD of 0.6 Vpp at 1 kHz over 4096 samples, from the model | at most -66 | -85.332 | dBc | ss_cold | -106.27 | -85.332 | met, drawn blocks extracted (stretch) |
| integrated output noise, estimated from .noise plus kT/C | at most 120 | 150.82 | uV | fs_hot | 111.85 | 150.82 | missed, drawn blocks extracted (stretch) |
| failed checks of the controller's self-checking bench in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met, Icarus |
| controller outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met, Icarus |
| routing, DRC and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met, stock flow |
| worst setup slack over the slow and fast corners | at least 0 | 4999.4 | ns | tt | 4999.4 | 4999.4 | met, stock flow |
| worst hold slack over the slow and fast corners | at least 0 | 0.166 | ns | tt | 0.166 | 0.166 | met, stock flow |
| change of the held output when the SAR reconnects its 10 pF in phase 1 from the far end of the output range | at most 1 | 0.009 | mV | ff_cold | 0.003 | 0.009 | met, drawn blocks extracted |
| peak-to-peak output 6 us after a 10 mV unity-gain step with 10 pF, which an oscillating inner loop fails | at most 1 | 0.00029804 | mV | ss_hot | 0.00013151 | 0.00029804 | met, drawn blocks extracted |
| the same step with the test-pin network attached | at most 1 | 0.00032084 | mV | ss_hot | 9.3547e-05 | 0.00032084 | met, drawn blocks extracted |
| least lead of an early phase over its late phase, over every edge | at least 5 | 7.3293 | ns | ff_cold | 7.3293 | 25.719 | met on the schematic |
| least non-overlap between the two phase families, over every edge | at least 5 | 7.6718 | ns | ff_cold | 7.6718 | 29.678 | met on the schematic |
| highest phase-2 level while hold is set, from the edge that enters hold to the half period after its release | at most 0.2 | 0.010534 | V | ss_cold | 0.0010223 | 0.010534 | met on the schematic |
| largest lead of an early phase over its late phase | at most 100 | 31.224 | ns | ss_hot | 9.4424 | 31.224 | met on the schematic |
| largest non-overlap between the two phase families | at most 100 | 32.887 | ns | ss_cold | 8.3827 | 32.887 | met on the schematic |
| highest level on an input-select line that must stay off while the references swap | at most 0.2 | 0.011304 | V | ff_cold | 0.0074573 | 0.011304 | met on the schematic |
| shortest phase-2 pulse, which the settling budget needs whole | at least 4500 | 4935.7 | ns | ss_hot | 4935.7 | 4982.3 | met on the schematic |
| first sample after buffer and hold modes, against charge balance on the held output | at least -5, at most 5 | 0.71535 | mV | ff_cold | 0.24396 | 0.71535 | met, drawn blocks extracted |
| checks failed while the whole filter is loaded serially with each of its four modes, at every corner | at most 0 | 0 |  | tt | 0 | 0 | met, drawn blocks extracted |
| clock generator's average supply current over three periods of normal operation, which off-state leakage would raise | at most 1 | 0.24832 | uA | fs_hot | 0.1028 | 0.24832 | met on the schematic |
| largest walk of the held output over 40 periods in hold and in buffer mode, with the SAR reconnecting every period from the far end of the output range or from the held level | at most 1 | 0.127 | mV | tt | 0.039 | 0.127 | met, drawn blocks extracted |
| THD of the transistor filter's samples of a 1 kHz, 0.5 Vpp tone over two periods | at most -66 | -83.544 | dBc | ss_cold | -98.291 | -83.544 | met, drawn blocks extracted |
| DC level of the tone's samples against the input's 0.9 V | at least -5, at most 5 | 0.83099 | mV | ff_cold | 0.57413 | 0.83099 | met, drawn blocks extracted |
| settled output against a 0.9 V DC input | at least -20, at most 20 | 0.82615 | mV | ff_cold | 0.55088 | 0.82615 | met, drawn blocks extracted |
| settled output against a 0.9 V DC input, mean plus and minus three sigma of 40 runs | at least -20, at most 20 | 5.7091 | mV | ss_hot, 3sigma of 40 samples | -4.8851 | 5.7091 | met, drawn blocks extracted |
| end error of the rising step against charge balance, less that of the falling step | at least -0.25, at most 0.25 | 0.10497 | mV | ff_cold | -0.079054 | 0.10497 | met, drawn blocks extracted |
| thermal noise density of a lone res_high_po against sqrt(4kTR), which a noiseless resistor model fails | at least 0.8, at most 1.25 | 1 |  | tt | 1 | 1 | met, kit resistor alone |
| latest hold-line change after a rising clk edge that the clock generator still takes at that edge, on a 100 ps vernier, which the controller's minimum output delay of 0.5 ns must clear | at most 0.4 | 0.295 | ns | ss_cold | 0.1223 | 0.295 | met on the schematic |
| op-amp supply current within 1% of its final value after a 10 us supply ramp, which a slow filter on a bias line would delay | at most 20 | 16.932 | us | ss_hot | 13.22 | 16.932 | met, drawn blocks extracted |
| least drain-source voltage over vdsat of the op-amp's current sources, stage 2's input, mirrors and pair, with out at 0.65 V and at 1.15 V | at least 50 | 119.2 | mV | ss_cold | 119.2 | 348.9 | met, drawn blocks extracted |
| gain margin in unity gain with 10 pF, over the output range | at least 6 | 6.4109 | dB | ff_cold | 6.4109 | 7.6106 | met, drawn blocks extracted |
| the same gain margin with the test-pin network attached | at least 6 | 6.5905 | dB | ff_cold | 6.5905 | 7.7719 | met, drawn blocks extracted |

`make crossings` ran each block's shortest bench, the hold walk and the headroom bench at seven crossings of the
ranges at commit 3e6fa79 (`doc/crossings.md`). Every row holds there except the step-dependent end error, which
reaches -0.73 to -0.86 mV at 85 C and 1.62 V with fast PMOS (ff and sf), and stays listed in `signoff/pending`.
The least headroom there is 78 mV (ss 85 C 1.62 V with low R and C), the least gain margin 7.4 dB (ff 85 C
1.62 V), and the largest hold walk 0.63 mV at sf 85 C 1.62 V. `make crossings` was not run again after stage 3's
rest current went to 34 uA; the loop bench alone then gave a gain margin of 6.51 dB at ff 85 C 1.62 V with low R
and C (signoff sim of the crossings configuration's loop bench with the op-amp of commit c61704d).

## The biquad

`ip/sc_biquad.spice` is the second-order product: the same ports, SAR interface, controller, clock generator,
bias, test mux and drawn op-amp, and a Fleischer–Laker loop of two integrators in `ip/sc_biquad_network.spice`.
Integrator A (CA across op-amp A, output v1) samples vin on C1a in phase 1 and dumps it in phase 2, and takes out
through C4 in phase 2. Integrator B is the first-order filter's damped integrator (C2 across op-amp B, C3 damping,
Cv on vgb in phase 1), fed from v1 through C1b, which samples v1 in phase 1 and dumps it in phase 2. Both summing
nodes sit at VSS and every output and plate at a positive level. With samples at the end of phase 2

    H(z) = a b z^-3/2 / (1 − (1 + p − k) z^-1 + p z^-2)

with a = C1a/CA, b = C1b/(C2 + C3), p = C2/(C2 + C3) and k = C1b C4/(CA (C2 + C3)). C1a = C4 = 10, CA = 24,
C1b = C3 = 15, C2 = 11 and Cv = 12 units of 0.2 pF give p = 0.4231 and k = 0.2404: a Butterworth pair (Q 0.7067)
whose sampled sequence is 3 dB down at 9.982 kHz, a DC gain of one, 1.00026 at 1 kHz, −0.23 dB at 5 kHz and
−11.69 dB at 20 kHz (the first-order filter: −1.00 and −6.67 dB). v1 stays within 0.62 V to 1.18 V on a full step,
inside the op-amp's output range. `design/biquad.py` derives the ratios and writes `design/biquad.md`.

Op-amp A is on the bias block's first 5 uA leg and op-amp B on its second, ibias2. C1b's phase-1 switch is a
transmission gate in series with 75 kOhm of res_high_po, so C1b's 3 pF charges from v1 with a time constant
near 225 ns, and the lowest vga in phase 1 stays near −0.01 V instead of following a sagging v1 below VSS.
S3b, its phase-2 switch, is slow like the filter's S3 and 1.5 times as wide, because C1b is 1.5 times C1. S8
is twice the filter's, so that Cv takes the SAR's kick on vgb within the SAR's few-nanosecond edge. Hold
and buffer gate phase 2 on both integrators, and reference-step mode shows the second-order step, which
overshoots by about 4.5%. The output is vin plus twice op-amp A's offset.

The noise is the biquad's own: `model/sc_biquad.py` derives the sampled noise gains from its difference equations
(B's held noise with a memory gain of 1.21 in power, A's held noise 0.27, C1b's phase-1 sample of v1 0.67 rms
and Cv's 0.63 rms), `benches/biquad_noise.sp` runs .noise of each op-amp in each phase, and
`benches/biquad_noise_total.py` adds the kT/C of C1a, C4, C1b and C3.

The table below is `build/signoff/sc_biquad/spec/table.md` from the same CI run of commit f4b000d, with its
Status column reworded. Every biquad bench simulates the extracted op-amp core and bias (each op-amp its own
copy), and the biquad's network, the clock generator and the test mux as schematics with estimated plate and wire
loads; the biquad's network is not drawn. The configuration ended SIGNOFF OPEN: every row is met, and of its two
planted faults, CA drawn with half its units is caught by the -3 dB frequency row (18.97 kHz in that run's fault run), while CA returned
to out leaves op-amp A with no loop to measure, so the loop bench prints no phase margin and signoff counts an
error, not a caught fault; that fault stays listed in `signoff/pending`. `make biquad-crossings` runs the tone and
the settling at the three hot fast-PMOS crossings (`doc/biquad_crossings.md`, at commit f4b000d): every row holds
there, with vgb's lowest at -0.123 to -0.128 V, vga's near -0.014 V and the settling at 1.42 to 1.98 us.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.05% settling of the output integrator's full 0.5 V phase-2 step into the SAR's 10 pF, the later of rising and falling | at most 2.5 | 2.1021 | us | ss_hot | 1.2282 | 2.1021 | met, op-amp and bias extracted |
| 0.05% settling of the same steps, every one of 40 fixed-seed mismatch runs | at most 2.5 | 2.267 | us | ss_hot sample 11 | 2.0295 | 2.267 | met, op-amp and bias extracted |
| -3 dB frequency of the sampled response, from p and k fitted to a 10 kHz tone's gain and phase, within 4% of 10 kHz | at least 9.6, at most 10.4 | 9.9829 | kHz | tt | 9.9829 | 9.9829 | met, op-amp and bias extracted |
| gain of a 1 kHz, 0.5 Vpp tone's samples against the ideal sampled response of the chosen units | at least -1, at most 1 | 0.0099664 | % | ff_cold | 0.0012225 | 0.0099664 | met, op-amp and bias extracted |
| gain at 5 kHz against the ideal sampled response, from a 5 kHz and 20 kHz pair fitted together | at least -0.3, at most 0.3 | 0.0010287 | dB | fs_hot | 0.00010373 | 0.0010287 | met, op-amp and bias extracted |
| gain at 20 kHz against the ideal sampled response, from the same pair | at least -0.3, at most 0.3 | 0.00048757 | dB | fs_hot | -0.00021422 | 0.00048757 | met, op-amp and bias extracted |
| THD of the transistor biquad's samples of a 1 kHz, 0.5 Vpp tone over one period | at most -70 | -84.217 | dBc | ss_cold | -94.496 | -84.217 | met, op-amp and bias extracted |
| lowest level of op-amp A's summing node over the phases 1 of the tone's window, as C1b samples v1 | at least -0.15 | -0.015371 | V | ss_cold | -0.015371 | -0.01378 | met, op-amp and bias extracted |
| lowest level of op-amp B's summing node over the same phases 1 | at least -0.15 | -0.12832 | V | ss_hot | -0.12832 | -0.12012 | met, op-amp and bias extracted |
| checks failed while the whole biquad is loaded serially with each of its four modes, its reference step against the ideal second-order step, at every corner | at most 0 | 0 |  | tt | 0 | 0 | met, op-amp and bias extracted |
| settled test-pin voltage against the output node in buffer mode, with the SAR converting | at least -1, at most 1 | -0.569 | mV | ff_cold | -0.569 | -0.37 | met, op-amp and bias extracted |
| phase margin of op-amp A around CA over v1's range, with C1a and C4 on vga as in phase 2 and with C1b sampling v1 as in phase 1 | at least 55 | 66.992 | deg | fs_hot | 66.992 | 70.589 | met, op-amp and bias extracted |
| gain margin of op-amp A in the same loops | at least 6 | 11.265 | dB | fs_hot | 11.265 | 11.673 | met, op-amp and bias extracted |
| supply power while filtering a 1 kHz tone | at most 400 | 397.42 | uW | tt | 397.42 | 397.42 | met, op-amp and bias extracted |
| supply power over the first-order filter's plus one more op-amp's, from the same run | at most 0 | -0.8004 | uW | tt | -0.8004 | -0.8004 | met, op-amp and bias extracted |
| latest of both op-amps' supply currents and both bias outputs within 1% of their final values after a 10 us supply ramp | at most 20 | 16.905 | us | ss_hot | 13.113 | 16.905 | met, op-amp and bias extracted |
| integrated output noise of the biquad, estimated from .noise of each op-amp in each phase plus kT/C | at most 200 | 181.82 | uV | fs_hot | 135.82 | 181.82 | met, op-amp and bias extracted (stretch) |

Its limits are the project's own, and none of them is locked. The settling is the output integrator's, which the
SAR reads; op-amp A's output v1 is sampled by C1b over the whole of phase 1, so A has most of a period to settle.
The first-order filter's rows are unchanged by the biquad, and its figures moved only with the op-amp's stage-3
current (Results, above).

## Layout

Three blocks are drawn, each by one short klayout.db script in `layout/`, and each has a sign-off configuration
of kind analog with zero DRC errors in KLayout and Magic, an LVS match in Netgen, the C-only extraction, one row
on the block alone and one planted layout fault that LVS catches. The figures are from the CI run of commit
f4b000d.

| Block | Script | Area | Extracted wiring | Row | Figure |
|---|---|---|---|---|---|
| op-amp core | `layout/opamp.py` | 32,863 um² | 2,599 fF | phase margin in unity gain with 10 pF, at least 55 degrees | 61.6 degrees (fs_hot) |
| capacitor network | `layout/sc_network.py` | 28,265 um² | 1,478 fF | DC gain and sampled pole with an ideal amplifier, within 0.1% of 1 and 12/22 | +0.036% and +0.038% (ff_cold) |
| bias | `layout/bias.py` | 3,344 um² | 225 fF | ibias at tt within 1% of the schematic's 5.048 uA | 5.070 uA |

The capacitor network (`doc/sc_network_layout.png`) has every 0.2 pF unit drawn alike, with its met4 plate over
its met3 sheet, one via to its top-plate wire and one to its bottom-plate strap, and a met4 grid on vss in every
gap, so that the ratios stay those of the unit counts to about 0.02%, which the settle bench's end-step row needs.
C1 and C3 sit in a checkerboard of two rows with C2 and then Cv in mirror image either side and a ring of dummies,
and C1's and C3's top plates leave over the dummies alone, so that a floating c1t couples under 1 fF to vg. The
switches sit in a row below with one bus a phase. The bias (`doc/bias_layout.png`) has its K = 4 core in a
common centroid, its six degeneration segments in one row with a dummy at each end, the start-up chain, and its
two output sinks interleaved. Its second output, ibias2, feeds the biquad's op-amp B; the filter ties it to vss,
where it draws nothing. The extracted ibias is 0.43% above the schematic's because the mirror is drawn in halves, which
fall in another model bin. The op-amp core is in `doc/opamp_layout.png`. The clock generator and the test mux are
not drawn.

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole filter at the typical
corner, and prints its corner frequency and 1 kHz gain. The second passes the tests.

    make filter
    make test

`make test` runs the Python tests and then `signoff run` on every configuration. `signoff/opamp.toml`,
`signoff/sc_network.toml` and `signoff/bias.toml` check the drawn blocks (see Layout above).
`signoff/sc_filter.toml` runs every bench at every corner with the drawn blocks extracted and holds each figure to
its limit, and `signoff/sc_biquad.toml` does the same for the biquad with the op-amp and bias extracted. The sign-off command `signoff` is a required tool. Only a run whose
last line is SIGNOFF PASS is signed off. Rows that are not met yet stand in `signoff/pending`, which `.ci/run`
prints. `make sizing` prints the op-amp's sizing from the settling-time solver. `make layout` draws the op-amp
core, the capacitor network and the bias into `build/layout/`, and `make layout-picture` writes their pictures in
`doc/`. `make flow`
runs the controller's flow alone. Longer runs stay outside CI and record their results: `make crossings`
writes `doc/crossings.md`, `make biquad-crossings` runs the biquad's tone and settling at the hot fast-PMOS
crossings into `doc/biquad_crossings.md`, `make droop` measures how fast a held output droops at 85 C, and `make response`
runs the tone at seven frequencies at typical. `make long-tone` runs a 0.6 Vpp tone over 2000 samples at
ss_hot and tt for its distortion (`doc/long_tone.md`), and `make noise-split CORNER=tt` prints who makes the
output noise at a corner. `make datasheet-plots` draws the datasheet's plots from a
whole sign-off run and a response run (`RUN`, `RUN_NAME`, `RESPONSE` and `RESPONSE_NAME`), and names each run
on its plots.

Required tools: `signoff`, ngspice 45 with the d_cosim code model and Icarus Verilog 13 (ivlng), the SKY130 PDK
under `PDK_ROOT`, KLayout, Magic and Netgen, a Python with the klayout module named by `PYTHON_EXE`,
OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and Yosys (read_slang built in), GNU make, patch and
Python 3.11 with venv. The Makefile installs numpy, scipy, pytest and matplotlib into `build/venv` and puts it
first on the path, so the benches' Python scripts run there.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the first-order top level `sc_filter.spice` and the biquad's `sc_biquad.spice` with its network |
| `layout/` | the klayout.db scripts that draw the op-amp core, the capacitor network and the bias, and the one that pictures a layout |
| `rtl/` | the mode controller |
| `benches/` | ngspice decks and the fragments they share (`*.inc`: the whole filter and the whole biquad with their clock, the converting SAR, the buffer-mode stimulus, the tone record, the unity-gain loop), the biquad's decks (`biquad_*`), `sample_gain.py`, which fits either product's tone samples, `crossings.py` with both products' configurations, the model bench and its decks, the noise bench and its per-device split, the long tone, and the controller's Icarus benches |
| `model/` | the behavioural models of the filter and of the biquad |
| `flow/` | the controller's flow script, its ORFS configuration and constraints, and its report reader |
| `design/` | the settling-time solver and the op-amp sizing table it generates, and the biquad's capacitor ratios with the table they generate |
| `signoff/` | the five sign-off configurations (three drawn blocks and two products), the locked rows and the pending list |
| `tests/` | Python tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots and their script, the design review, the log of design failures, the two crossings records and the layout pictures |
