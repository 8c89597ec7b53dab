* Whole biquad, 1 kHz tone, gain against the ideal biquad, distortion and the summing nodes in phase 1
.param tone_hz=1k tone_amplitude=0.25
.include whole_biquad.inc
xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_biquad
.include tone_record.inc
.save v(xdut.vga) v(xdut.vgb)
.tran 50n 1.3m

* summing nodes, after the tone record's run
.control
set wr_singlescale
set wr_vecnames
wrdata summing.txt v(xdut.vga) v(xdut.vgb)
.endc
.end
