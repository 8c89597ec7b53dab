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
convert, and must reconnect it during φ1, at least 1 us before clk falls, from a voltage inside the output range
of 0.65 V to 1.15 V.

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

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole filter at the typical
corner, and prints its corner frequency and 1 kHz gain. The second passes the tests.

    make filter
    make test

`make test` runs the Python tests and then `signoff run signoff/sc_filter.toml`, which runs every bench at every
corner and holds each figure to its limit. The sign-off command `signoff` is a required tool. Only a run whose
last line is SIGNOFF PASS is signed off. Rows that are not met yet stand in `signoff/pending`, which `.ci/run`
prints. `make sizing` prints the op-amp's sizing from the settling-time solver.

Required tools: `signoff`, ngspice 45 with the d_cosim code model and Icarus Verilog 13 (ivlng), the SKY130 PDK
under `PDK_ROOT`, GNU make, patch and Python 3.11 with venv. The Makefile installs numpy, scipy and pytest into
`build/venv`.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level `sc_filter.spice` |
| `rtl/` | the mode controller |
| `benches/` | ngspice decks, and `sample_gain.py`, which fits the tone benches' samples |
| `design/` | the settling-time solver and the op-amp sizing table it generates |
| `signoff/` | the sign-off configuration, the locked rows and the pending list |
| `tests/` | Python tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review and the log of design failures |
