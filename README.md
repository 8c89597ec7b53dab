# piecewise-settle: SC low-pass filter and SAR driver on SKY130

This IP is a first-order switched-capacitor low-pass filter that drives the 10 pF sampling capacitor of a
microcontroller's SAR ADC. It is a damped SC integrator referenced to VSS and clocked at 100 kS/s, with a
10 kHz corner and a DC gain of one. A three-stage nested-Miller op-amp, sized by settling-time design, settles
the SAR's input to 0.05% within 2.5 us from a 1.62 V supply. A beta-multiplier bias, a non-overlapping clock
generator, MIM capacitor arrays with bottom-plate switches, a test mux to an analog test pin and a serial mode
controller complete the block. Every analog block is hand-written SPICE on the SKY130 kit at transistor level,
and the controller is synthesisable SystemVerilog.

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
  bias (beta multiplier, start-up) ── ibias to the op-amp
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

## Op-amp

The op-amp (`ip/opamp.spice`) is a three-stage nested-Miller amplifier with its inputs at VSS: a
common-centroid PMOS pair over LVT NMOS mirror loads, a non-inverting second stage and a class-AB output stage.
`design/size_opamp.py` solves the settling-time equations for the least current that settles 0.05% in 2 us,
and writes `design/opamp_sizing.md`. The built op-amp keeps the solver's GBW and spends its current on noise
and headroom. Stage 1 runs at 38 uA with Cc1 at 16 pF, its loads at about 1.26 um of width per uA (gm/ID near
8) so that they add little to the pair's noise, and the pair keeps its gate area at a shorter L, which holds
the feedback factor in phase 2 at 0.607 at tt (0.597 to 0.616 over the CI corners, model bench in the CI run
of 359ee5c) and leaves the tail its headroom. Stage 2 runs at 15 uA with Cc2 at 5 pF. The
pbias family (the reference diode, the tail and the output PMOS) runs at 0.21 uA per um of width at L 2, so
every current source, xm5, the mirrors and the pair keep at least 50 mV over vdsat at 1.62 V (headroom row).

The output PMOS has a quasi-floating gate. A 5 pF MIM capacitor drives it from n2 above about 60 kHz, and
400 kOhm of res_high_po holds its mean at the reference diode's level, so the stage rests at 42 uA and sources
its slew current on demand. Its rest current sets gm3, and with it the damping of the pole pair, which the gain
margin rows hold at 6 dB or more. The resistor returns to the reference diode rather than to the filtered bias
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
empty HOME, 1,295 s) of commit 359ee5c, with its Status column reworded to say what was simulated. Every bench of
the filter simulates the C-only extraction of the drawn op-amp core, and the other blocks as schematics with
estimated wire loads. Signoff's own status reads "on the schematic" for all of them, because the configuration
mixes the two. The clock generator's rows involve no op-amp, the controller's rows come from Icarus and the stock
flow, and the model's rows compare the model with the extracted op-amp at the same corner. The op-amp alone is
signed off in `signoff/opamp.toml`, with zero DRC errors in KLayout and Magic, an LVS match and an extracted phase
margin of 62.2 degrees at worst (fs_hot). Both configurations ended SIGNOFF PASS in that run, and all eight fault
entries were caught. They plant six faults: four in the op-amp's circuit, one in its layout and one in the
controller. Two of the circuit faults are judged on both the settling and the model rows. A starved class-AB
stage 3 (xm10 at a third of its width) moves the model's falling slew rate, and a class-AB gate resistor returned
to the filtered bias line leaves a slow tail that the model does not see. The core takes 32,863 um² and its
extraction adds 2,625 fF of wiring capacitance (`doc/opamp_layout.png`, drawn by `layout/opamp.py`). The noise
estimate is a stretch row and stays listed in `signoff/pending` with its figures. `doc/datasheet.md` gives the
same results for users.

