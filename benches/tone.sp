* Whole filter, 1 kHz tone, gain against the ideal filter
.param tone_hz=1k tone_amplitude=0.25
.include whole_filter.inc
xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
.include tone_record.inc
.tran 50n 2.5m
.end
