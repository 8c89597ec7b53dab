* Normal mode on a tone of tone_hz and tone_amplitude, out written for benches/sample_gain.py
* The deck includes the top level with its clock and instantiates it as xdut on these nets.

* tone about 0.9 V, through the 1 kOhm source
vvin vin_s 0 sin(0.9 {tone_amplitude} {tone_hz})
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* test mode off: normal mode
vtest test_en_s 0 0
rtest test_en_s test_en 1k
vmode mode_in_s 0 0
rmode mode_in_s mode_in 1k

cpin test_pin 0 100p

* SAR, reconnecting from 0.65 V, the far end of the output range
.include sar_converting.inc
vstart start 0 0.65

.save v(out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(out)
.endc