Against the CI run of commit bc77510, before the op-amp's third revision, the output noise fell from 148.8 to
198.2 uVrms over the corners to 109.2 to 146.2 uVrms, and the power rose from 194.0 to 213.7 uW. The worst
settling moved from 1.978 to 1.985 us, and over the 40 mismatch runs from 2.075 to 2.082 us. The least phase
margin fell from 66.1 to 62.2 degrees (65.8 to 61.8 with the test pin), and the least gain margin, printed for
the first time, is 7.4 dB (7.5 dB with the test pin), both at ff_cold. The offset's mean and three sigma went
from 4.08 to 2.98 mV at worst, the output's DC error on the nominal die from 1.25 to 1.56 mV to 0.51 to 0.84 mV,
and over the mismatch runs from −4.65 to +7.66 mV to −5.06 to +6.31 mV. The op-amp's start-up reaches its 1%
window 12.7 to 16.3 us after the ramp starts (12.7 to 16.6 us before), and every current source, xm5, the
mirrors and the pair keep at least 119.5 mV over vdsat at the CI corners (the tail had −20.3 mV at fs_hot before).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.05% settling of a 0.65 V to 1.15 V output step into 10 pF, integrate-phase feedback | at most 2.5 | 1.985 | us | ss_hot | 1.1292 | 1.985 | met, op-amp extracted |
| 0.05% settling, every one of 40 fixed-seed mismatch runs | at most 2.5 | 2.0823 | us | ss_hot sample 26 | 1.9006 | 2.0823 | met, op-amp extracted |
| open-loop DC gain | at least 80 | 114.72 | dB | fs_hot | 114.72 | 120.07 | met, op-amp extracted |
| phase margin in unity gain with 10 pF | at least 55 | 62.18 | deg | fs_hot | 62.18 | 67.189 | met, op-amp extracted |
| phase margin in unity gain with 10 pF and the test-pin network attached | at least 55 | 61.807 | deg | fs_hot | 61.807 | 66.861 | met, op-amp extracted |
| untrimmed input offset, mean magnitude plus three sigma of 40 runs | at least -10, at most 10 | 2.9822 | mV | ss_hot, 3sigma of 40 samples | -2.2952 | 2.9822 | met, op-amp extracted |
| bias start-up after a 10 us supply ramp | at most 20 | 10.55 | us | ss_cold | 10.33 | 10.55 | met, op-amp extracted |
| corner frequency from a tone's gain | at least 9.6, at most 10.4 | 9.9577 | kHz | tt | 9.9577 | 9.9577 | met, op-amp extracted |
| gain of a 1 kHz, 0.5 Vpp tone over two periods against the ideal filter | at least -1, at most 1 | 0.010945 | % | ff_cold | 0.0044653 | 0.010945 | met, op-amp extracted |
| settled test-pin voltage against the output node in buffer mode | at least -1, at most 1 | -0.261 | mV | ff_cold | -0.261 | -0.163 | met, op-amp extracted |
| supply power while filtering | at most 220 | 213.71 | uW | tt | 213.71 | 213.71 | met, op-amp extracted |
| checks failed while the whole filter is loaded serially with each of its four modes | at most 0 | 0 |  | tt | 0 | 0 | met, op-amp extracted |
| model's settling time against the transistors' at the same corner | at least -15, at most 15 | -10.596 | % | fs_hot | -10.596 | -3.4567 | met, op-amp extracted |
| THD of 0.6 Vpp at 1 kHz over 4096 samples, from the model | at most -66 | -85.616 | dBc | ss_cold | -96.782 | -85.616 | met, op-amp extracted (stretch) |
| integrated output noise, estimated from .noise plus kT/C | at most 120 | 146.23 | uV | fs_hot | 109.22 | 146.23 | missed, op-amp extracted (stretch) |
| failed checks of the controller's self-checking bench in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met, Icarus |
| controller outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met, Icarus |
| routing, DRC and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met, stock flow |
| worst setup slack over the slow and fast corners | at least 0 | 4999.4 | ns | tt | 4999.4 | 4999.4 | met, stock flow |
| worst hold slack over the slow and fast corners | at least 0 | 0.166 | ns | tt | 0.166 | 0.166 | met, stock flow |
| change of the held output when the SAR reconnects its 10 pF in phase 1 from the far end of the output range | at most 1 | 0.007 | mV | ff_cold | 0.003 | 0.007 | met, op-amp extracted |
| peak-to-peak output 6 us after a 10 mV unity-gain step with 10 pF, which an oscillating inner loop fails | at most 1 | 0.00031036 | mV | ss_hot | 0.00013428 | 0.00031036 | met, op-amp extracted |
| the same step with the test-pin network attached | at most 1 | 0.00032984 | mV | ss_hot | 0.00010343 | 0.00032984 | met, op-amp extracted |
| least lead of an early phase over its late phase, over every edge | at least 5 | 7.3293 | ns | ff_cold | 7.3293 | 25.719 | met on the schematic |
| least non-overlap between the two phase families, over every edge | at least 5 | 7.6718 | ns | ff_cold | 7.6718 | 29.678 | met on the schematic |
| highest phase-2 level while hold is set, from the edge that enters hold to the half period after its release | at most 0.2 | 0.010534 | V | ss_cold | 0.0010223 | 0.010534 | met on the schematic |
| largest lead of an early phase over its late phase | at most 100 | 31.224 | ns | ss_hot | 9.4424 | 31.224 | met on the schematic |
| largest non-overlap between the two phase families | at most 100 | 32.887 | ns | ss_cold | 8.3827 | 32.887 | met on the schematic |
| highest level on an input-select line that must stay off while the references swap | at most 0.2 | 0.011304 | V | ff_cold | 0.0074573 | 0.011304 | met on the schematic |
| shortest phase-2 pulse, which the settling budget needs whole | at least 4500 | 4935.7 | ns | ss_hot | 4935.7 | 4982.3 | met on the schematic |
| first sample after buffer and hold modes, against charge balance on the held output | at least -5, at most 5 | 0.86422 | mV | ff_cold | 0.33789 | 0.86422 | met, op-amp extracted |
| checks failed while the whole filter is loaded serially with each of its four modes, at every corner | at most 0 | 0 |  | tt | 0 | 0 | met, op-amp extracted |
| clock generator's average supply current over three periods of normal operation, which off-state leakage would raise | at most 1 | 0.24832 | uA | fs_hot | 0.1028 | 0.24832 | met on the schematic |
| largest walk of the held output over 40 periods in hold and in buffer mode, with the SAR reconnecting every period from the far end of the output range or from the held level | at most 1 | 0.224 | mV | ss_hot | 0.07 | 0.224 | met, op-amp extracted |
| THD of the transistor filter's samples of a 1 kHz, 0.5 Vpp tone over two periods | at most -66 | -83.453 | dBc | ss_cold | -95.01 | -83.453 | met, op-amp extracted |
| DC level of the tone's samples against the input's 0.9 V | at least -5, at most 5 | 0.83833 | mV | ff_cold | 0.52225 | 0.83833 | met, op-amp extracted |
| settled output against a 0.9 V DC input | at least -20, at most 20 | 0.82878 | mV | ff_cold | 0.50725 | 0.82878 | met, op-amp extracted |
| settled output against a 0.9 V DC input, mean plus and minus three sigma of 40 runs | at least -20, at most 20 | 6.3068 | mV | ss_hot, 3sigma of 40 samples | -5.0588 | 6.3068 | met, op-amp extracted |
| end error of the rising step against charge balance, less that of the falling step | at least -0.25, at most 0.25 | -0.16111 | mV | ss_hot | -0.16111 | -0.021655 | met, op-amp extracted |
| thermal noise density of a lone res_high_po against sqrt(4kTR), which a noiseless resistor model fails | at least 0.8, at most 1.25 | 1 |  | tt | 1 | 1 | met, kit resistor alone |
| latest hold-line change after a rising clk edge that the clock generator still takes at that edge, on a 100 ps vernier, which the controller's minimum output delay of 0.5 ns must clear | at most 0.4 | 0.295 | ns | ss_cold | 0.1223 | 0.295 | met on the schematic |
| op-amp supply current within 1% of its final value after a 10 us supply ramp, which a slow filter on a bias line would delay | at most 20 | 16.324 | us | ss_hot | 12.733 | 16.324 | met, op-amp extracted |
| least drain-source voltage over vdsat of the op-amp's current sources, stage 2's input, mirrors and pair, with out at 0.65 V and at 1.15 V | at least 50 | 119.5 | mV | ss_cold | 119.5 | 356 | met, op-amp extracted |
| gain margin in unity gain with 10 pF, over the output range | at least 6 | 7.3705 | dB | ff_cold | 7.3705 | 8.6268 | met, op-amp extracted |
| the same gain margin with the test-pin network attached | at least 6 | 7.5156 | dB | ff_cold | 7.5156 | 8.7552 | met, op-amp extracted |

