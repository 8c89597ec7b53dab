* Whole filter in buffer mode, loaded serially with a converting SAR, test pin against out
.include whole_filter.inc

xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
.include buffer_mode.inc
.end
