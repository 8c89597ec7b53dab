* Whole filter with the controller's co-simulation model, supply and clock
.include ../ip/sc_filter.spice
.include top_clock.inc