`make crossings` ran each block's shortest bench, the hold walk and the headroom bench at seven crossings of the
ranges at commit 3e6fa79 (`doc/crossings.md`). Every row holds there except the step-dependent end error, which
reaches -0.73 to -0.86 mV at 85 C and 1.62 V with fast PMOS (ff and sf), and stays listed in `signoff/pending`.
The least headroom there is 78 mV (ss 85 C 1.62 V with low R and C), the least gain margin 7.4 dB (ff 85 C
1.62 V), and the largest hold walk 0.63 mV at sf 85 C 1.62 V.

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole filter at the typical
corner, and prints its corner frequency and 1 kHz gain. The second passes the tests.

    make filter
    make test

`make test` runs the Python tests and then `signoff run` on both configurations. `signoff/opamp.toml` checks the
drawn op-amp core (DRC in KLayout and Magic, LVS in netgen, the C-only extraction) and its extracted phase margin.
`signoff/sc_filter.toml` runs every bench at every corner with the op-amp extracted and holds each figure to its
limit. The sign-off command `signoff` is a required tool. Only a run whose
last line is SIGNOFF PASS is signed off. Rows that are not met yet stand in `signoff/pending`, which `.ci/run`
prints. `make sizing` prints the op-amp's sizing from the settling-time solver. `make layout` draws the op-amp
core into `build/layout/opamp.gds`, and `make layout-picture` writes `doc/opamp_layout.png` from it. `make flow`
runs the controller's flow alone. Longer runs stay outside CI and record their results: `make crossings`
writes `doc/crossings.md`, `make droop` measures how fast a held output droops at 85 C, and `make response`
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
| `ip/` | one SPICE subcircuit a block, and the top level `sc_filter.spice` |
| `layout/` | the klayout.db script that draws the op-amp core, and the one that pictures it |
| `rtl/` | the mode controller |
| `benches/` | ngspice decks and the fragments they share (`*.inc`: the whole filter with its clock, the converting SAR, the tone record, the unity-gain loop), `sample_gain.py`, which fits the tone benches' samples, `crossings.py` with its configuration, the model bench and its decks, the noise bench and its per-device split, the long tone, and the controller's Icarus benches |
| `model/` | the filter's behavioural model |
| `flow/` | the controller's flow script, its ORFS configuration and constraints, and its report reader |
| `design/` | the settling-time solver and the op-amp sizing table it generates |
| `signoff/` | the two sign-off configurations, the locked rows and the pending list |
| `tests/` | Python tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots and their script, the design review, the log of design failures, the crossings record and the layout picture |
