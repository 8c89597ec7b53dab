# Long tone and the model's distortion

The filter's distortion at 1 kHz comes from charge at the summing node that changes with the signal. Each
period, vg receives C1's sample and exchanges charge with C2, C3 and Cv, and a few microvolts' worth of charge
(referred to out through C2 + C3) arrives from the switches as well. That charge depends on the level that
out holds in phase 1 and on how fast the input moves while C1 samples it. The behavioural model
(`model/sc_filter.py`) takes both dependences from one period of the transistor filter at each corner, and
predicts the THD of a 0.6 Vpp tone within 1.5 dB of a 2000-sample transistor tone at ss_hot and within
0.6 dB at tt, both with the op-amp as it was before its noise work and with the op-amp resized for noise (last
section).

## Long transistor tone

`make long-tone` runs `benches/long_tone.sp` at ss_hot and tt with
`signoff sim benches/crossings.toml long_tone --corner ss_hot,tt --samples 0 -j 2`. The deck is the whole
filter of `benches/tone.sp` with a 1 kHz tone of 0.6 Vpp about 0.9 V from the 1 kΩ source, and the SAR
reconnecting from 0.65 V 2 us before clk falls. `benches/long_tone.py` reads out at the end of phase 2 with
`benches/sample_gain.py`, takes the 2000 samples after 0.5 ms of start-up (20 periods of the tone), and
prints sample_gain's gain, THD (every harmonic below Nyquist) and DC error together with the second to fifth
harmonics.

The summing node floats between phases, so every Newton step's current residual stays on it as charge. With
ngspice's default reltol of 1e-3 that charge moves the samples by tens of microvolts, which is the size of
the distortion itself, so the deck runs at reltol=1e-5. A steady-state deck at ss_hot (a DC input, 40
periods, not kept) shows the effect on out − vin:

| reltol | 0.9 V | 1.15 V | Sample to sample at 1.15 V |
|---|---|---|---|
| 1e-3 (default) | 900 uV | 1044 uV | ±25 uV |
| 1e-4 | 894 uV | 952 uV | under 1 uV |
| 1e-5 | 892.2 uV | 889 uV | under 1 uV |
| 1e-6 | 890.8 uV | 888 uV | under 1 uV |

The results at reltol=1e-5 come from commit 8de315d, one corner at a time, with
`signoff sim benches/crossings.toml long_tone --corner CORNER --samples 0`. The default-reltol run is
`make long-tone` at commit c6ce392, whose deck differs only in the reltol line.

| Corner | reltol | THD | HD2 | HD3 | HD4 | HD5 | Gain | DC error | Non-harmonic floor | CPU time |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 1e-5 | -90.75 dBc | -93.88 dBc | -93.87 dBc | -115.91 dBc | -108.25 dBc | 0.99484 | 0.884 mV | -127.8 dBc | 120 min |
| tt | 1e-5 | -96.87 dBc | -99.92 dBc | -100.46 dBc | -110.14 dBc | -117.06 dBc | 0.99488 | 0.816 mV | -128.6 dBc | 119 min |
| ss_hot | 1e-3 | -80.99 dBc | -83.13 dBc | -89.09 dBc | -99.74 dBc | -100.33 dBc | 0.99502 | 0.924 mV | -81.6 dBc | 40 min |
| tt | 1e-3 | -92.98 dBc | -103.80 dBc | -104.09 dBc | -97.92 dBc | -103.19 dBc | 0.99490 | 0.822 mV | -103.9 dBc | 40 min |

The non-harmonic floor is the power of every bin that holds neither DC nor a harmonic, against the
fundamental. At the default reltol it is as large as the distortion at ss_hot, and the harmonics above the
third are that floor. The CI tone (`benches/tone.sp`, 200 samples of 0.5 Vpp) runs at the default reltol.
At ss_hot it gave -81.3 dBc in the CI run of commit 546ba38, and the same deck with reltol=1e-5 added gives
-92.2 dBc at commit 2a67e5c (13 CPU minutes, deck not kept), with the same netlists.

## Charge per period

`benches/model/period_charge.sp` runs the filter in normal mode (clock generator, network, op-amp, bias, test
mux, the SAR as in the tone) from a preset output for three periods, with the input ramping at ±1885 V/s (the
largest slope of the tone) through each of 0.6, 0.75, 0.9, 1.05 and 1.2 V as clk falls at 30 us. The charge
balance of the third period, from out, vg and Cv's top plate at the ends of phase 2, gives the charge Q that
reached vg. The mean of the rising and falling cases is the charge of a still input at the held level between
them. Their difference over the two slopes, less the part that the held levels' own difference explains, is
the charge per volt a second of input slope. Cv's top plate, read in phase 2, is vg at the end of phase 1.

At ss_hot (commit 2a67e5c, the model bench with the clock generator among its cells):

