# SC low-pass filter and SAR driver for SKY130

The block comes in two orders, the first-order filter described first and the second-order biquad in its own
section below. The block filters a single-ended analog signal and drives the 10 pF sampling capacitor of the
microcontroller's SAR ADC. It is a first-order switched-capacitor low-pass filter with a 10 kHz corner and a
DC gain of one, clocked by the SAR's 100 kHz clock, and it settles the SAR's input to 0.05% within 2.5 us of
each integrate phase from a 1.62 V supply. The filter band-limits the signal but removes no aliases, because
it samples at the SAR's rate. A test mode lets the production tester read the held output on an analog test
pin, and a reference-step mode lets the SAR record the filter's own step response.

Every analog block is SKY130 transistors and MIM capacitors (1.8 V devices only), and the mode controller is
synthesised logic from `sky130_fd_sc_hd`. Nothing is trimmed.

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | analog and logic supply |
| vss | supply | 0 V | ground, also the integrator's reference |
| vin | input | 0.65 V to 1.15 V | signal, centred at 0.9 V, from a source of 1 kOhm or less |
| vrefl, vrefh | input | 0.65 V, 1.15 V | step references for reference-step mode |
| clk | input | 100 kHz, 50% duty | the SAR's clock, phase 1 while high and phase 2 while low |
| test_en | input | logic | low for normal operation, high to load a mode |
| mode_in | input | logic | serial mode bits, most significant first |
| out | output | 0.65 V to 1.15 V | filtered signal into the SAR's 10 pF, valid at the rising clk edge |
| test_pin | output | 0.65 V to 1.15 V | the held output in buffer mode, into the tester's 100 pF |

## Transfer function

Each period the filter samples vin on C1 while clk is high and transfers the charge into the integrator
(C2 with the damping capacitor C3) while clk is low. The output read at the rising clk edge follows

    H(z) = C1/(C2 + C3) · z^-1/2 / (1 − p z^-1),   p = C2/(C2 + C3)

with C1 = C3 = 2 pF and C2 = 2.4 pF, so p = 0.5455, the DC gain is exactly one, the ideal corner is 9.96 kHz
and the ideal gain at 1 kHz is 0.9948 (−0.045 dB). The response is that of the sampled sequence the SAR reads.
For example, a 5 kHz input of 0.5 Vpp reaches the SAR as 0.445 Vpp.

## SAR interface

The SAR samples out at the rising clk edge, which ends phase 2. It may then disconnect its capacitor to
convert, but it must reconnect it while clk is high, at least 2 us before clk falls, and from a voltage within
the output range. The op-amp absorbs the reconnection's kick during the rest of phase 1, so the SAR has 3 us to
convert.

```
                 |<------------------- 10 us ------------------->|
clk         _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾
filter           |       phase 1          |       phase 2          |
                 |  C1 samples vin        |  out settles, < 2.5 us |
SAR              |<- convert ->|          |                        |
                 ^ samples     ^ back by  ^ clk falls              ^ samples
                   out         3 us                                  out
```

## Modes

The mode is loaded serially while test_en is high. test_en low holds the controller in reset, which is normal
mode. After test_en rises, the controller leaves reset at the second rising clk edge, samples the first mode
bit at the third and the second bit at the fourth. The tester changes mode_in on falling clk edges. The mode
then holds until test_en falls, and further bits are ignored. Every mode line changes only at a rising clk
edge, so a mode starts with phase 1.

| Code | Mode | Integrator | Test pin |
|---|---|---|---|
| 00 | normal | running on vin | open |
| 01 | buffer | holds its last output | driven by the op-amp through the mux and 50 kOhm |
| 10 | hold | holds its last output | open |
| 11 | reference step | running on vrefl and vrefh, swapped every 16 clocks | open |

For example, to read the held output on the test pin, the tester raises test_en, sets mode_in to 0 after the
second rising edge and to 1 after the third, and reads test_pin once it has settled into the 100 pF. C1 keeps
sampling vin in hold and buffer modes, so the first sample after test_en falls is a normal filter step from the
held value.

The held level sits slightly above the SAR's last sample before the mode. The rising clk edge that starts buffer
or hold mode also ends the last normal phase 2, and the charge that the phase-2 switches leave as they open
lifts the output above the level the SAR took; that lifted level is what the integrator holds and the test pin
follows. A tester should therefore compare test_pin with the SAR's codes taken during buffer mode, not with the
last code before it.

