* Whole biquad through its four modes, loaded serially, its output and v1 written for benches/biquad_modes.py
.include whole_biquad.inc

* input steps: 0.75 V, 1.05 V while buffered, 0.7 V while held
vvin vin_s 0 pwl(0 0.75 200.1u 0.75 200.2u 1.05 320.1u 1.05 320.2u 0.7)
rvin vin_s vin 1k
vrefl vrefl 0 0.65
vrefh vrefh 0 1.15

* tester pins, changed on falling clk edges
* buffer (01): test_en up at 152 us, bits at edges 18 and 19, released at 257 us while clk is high
* hold (10): test_en up at 272 us, bits at edges 30 and 31, released at 381 us while clk is low
* step (11): test_en up at 392 us, bits at edges 42 and 43, vrefh from edge 60
vtest test_en_s 0 pwl(0 0 152u 0 152.001u {vdd} 257u {vdd} 257.001u 0 272u 0 272.001u {vdd}
+ 381u {vdd} 381.001u 0 392u 0 392.001u {vdd})
rtest test_en_s test_en 1k
vmode mode_in_s 0 pwl(0 0 180u 0 180.001u {vdd} 190u {vdd} 190.001u 0 290u 0 290.001u {vdd}
+ 300u {vdd} 300.001u 0 410u 0 410.001u {vdd})
rmode mode_in_s mode_in 1k

xdut vin vrefl vrefh clk test_en mode_in out test_pin vdd 0 sc_biquad
csar out 0 10p
cpin test_pin 0 100p
.ic v(test_pin)=0

.save v(out) v(test_pin) v(xdut.v1) v(xdut.sel_h)
.tran 50n 715u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata modes.txt v(out) v(test_pin) v(xdut.v1) v(xdut.sel_h)
.endc
.end
