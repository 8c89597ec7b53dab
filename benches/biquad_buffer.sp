* Whole biquad in buffer mode, loaded serially with a converting SAR, test pin against out
.include whole_biquad.inc

xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_biquad
.include buffer_mode.inc
.end