A held output is kept by C2 alone. At 85 C it moves by up to 1.29 mV/ms (ff, 1.62 V), so a hold stays within
1 mV for 0.78 ms (`make droop` at commit 04f3395, on the op-amp's first revision, and not run again). In the same
modes the SAR may keep converting, and 40 such periods move the held output by at most 0.22 mV over the CI corners
and 0.63 mV at the crossings (`doc/crossings.md`), with the SAR reconnecting from either end of the range or from the held level.

## Electrical characteristics

Over the five CI corners: typical (tt, 1.8 V, 27 C), ss at 1.62 V and 85 C and at 1.62 V and −40 C (both with
high R and C), ff at 1.98 V and −40 C (low R and C), and fs at 1.62 V and 85 C. The op-amp core, the capacitor
network and the bias are simulated from their extracted layouts, and the clock generator and test mux from their
schematics with estimated wire loads. The SAR's 10 pF is on out and the tester's 100 pF on the test pin. Figures
are from the CI run of commit f4b000d, and the table was printed from its
`spec/values.csv` by `doc/plot_datasheet.py --table`. Typical is tt.

| Parameter | Conditions | Least | Typical | Greatest | Unit | Limit |
|---|---|---|---|---|---|---|
| Settling to 0.05%, 0.5 V step | 10 pF, integrate phase | 1.217 | 1.604 | 2.119 | us | at most 2.5 |
| Settling, 40 mismatch runs | ss_hot | 2.015 |  | 2.246 | us | at most 2.5 |
| Open-loop DC gain | out 0.65 V to 1.15 V, least | 114.6 | 117.8 | 120.1 | dB | at least 80 |
| Phase margin | unity gain, 10 pF | 61.59 | 63.32 | 66.77 | deg | at least 55 |
| Phase margin with the test pin | unity gain, 10 pF, 100 pF pin | 61.17 | 62.91 | 66.38 | deg | at least 55 |
| Gain margin | unity gain, 10 pF | 6.411 | 7.069 | 7.611 | dB | at least 6 |
| Gain margin with the test pin | unity gain, 10 pF, 100 pF pin | 6.59 | 7.237 | 7.772 | dB | at least 6 |
| Op-amp headroom over vdsat, least | out 0.65 V and 1.15 V | 119.2 | 247.1 | 348.9 | mV | at least 50 |
| Input offset, mean and 3 sigma | ss_hot, 40 runs | -2.541 |  | 2.618 | mV | -10 to 10 |
| Bias start-up | 10 us supply ramp | 10.46 | 10.57 | 11.89 | us | at most 20 |
| Op-amp start-up, supply current within 1% | 10 us supply ramp | 13.22 | 14.86 | 16.93 | us | at most 20 |
| Corner frequency | from the 10 kHz tone's gain | 9.959 | 9.959 | 9.959 | kHz | 9.6 to 10.4 |
| 1 kHz gain against ideal | 0.5 Vpp | 0.02017 | 0.02682 | 0.03012 | % | -1 to 1 |
| THD of the 1 kHz tone | 0.5 Vpp, 200 samples | -98.29 | -90.4 | -83.54 | dBc | at most -66 |
| Output DC level against input | 0.9 V input | 0.5741 | 0.7003 | 0.831 | mV | -5 to 5 |
| Output DC level, mean and 3 sigma | ss_hot, 40 runs, 0.9 V input | -4.885 |  | 5.709 | mV | -20 to 20 |
| Test pin against out | buffer mode, 100 pF, SAR converting | -0.265 | -0.243 | -0.165 | mV | -1 to 1 |
| Held output walk | 40 periods, SAR back from either end | 0.039 | 0.127 | 0.127 | mV | at most 1 |
| SAR reconnection kick | from the far end of the range | 0.003 | 0.008 | 0.009 | mV | at most 1 |
| Supply power | filtering | 200.6 | 200.6 | 200.6 | uW | at most 220 |
| Clock generator current | normal operation | 0.1028 | 0.1276 | 0.2483 | uA | at most 1 |
| Model against transistors, settling | same corner | -14.21 | -6.048 | -4.529 | % | -15 to 15 |
| THD from the model | 0.6 Vpp, 4096 samples | -106.3 | -96.87 | -85.33 | dBc | at most -66 |
| Output noise estimate | .noise plus kT/C | 111.9 | 134.4 | 150.8 | uV | at most 120 |

The model's row compares its predicted settling time with the transistors' at the same corner. The model's
THD and the noise estimate are stretch figures, not limits. The model's THD counts the op-amp's finite gain
over the output range, each period's slewing and settling, and the charge that the summing node gains or loses
each period against the held level and the step, taken from one period of the transistor filter at five levels
at the same corner. The noise is an estimate from .noise in each phase plus the kT/C of C1 and C3, because
ngspice has no periodic noise analysis.

The output's DC level is vin plus twice the op-amp's offset plus the switches' charge, because C1 and C3 are
both referenced to VSS. On the nominal die it is 0.55 to 0.83 mV above the input, and over the 40 mismatch runs
at ss_hot its mean plus and minus three sigma spans −4.89 to +5.71 mV.

## Plots

The plots are drawn by `doc/plot_datasheet.py` (`make datasheet-plots`), and each names its run.

The rising step into 10 pF at the five corners, and its error against the 0.05% band (250 uV):

![settling](datasheet_settling.png)

The gain of the samples against the ideal filter at typical, from `make response` at commit c0cab1e, whose
circuits are those of f4b000d, with the drawn op-amp, capacitor network and bias extracted:

![response](datasheet_response.png)

The spectrum of a 1 kHz tone at ss_hot, from the transistors (200 samples) and from the model (4096 samples):

![spectrum](datasheet_spectrum.png)

Settling over the 40 mismatch runs at ss_hot:

![mismatch](datasheet_mismatch.png)

## Layout

Three blocks are drawn, and every filter figure above uses their extractions. Each passes DRC in KLayout and
Magic and LVS in Netgen (CI run of commit f4b000d).

The op-amp core (32,863 um², 2,599 fF of extracted wiring) has a common-centroid input pair, MIM Miller
capacitors, the class-AB stage's coupling capacitor and gate resistor, the power-on bypass, the bias-line
filters' poly resistors with their NMOS and MIM capacitors, and guard rings. The MIM capacitors take about half
of its area.

![op-amp layout](opamp_layout.png)

The capacitor network (28,265 um², 1,478 fF) holds C1, C3, C2 and Cv as 0.2 pF units, C1 and C3 in a
checkerboard of two rows with C2 and Cv in mirror image either side, inside a ring of dummies, with the switches
in a row below. Every unit is drawn alike, and a grid on vss fills the gaps, so with an ideal amplifier the
extracted network's DC gain is within 0.036% of one and its pole within 0.038% of 12/22.

![capacitor network layout](sc_network_layout.png)

The bias (3,344 um², 225 fF) has its K = 4 core in a common centroid, its degeneration resistor in six segments in
one row with dummies, its start-up chain and two interleaved 5 uA outputs. The second output feeds the
biquad's second op-amp and is unused here. Extracted, it gives 5.070 uA at tt, 0.43% above its schematic.

![bias layout](bias_layout.png)

The clock generator and the test mux are not drawn. The controller goes through the stock OpenROAD flow on
`sky130_fd_sc_hd` with no routing, DRC or antenna violation and positive setup and hold slack at the slow and fast
corners with a 5% derate.

## Second-order biquad

`sc_biquad` is the same block with a second-order response: the same pins, SAR interface, modes, controller,
clock generator, bias, test mux and op-amp, and two integrators in a loop. Use it where the SAR needs more than
20 dB a decade of attenuation above the corner. Its output read at the rising clk edge follows

    H(z) = a b z^-3/2 / (1 − (1 + p − k) z^-1 + p z^-2)

with a = C1a/CA, b = C1b/(C2 + C3), p = C2/(C2 + C3) = 0.4231 and k = C1b C4/(CA (C2 + C3)) = 0.2404, from
C1a = C4 = 2 pF, CA = 4.8 pF, C1b = C3 = 3 pF, C2 = 2.2 pF and Cv = 2.4 pF. The sampled sequence is a Butterworth
response (Q 0.707), 3 dB down at 9.98 kHz, with a DC gain of exactly one. It reads −0.23 dB at 5 kHz and −11.7 dB
at 20 kHz, where the first-order filter reads −1.0 and −6.7 dB. A 0.5 V reference step overshoots by 4.5%.

| | First-order filter | Biquad |
|---|---|---|
| Gain at 5 kHz, 20 kHz | −1.0 dB, −6.7 dB | −0.23 dB, −11.7 dB |
| Step response | first order, no overshoot | 4.5% overshoot |
| Supply power at tt | 200.6 uW | 397.4 uW |
| Output noise estimate | 112 to 151 uVrms | 136 to 182 uVrms |
| Output DC level | vin + 2 Vos | vin + 2 Vos of the first op-amp |

The SAR interface is the first-order filter's: the output settles to 0.05% within 2.5 us of phase 2 into 10 pF,
and the SAR reconnects at least 2 us before clk falls. Over the same five corners, with the op-amp core and the
bias extracted and the biquad's capacitor network, the clock generator and the test mux simulated from their
schematics with estimated loads (CI run of commit f4b000d, printed by `doc/plot_datasheet.py --table --biquad`):

| Parameter | Conditions | Least | Typical | Greatest | Unit | Limit |
|---|---|---|---|---|---|---|
| Settling to 0.05%, 0.5 V step | 10 pF, output integrator | 1.228 | 1.613 | 2.102 | us | at most 2.5 |
| Settling, 40 mismatch runs | ss_hot | 2.029 |  | 2.267 | us | at most 2.5 |
| -3 dB frequency | from the 10 kHz tone's gain and phase | 9.983 | 9.983 | 9.983 | kHz | 9.6 to 10.4 |
| 1 kHz gain against ideal | 0.5 Vpp | 0.001222 | 0.006497 | 0.009966 | % | -1 to 1 |
| 5 kHz gain against ideal | 0.25 Vpp with 20 kHz | 0.0001037 | 0.0009696 | 0.001029 | dB | -0.3 to 0.3 |
| 20 kHz gain against ideal | 0.25 Vpp with 5 kHz | -0.0002142 | 0.0001504 | 0.0004876 | dB | -0.3 to 0.3 |
| THD of the 1 kHz tone | 0.5 Vpp, 100 samples | -94.5 | -90.92 | -84.22 | dBc | at most -70 |
| Op-amp A's summing node, lowest in phase 1 | 1 kHz tone, SAR converting | -0.01537 | -0.01462 | -0.01378 | V | at least -0.15 |
| Op-amp B's summing node, lowest in phase 1 | 1 kHz tone, SAR converting | -0.1283 | -0.1239 | -0.1201 | V | at least -0.15 |
| Op-amp A's phase margin | in the biquad's loops | 66.99 | 68.23 | 70.59 | deg | at least 55 |
| Op-amp A's gain margin | in the biquad's loops | 11.27 | 11.49 | 11.67 | dB | at least 6 |
| Test pin against out | buffer mode, 100 pF, SAR converting | -0.569 | -0.511 | -0.37 | mV | -1 to 1 |
| Failed mode checks | four modes in turn | 0 | 0 | 0 |  | at most 0 |
| Supply power | filtering a 1 kHz tone | 397.4 | 397.4 | 397.4 | uW | at most 400 |
| Start-up of both op-amps and both bias outputs | 10 us supply ramp | 13.11 | 14.76 | 16.91 | us | at most 20 |
| Output noise estimate | .noise of each op-amp in each phase plus kT/C | 135.8 | 164.5 | 181.8 | uV | at most 200 |

The noise is an estimate from .noise of each op-amp in each phase, carried to the output by the biquad's own
sampled noise gains, plus kT/C, and it is a stretch figure, not a limit. The biquad's capacitor network is not
drawn.

The rising step into 10 pF at the five corners, and its error against the 0.05% band:

![biquad settling](datasheet_biquad_settling.png)

The gain of the samples against the ideal sampled response at 1, 5 and 20 kHz at the five corners:

![biquad response](datasheet_biquad_response.png)

## Open items

These are not met yet, and stand in `signoff/pending`:

- The output noise estimate is 112 to 151 uVrms against the 120 uVrms aimed for. Stage 2 makes about half of
  the held noise, and the arithmetic in `doc/failures.md` puts 120 uVrms at fs_hot at about 330 uW, over the
  220 uW row.
- The step-dependent end error of the settle bench (own limit 0.25 mV) reaches −0.73 to −0.86 mV at ff and sf,
  85 C, 1.62 V, outside the CI corners (`doc/crossings.md`). A rising 0.5 V step then ends 0.17% short at
  those corners.
- The first-order filter's noise estimate leaves out the kT/C that S8 leaves on Cv, about 26 uVrms in quadrature
  at 27 C, so its figures above are low by about 2 to 3 uVrms. The biquad's estimate counts it.
- One of the biquad's two planted test faults (CA returned to out) leaves nothing for its phase-margin row to
  measure, so the sign-off counts it as an error rather than a caught fault. This concerns the tests, not the
  circuit.

The model predicts the settling time within 14.2% at every corner, against its 15% limit, but not within the 5%
aimed for at ss_hot and fs_hot.