| Level | Still charge | vg at the end of phase 1 | Charge per slope |
|---|---|---|---|
| 0.60 V | -253.8 uV | -497.8 uV | 21.8 ns |
| 0.75 V | -258.0 uV | -498.6 uV | 24.5 ns |
| 0.90 V | -260.8 uV | -491.5 uV | 27.1 ns |
| 1.05 V | -260.6 uV | -465.1 uV | 25.4 ns |
| 1.20 V | -255.0 uV | -406.6 uV | 23.8 ns |

The constant part of the still charge is the switches' channel charge, which only offsets out. Its change with
the level, and the changes of the other two columns, are the distortion. Short decks at ss_hot (not kept)
split them as follows.

- The SAR's reconnection from 0.65 V pulls vg to -0.24 V when out holds 1.2 V. The off S4 and S7 then carry
  8.4 aC more each in phase 1, and the still charge rises by 4.3 uV at 1.2 V. At 0.9 V and below the
  reconnection changes it by under 0.3 uV.
- The op-amp slews back from that reconnection and is still settling when S8 opens, so vg at the end of phase
  1 rises by 91 uV from 0.6 V to 1.2 V. Cv carries that level into the next period, which reaches out through
  Cv/(C2 + C3) (1 − z⁻¹)/(1 − p z⁻¹).
- Without the reconnection, the still charge still falls by 7.4 uV from 0.6 V to 0.9 V and rises by 0.7 uV
  to 1.2 V. S1 eight times wider with a 1 Ω source takes 1.5 uV off the first figure, since S2's channel
  charge splits through the input path as S2 opens. An S6 eight times wider makes it larger (10.4 uV), so the
  output switch's resistance is not the cause. S7's current in phase 1, while S5a resets C3 and drags C3's top
  plate to -0.2 V, grows from 3.7 aC at 0.6 V to 14 aC at 0.9 V (about 2 uV). The rest is not split further.
- A step of ±40 mV between the sample and the held level with a still input moves the charge by under
  0.7 uV, but the same step made by a moving input moves it by 42 to 52 uV. Most of that is the delay from
  clk's fall to S2 opening and the input's RC through S1 and the source, a phase shift. Its change with the
  level (5.3 ns from 0.6 V to 0.9 V) makes the third harmonic. It is S1's resistance, which is highest in
  mid-range where both of its devices are weakly on. With S1 eight times wider and a 1 Ω source, the slope's
  charge changes by 0.1 uV from 0.6 V to 0.9 V instead of 9.2 uV.

## Model against the transistors

The model's tone is 4096 samples of 0.6 Vpp at 1000.98 Hz (41 periods) with harmonics 2 to 9, the transistors'
is the long tone above. The model bench ran through `signoff sim` with the clock generator added to its cells
(a scratch configuration at the time, since listed in `signoff/sc_filter.toml`).

| Corner | Transistors | Model before | Model | Model HD2 | Model HD3 |
|---|---|---|---|---|---|
| ss_hot | -90.75 dBc | -102.66 dBc | -89.33 dBc | -92.54 dBc | -92.31 dBc |
| tt | -96.87 dBc | -109.30 dBc | -97.41 dBc | -98.60 dBc | -104.52 dBc |
| ss_cold | not run | -105.61 dBc | -83.13 dBc | -86.82 dBc | -85.83 dBc |
| ff_cold | not run | -117.11 dBc | -97.67 dBc | -97.71 dBc | -122.62 dBc |
| fs_hot | not run | -105.69 dBc | -90.61 dBc | -91.18 dBc | -99.98 dBc |

"Model before" is commit c63bacd, which took a loss per volt of rising step from the settle bench. The model
bench's CPU time per corner (user and system, one run each) went from 7.5 to 8.9 s to 56 to 59 s, almost all of
it the period deck's ten runs at reltol=1e-5.

## With the op-amp resized for noise

The op-amp was then resized for noise and redrawn (larger stages 1 and 2 with their Miller capacitors, filtered
bias lines). `make long-tone` ran on it at commit f2a274b, whose circuits and long-tone deck are those of the
later commits, and the model bench at commit bc77510 (`signoff sim signoff/sc_filter.toml model --corner
CORNER`), which gives the same figures as the CI run of that commit.

| Corner | Transistors | HD2 | HD3 | Model | Model HD2 | Model HD3 |
|---|---|---|---|---|---|---|
| ss_hot | -92.54 dBc | -96.71 dBc | -95.05 dBc | -91.12 dBc | -95.05 dBc | -93.61 dBc |
| tt | -96.80 dBc | -98.93 dBc | -101.69 dBc | -96.88 dBc | -98.31 dBc | -103.18 dBc |

The model is within 1.4 dB at ss_hot and 0.1 dB at tt. Its worst corner is ss_cold at -85.4 dBc, where no long
tone was run. Each long-tone run took about 140 minutes on one core, beside other work.
