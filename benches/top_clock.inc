* Controller's co-simulation model, supply and clock of a whole top level
.model mode_control_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mode_control.vvp"]

vdd vdd 0 {vdd}

* clock, 100 kHz, rising edge k at 5 + 10 (k - 1) us
vclk clk_s 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
rclk clk_s clk 50
