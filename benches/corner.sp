* Whole filter, 10 kHz tone, corner frequency from the sampled gain
.param tone_hz=10k tone_amplitude=0.25
.include whole_filter.inc
xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
.include tone_record.inc
.tran 50n 1.3m
.end
