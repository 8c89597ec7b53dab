* Whole filter, 1 kHz tone of 0.6 Vpp over 2000 samples after 0.5 ms of start-up
.include whole_filter.inc

* tone, 0.6 Vpp about 0.9 V, through the 1 kOhm source
vvin vin_s 0 sin(0.9 0.3 1k)
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* test mode off: normal mode
vtest test_en_s 0 0
rtest test_en_s test_en 1k
vmode mode_in_s 0 0
rmode mode_in_s mode_in 1k

xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_filter
cpin test_pin 0 100p

* SAR, reconnecting from 0.65 V, the far end of the output range
.include sar_converting.inc
vstart start 0 0.65

* The summing node floats between phases, so every Newton step's current residual stays on it as charge. At the
* default reltol that charge moves a sample by up to 0.15 mV at ss_hot, so the run takes reltol=1e-5, which moves
* a steady sample by under 2 uV against 1e-6.
.options reltol=1e-5

.save v(out)
.tran 50n 20.51m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(out)
.endc
.end
