* Whole biquad with the controller's co-simulation model, supply and clock
.include ../ip/sc_biquad.spice
.include top_clock.inc
