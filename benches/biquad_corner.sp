* Whole biquad, 10 kHz tone, -3 dB frequency from the sampled gain and phase
.param tone_hz=10k tone_amplitude=0.25
.include whole_biquad.inc
xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_biquad
.include tone_record.inc
.tran 50n 0.5m
.end
