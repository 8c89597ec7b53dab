* Second-order SC low-pass filter and SAR driver, top level
* The deck defines the model mode_control_rtl (d_cosim running build/rtl/mode_control.vvp in Icarus).
.subckt sc_biquad vin vrefl vrefh clk test_en mode_in out test_pin vdd vss

* mode controller, RTL in Icarus
aclk_in [clk test_en mode_in] [clk_d test_en_d mode_in_d] logic_in
actl [clk_d test_en_d mode_in_d] [hold_d ref_en_d ref_sel_d mux_en_d] mode_control_rtl
actl_out [hold_d ref_en_d ref_sel_d mux_en_d] [hold_a ref_en_a ref_sel_a mux_en_a] logic_out
* A single threshold, because an edge through the unknown state reaches Icarus as two rising edges.
.model logic_in adc_bridge in_low=0.8 in_high=0.8
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* controller output buffers, kit cells at transistor level
xbuf_hold hold_a vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbuf_ref_en ref_en_a vss vss vdd vdd ref_en sky130_fd_sc_hd__buf_2
xbuf_ref_sel ref_sel_a vss vss vdd vdd ref_sel sky130_fd_sc_hd__buf_2
xbuf_mux_en mux_en_a vss vss vdd vdd mux_en sky130_fd_sc_hd__buf_2

* analog blocks
xclock clk hold ref_en ref_sel mux_en p1 p1e p2 p2b p2e sel_in sel_in_b sel_l sel_l_b sel_h sel_h_b mux_on vdd vss clock_gen
xnetwork vin vrefl vrefh vga v1 vgb out p1 p1e p2 p2b p2e sel_in sel_in_b sel_l sel_l_b sel_h sel_h_b vdd vss sc_biquad_network
xampa vga vss v1 ibias vdd vss opamp $ integrator A
xampb vgb vss out ibias2 vdd vss opamp $ integrator B, the output
xbias ibias ibias2 vdd vss bias $ one 5 uA leg each
xmux out test_pin mux_on vdd vss test_mux

* wire loads
cw_mode1 hold vss 5f
cw_mode2 ref_en vss 5f
cw_mode3 ref_sel vss 5f
cw_mode4 mux_en vss 5f
cw_ibias ibias vss 10f
cw_ibias2 ibias2 vss 10f

.ends
