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
high R and C), ff at 1.98 V and −40 C (low R and C), and fs at 1.62 V and 85 C. The op-amp core is simulated
from its extracted layout and the other blocks from their schematics with estimated wire loads. The SAR's
10 pF is on out and the tester's 100 pF on the test pin. Figures are from the CI run of commit 359ee5c, and the table was printed from its
`spec/values.csv` by `doc/plot_datasheet.py --table`. Typical is tt.

| Parameter | Conditions | Least | Typical | Greatest | Unit | Limit |
|---|---|---|---|---|---|---|
| Settling to 0.05%, 0.5 V step | 10 pF, integrate phase | 1.129 | 1.495 | 1.985 | us | at most 2.5 |
| Settling, 40 mismatch runs | ss_hot | 1.901 |  | 2.082 | us | at most 2.5 |
| Open-loop DC gain | out 0.65 V to 1.15 V, least | 114.7 | 117.9 | 120.1 | dB | at least 80 |
| Phase margin | unity gain, 10 pF | 62.18 | 63.83 | 67.19 | deg | at least 55 |
| Phase margin with the test pin | unity gain, 10 pF, 100 pF pin | 61.81 | 63.47 | 66.86 | deg | at least 55 |
| Gain margin | unity gain, 10 pF | 7.37 | 8.044 | 8.627 | dB | at least 6 |
| Gain margin with the test pin | unity gain, 10 pF, 100 pF pin | 7.516 | 8.179 | 8.755 | dB | at least 6 |
| Op-amp headroom over vdsat, least | out 0.65 V and 1.15 V | 119.5 | 247.8 | 356 | mV | at least 50 |
| Input offset, mean and 3 sigma | ss_hot, 40 runs | -2.295 |  | 2.982 | mV | -10 to 10 |
| Bias start-up | 10 us supply ramp | 10.33 | 10.49 | 10.55 | us | at most 20 |
| Op-amp start-up, supply current within 1% | 10 us supply ramp | 12.73 | 14.21 | 16.32 | us | at most 20 |
| Corner frequency | from the 10 kHz tone's gain | 9.958 | 9.958 | 9.958 | kHz | 9.6 to 10.4 |
| 1 kHz gain against ideal | 0.5 Vpp | 0.004465 | 0.008878 | 0.01094 | % | -1 to 1 |
| THD of the 1 kHz tone | 0.5 Vpp, 200 samples | -95.01 | -91.22 | -83.45 | dBc | at most -66 |
| Output DC level against input | 0.9 V input | 0.5223 | 0.679 | 0.8383 | mV | -5 to 5 |
| Output DC level, mean and 3 sigma | ss_hot, 40 runs, 0.9 V input | -5.059 |  | 6.307 | mV | -20 to 20 |
| Test pin against out | buffer mode, 100 pF, SAR converting | -0.261 | -0.237 | -0.163 | mV | -1 to 1 |
| Held output walk | 40 periods, SAR back from either end | 0.07 | 0.174 | 0.224 | mV | at most 1 |
| SAR reconnection kick | from the far end of the range | 0.003 | 0.006 | 0.007 | mV | at most 1 |
| Supply power | filtering | 213.7 | 213.7 | 213.7 | uW | at most 220 |
| Clock generator current | normal operation | 0.1028 | 0.1276 | 0.2483 | uA | at most 1 |
| Model against transistors, settling | same corner | -10.6 | -5.244 | -3.457 | % | -15 to 15 |
| THD from the model | 0.6 Vpp, 4096 samples | -96.78 | -96.57 | -85.62 | dBc | at most -66 |
| Output noise estimate | .noise plus kT/C | 109.2 | 131.8 | 146.2 | uV | at most 120 |

The model's row compares its predicted settling time with the transistors' at the same corner. The model's
THD and the noise estimate are stretch figures, not limits. The model's THD counts the op-amp's finite gain
over the output range, each period's slewing and settling, and the charge that the summing node gains or loses
each period against the held level and the step, taken from one period of the transistor filter at five levels
at the same corner. The noise is an estimate from .noise in each phase plus the kT/C of C1 and C3, because
ngspice has no periodic noise analysis.

The output's DC level is vin plus twice the op-amp's offset plus the switches' charge, because C1 and C3 are
both referenced to VSS. On the nominal die it is 0.51 to 0.84 mV above the input, and over the 40 mismatch runs
at ss_hot its mean plus and minus three sigma spans −5.06 to +6.31 mV.

## Plots

The plots are drawn by `doc/plot_datasheet.py` (`make datasheet-plots`), and each names its run.

The rising step into 10 pF at the five corners, and its error against the 0.05% band (250 uV):

![settling](datasheet_settling.png)

The gain of the samples against the ideal filter at typical, from `make response` at commit 6629d84, on the
op-amp's first revision (the gain is set by the capacitor ratios, and `make response` was not run again):

![response](datasheet_response.png)

The spectrum of a 1 kHz tone at ss_hot, from the transistors (200 samples) and from the model (4096 samples):

![spectrum](datasheet_spectrum.png)

Settling over the 40 mismatch runs at ss_hot:

![mismatch](datasheet_mismatch.png)

## Layout

The op-amp core is drawn (32,863 um², 2,625 fF of extracted wiring in `signoff run signoff/opamp.toml` at
commit 2c7600c's tree) with a common-centroid input pair, MIM Miller capacitors, the class-AB stage's coupling
capacitor and gate resistor, the power-on bypass, the bias-line filters' poly resistors with their NMOS and MIM
capacitors, and guard rings. The MIM capacitors take about half of its area. It passes DRC in KLayout and Magic and LVS in Netgen, and every filter figure
above uses its extraction. The capacitor arrays, switches, clock generator, bias and test mux are not drawn
yet. The controller goes through the stock OpenROAD flow on `sky130_fd_sc_hd` with no routing, DRC or antenna
violation and positive setup and hold slack at the slow and fast corners with a 5% derate.

![op-amp layout](opamp_layout.png)

## Open items

These are not met yet, and stand in `signoff/pending`:

- The output noise estimate is 109 to 146 uVrms against the 120 uVrms aimed for. Stage 2 makes about half of
  the held noise, and the arithmetic in `doc/failures.md` puts 120 uVrms at fs_hot at about 330 uW, over the
  220 uW row.
- The step-dependent end error of the settle bench (own limit 0.25 mV) reaches −0.73 to −0.86 mV at ff and sf,
  85 C, 1.62 V, outside the CI corners (`doc/crossings.md`). A rising 0.5 V step then ends 0.17% short at
  those corners.

The model predicts the settling time within 10.6% at every corner, against its 15% limit, but not within the 5%
aimed for at ss_hot and fs_hot (−10.5% and −10.6%). Only the op-amp core is drawn.
