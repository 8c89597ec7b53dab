* Whole biquad, 5 kHz and 20 kHz tones of 0.25 Vpp together, gains against the ideal biquad
.param tone_hz=5k tone_amplitude=0.125
.include whole_biquad.inc

* second tone in series behind the same 1 kOhm source
vsecond vin_pair vin sin(0 0.125 20k)
xdut vin_pair vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_biquad

.include tone_record.inc
.tran 50n 0.7m
.end
