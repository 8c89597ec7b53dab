* Whole filter, 1 kHz tone of 0.6 Vpp over 2000 samples after 0.5 ms of start-up
.param tone_hz=1k tone_amplitude=0.3

* The summing node floats between phases, so every Newton step's current residual stays on it as charge. At the
* default reltol that charge moves a sample by up to 0.15 mV at ss_hot, so the run takes reltol=1e-5, which moves
* a steady sample by under 2 uV against 1e-6.
.options reltol=1e-5

.include whole_filter.inc
xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
.include tone_record.inc
.tran 50n 20.51m
.end
