# SC low-pass filter and SAR driver for SKY130

The block filters a single-ended analog signal and drives the 10 pF sampling capacitor of the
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

A held output is kept by C2 alone. At 85 C it moves by up to 1.29 mV/ms (ff, 1.62 V), so a hold stays within
1 mV for 0.78 ms (`make droop` at commit 04f3395, on the op-amp's first revision, and not run again). In the same
modes the SAR may keep converting, and 40 such periods move the held output by at most 0.22 mV over the CI corners
and 0.63 mV at the crossings (`doc/crossings.md`), with the SAR reconnecting from either end of the range or from the held level.

## Electrical characteristics

Over the five CI corners: typical (tt, 1.8 V, 27 C), ss at 1.62 V and 85 C and at 1.62 V and −40 C (both with
high R and C), ff at 1.98 V and −40 C (low R and C), and fs at 1.62 V and 85 C. The op-amp core, the capacitor
network and the bias are simulated from their extracted layouts, and the clock generator and test mux from their
schematics with estimated wire loads. The SAR's 10 pF is on out and the tester's 100 pF on the test pin. Figures
are from the CI run of commit c9502e4, and the table was printed from its
`spec/values.csv` by `doc/plot_datasheet.py --table`. Typical is tt.

| Parameter | Conditions | Least | Typical | Greatest | Unit | Limit |
|---|---|---|---|---|---|---|
| Settling to 0.05%, 0.5 V step | 10 pF, integrate phase | 1.201 | 1.587 | 2.104 | us | at most 2.5 |
| Settling, 40 mismatch runs | ss_hot | 2.001 |  | 2.227 | us | at most 2.5 |
| Open-loop DC gain | out 0.65 V to 1.15 V, least | 114.7 | 117.9 | 120.1 | dB | at least 80 |
| Phase margin | unity gain, 10 pF | 62.17 | 63.83 | 67.19 | deg | at least 55 |
| Phase margin with the test pin | unity gain, 10 pF, 100 pF pin | 61.8 | 63.47 | 66.86 | deg | at least 55 |
| Gain margin | unity gain, 10 pF | 7.378 | 8.05 | 8.631 | dB | at least 6 |
| Gain margin with the test pin | unity gain, 10 pF, 100 pF pin | 7.523 | 8.184 | 8.759 | dB | at least 6 |
| Op-amp headroom over vdsat, least | out 0.65 V and 1.15 V | 119.2 | 247.1 | 355.1 | mV | at least 50 |
| Input offset, mean and 3 sigma | ss_hot, 40 runs | -2.54 |  | 2.619 | mV | -10 to 10 |
| Bias start-up | 10 us supply ramp | 10.46 | 10.57 | 11.89 | us | at most 20 |
| Op-amp start-up, supply current within 1% | 10 us supply ramp | 13.15 | 14.76 | 16.96 | us | at most 20 |
| Corner frequency | from the 10 kHz tone's gain | 9.959 | 9.959 | 9.959 | kHz | 9.6 to 10.4 |
| 1 kHz gain against ideal | 0.5 Vpp | 0.02008 | 0.02853 | 0.04316 | % | -1 to 1 |
| THD of the 1 kHz tone | 0.5 Vpp, 200 samples | -97.98 | -87.14 | -77.53 | dBc | at most -66 |
| Output DC level against input | 0.9 V input | 0.5979 | 0.7056 | 0.8343 | mV | -5 to 5 |
| Output DC level, mean and 3 sigma | ss_hot, 40 runs, 0.9 V input | -4.867 |  | 5.738 | mV | -20 to 20 |
| Test pin against out | buffer mode, 100 pF, SAR converting | -0.265 | -0.242 | -0.168 | mV | -1 to 1 |
| Held output walk | 40 periods, SAR back from either end | 0.032 | 0.084 | 0.125 | mV | at most 1 |
| SAR reconnection kick | from the far end of the range | 0.002 | 0.006 | 0.007 | mV | at most 1 |
| Supply power | filtering | 214.6 | 214.6 | 214.6 | uW | at most 220 |
| Clock generator current | normal operation | 0.1028 | 0.1276 | 0.2483 | uA | at most 1 |
| Model against transistors, settling | same corner | -12.48 | -5.29 | -3.746 | % | -15 to 15 |
| THD from the model | 0.6 Vpp, 4096 samples | -103.9 | -96.87 | -85.16 | dBc | at most -66 |
| Output noise estimate | .noise plus kT/C | 108.8 | 131.2 | 147.4 | uV | at most 120 |

The model's row compares its predicted settling time with the transistors' at the same corner. The model's
THD and the noise estimate are stretch figures, not limits. The model's THD counts the op-amp's finite gain
over the output range, each period's slewing and settling, and the charge that the summing node gains or loses
each period against the held level and the step, taken from one period of the transistor filter at five levels
at the same corner. The noise is an estimate from .noise in each phase plus the kT/C of C1 and C3, because
ngspice has no periodic noise analysis.

The output's DC level is vin plus twice the op-amp's offset plus the switches' charge, because C1 and C3 are
both referenced to VSS. On the nominal die it is 0.60 to 0.83 mV above the input, and over the 40 mismatch runs
at ss_hot its mean plus and minus three sigma spans −4.87 to +5.74 mV.

## Plots

The plots are drawn by `doc/plot_datasheet.py` (`make datasheet-plots`), and each names its run.

The rising step into 10 pF at the five corners, and its error against the 0.05% band (250 uV):

![settling](datasheet_settling.png)

The gain of the samples against the ideal filter at typical, from `make response` at commit c9502e4, with the
drawn op-amp, capacitor network and bias extracted:

![response](datasheet_response.png)

The spectrum of a 1 kHz tone at ss_hot, from the transistors (200 samples) and from the model (4096 samples):

![spectrum](datasheet_spectrum.png)

Settling over the 40 mismatch runs at ss_hot:

![mismatch](datasheet_mismatch.png)

## Layout

Three blocks are drawn, and every filter figure above uses their extractions. Each passes DRC in KLayout and
Magic and LVS in Netgen (CI run of commit c9502e4).

The op-amp core (32,863 um², 2,625 fF of extracted wiring) has a common-centroid input pair, MIM Miller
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
one row with dummies, its start-up chain and two interleaved 5 uA outputs. The second output is for a second
op-amp and is unused here. Extracted, it gives 5.070 uA at tt, 0.43% above its schematic.

![bias layout](bias_layout.png)

The clock generator and the test mux are not drawn. The controller goes through the stock OpenROAD flow on
`sky130_fd_sc_hd` with no routing, DRC or antenna violation and positive setup and hold slack at the slow and fast
corners with a 5% derate.

## Open items

These are not met yet, and stand in `signoff/pending`:

- The output noise estimate is 109 to 147 uVrms against the 120 uVrms aimed for. Stage 2 makes about half of
  the held noise, and the arithmetic in `doc/failures.md` puts 120 uVrms at fs_hot at about 330 uW, over the
  220 uW row.
- The step-dependent end error of the settle bench (own limit 0.25 mV) reaches −0.73 to −0.86 mV at ff and sf,
  85 C, 1.62 V, outside the CI corners (`doc/crossings.md`). A rising 0.5 V step then ends 0.17% short at
  those corners.

The model predicts the settling time within 12.5% at every corner, against its 15% limit, but not within the 5%
aimed for at ss_hot and fs_hot.
