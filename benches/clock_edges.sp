* Clock generator edge order, hold gating and mode re-timing
.include ../ip/clock_gen.spice

.param period=10u edge0=5u
.csparam period={period}
.csparam edge0={edge0}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vmeter vdd vdd_clock 0

* clock, rising edge k crosses 50% at edge0 + k*period
vclk clk_source 0 pulse(0 {vdd} {edge0-0.5n} 1n 1n {period/2-1n} {period})
rclk clk_source clk 50

* controller outputs, changed 3 ns either side of a rising clk edge or mid-phase
vhold hold_source 0 pwl(0 0
+ {edge0+2*period-3n} 0 {edge0+2*period-2n} {vdd} {edge0+4*period+3n} {vdd} {edge0+4*period+4n} 0
+ {edge0+7.25*period} 0 {edge0+7.25*period+1n} {vdd} {edge0+9.75*period} {vdd} {edge0+9.75*period+1n} 0)
vref_en ref_en_source 0 pwl(0 0
+ {edge0+1.25*period} 0 {edge0+1.25*period+1n} {vdd} {edge0+8.6*period} {vdd} {edge0+8.6*period+1n} 0)
vref_sel ref_sel_source 0 pwl(0 0
+ {edge0+3*period+3n} 0 {edge0+3*period+4n} {vdd} {edge0+7*period-3n} {vdd} {edge0+7*period-2n} 0
+ {edge0+10*period-3n} 0 {edge0+10*period-2n} {vdd})
vmux_en mux_en_source 0 pwl(0 0
+ {edge0+period+3n} 0 {edge0+period+4n} {vdd} {edge0+4*period-3n} {vdd} {edge0+4*period-2n} 0
+ {edge0+5.7*period} 0 {edge0+5.7*period+1n} {vdd} {edge0+9.1*period} {vdd} {edge0+9.1*period+1n} 0)
xbhold hold_source 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbref_en ref_en_source 0 0 vdd vdd ref_en sky130_fd_sc_hd__buf_2
xbref_sel ref_sel_source 0 0 vdd vdd ref_sel sky130_fd_sc_hd__buf_2
xbmux_en mux_en_source 0 0 vdd vdd mux_en sky130_fd_sc_hd__buf_2

xclock clk hold ref_en ref_sel mux_en p1 p1e p2 p2b p2e sel_in sel_in_b sel_l sel_l_b sel_h sel_h_b mux_on vdd_clock 0 clock_gen

* next-stage gates at 10 fF/um2, plus 10 fF of wire each
cp1 p1 0 12f
cp1e p1e 0 18f
cp2 p2 0 16f
cp2b p2b 0 16f
cp2e p2e 0 13f
csel_in sel_in 0 13f
csel_in_b sel_in_b 0 16f
csel_l sel_l 0 13f
csel_l_b sel_l_b 0 16f
csel_h sel_h 0 13f
csel_h_b sel_h_b 0 16f
cmux_on mux_on 0 14f

* Gear integration, since the trapezoidal rule rings on these fast edges at a 10 ns step.
.option method=gear
.tran 10n 126u

.control
save v(p1) v(p1e) v(p2) v(p2b) v(p2e) v(sel_in) v(sel_in_b) v(sel_l) v(sel_l_b) v(sel_h) v(sel_h_b) v(mux_on) i(vmeter)
run

* levels, inverse lines as active-high, and the two phase families
let half = supply/2
let settled = supply/100
define larger(a,b) (a+b+abs(a-b))/2
define smaller(a,b) (a+b-abs(a-b))/2
let p2b_on = supply-v(p2b)
let sel_in_on = supply-v(sel_in_b)
let sel_l_on = supply-v(sel_l_b)
let sel_h_on = supply-v(sel_h_b)
let sel_in_any = larger(v(sel_in),sel_in_on)
let sel_l_any = larger(v(sel_l),sel_l_on)
let sel_h_any = larger(v(sel_h),sel_h_on)
let phase1 = larger(larger(v(p1e),v(p1)),larger(sel_in_any,larger(sel_l_any,sel_h_any)))
let phase2 = larger(larger(v(p2e),v(p2)),p2b_on)

* The first period is left out, since the flops hold no mode before its rising edge.
* Input that S1 should select in each period, 0 for vin, 1 for vrefl, 2 for vrefh
compose expected values 0 0 1 1 2 2 2 1 1 0 0 0
let lead = 1
let lead_most = 0
let gap = 1
let gap_most = 0
let width = 1
let select_glitch = 0
let checks = 0

* phase 1, each late line against p1e on both edges, and the idle select lines
let phase1_from = edge0+period-1u
let k = 1
while k le 11
  let wanted = expected[k]
  if wanted eq 0
    let chosen = v(sel_in)
    let chosen_on = sel_in_on
    let idle = larger(sel_l_any,sel_h_any)
  end
  if wanted eq 1
    let chosen = v(sel_l)
    let chosen_on = sel_l_on
    let idle = larger(sel_in_any,sel_h_any)
  end
  if wanted eq 2
    let chosen = v(sel_h)
    let chosen_on = sel_h_on
    let idle = larger(sel_in_any,sel_l_any)
  end
  meas tran t_early when v(p1e)=half rise=k td=phase1_from
  let search_from = t_early-1u
  meas tran lag trig v(p1e) val=half rise=k td=phase1_from targ v(p1) val=half rise=1 td=search_from
  let lead = smaller(lead,lag)
  let lead_most = larger(lead_most,lag)
  meas tran lag trig v(p1e) val=half rise=k td=phase1_from targ chosen val=half rise=1 td=search_from
  let lead = smaller(lead,lag)
  let lead_most = larger(lead_most,lag)
  meas tran lag trig v(p1e) val=half rise=k td=phase1_from targ chosen_on val=half rise=1 td=search_from
  let lead = smaller(lead,lag)
  let lead_most = larger(lead_most,lag)
  meas tran t_early when v(p1e)=half fall=k td=phase1_from
  let search_from = t_early-1u
  meas tran lag trig v(p1e) val=half fall=k td=phase1_from targ v(p1) val=half fall=1 td=search_from
  let lead = smaller(lead,lag)
  let lead_most = larger(lead_most,lag)
  meas tran lag trig v(p1e) val=half fall=k td=phase1_from targ chosen val=half fall=1 td=search_from
  let lead = smaller(lead,lag)
  let lead_most = larger(lead_most,lag)
  meas tran lag trig v(p1e) val=half fall=k td=phase1_from targ chosen_on val=half fall=1 td=search_from
  let lead = smaller(lead,lag)
  let lead_most = larger(lead_most,lag)
  let starts = edge0+k*period
  let ends = starts+period
  meas tran peak max idle from=starts to=ends
  let select_glitch = larger(select_glitch,peak)
  let checks = checks+6
  let k = k+1
end

* phase 2, both late lines against p2e, pulse widths and the gaps to phase 1
* Hold leaves 7 phase-2 pulses after the first falling edge.
let phase2_from = edge0+period/2-1u
let j = 1
while j le 7
  meas tran t_early when v(p2e)=half rise=j td=phase2_from
  let search_from = t_early-1u
  meas tran lag trig v(p2e) val=half rise=j td=phase2_from targ v(p2) val=half rise=1 td=search_from
  let lead = smaller(lead,lag)
  let lead_most = larger(lead_most,lag)
  meas tran lag trig v(p2e) val=half rise=j td=phase2_from targ p2b_on val=half rise=1 td=search_from
  let lead = smaller(lead,lag)
  let lead_most = larger(lead_most,lag)
  meas tran t_early when v(p2e)=half fall=j td=phase2_from
  let search_from = t_early-1u
  meas tran lag trig v(p2e) val=half fall=j td=phase2_from targ v(p2) val=half fall=1 td=search_from
  let lead = smaller(lead,lag)
  let lead_most = larger(lead_most,lag)
  meas tran lag trig v(p2e) val=half fall=j td=phase2_from targ p2b_on val=half fall=1 td=search_from
  let lead = smaller(lead,lag)
  let lead_most = larger(lead_most,lag)
  meas tran span trig v(p2e) val=half rise=j td=phase2_from targ v(p2e) val=half fall=j td=phase2_from
  let width = smaller(width,span)
  meas tran span trig v(p2) val=half rise=j td=phase2_from targ v(p2) val=half fall=j td=phase2_from
  let width = smaller(width,span)
  meas tran t_two when phase2=half rise=j td=phase2_from
  let search_from = t_two-1u
  meas tran lag trig phase1 val=half fall=1 td=search_from targ phase2 val=half rise=j td=phase2_from
  let gap = smaller(gap,lag)
  let gap_most = larger(gap_most,lag)
  meas tran t_two when phase2=half fall=j td=phase2_from
  let search_from = t_two-1u
  meas tran lag trig phase2 val=half fall=j td=phase2_from targ phase1 val=half rise=1 td=search_from
  let gap = smaller(gap,lag)
  let gap_most = larger(gap_most,lag)
  let checks = checks+8
  let j = j+1
end

* hold, from the end of the last phase-2 fall to the end of the clk-high half after release
let entered = edge0+2*period
meas tran t_held when phase2=settled fall=1 td=entered
let released = edge0+5.5*period
meas tran peak max phase2 from=t_held to=released
let hold_glitch = peak
let entered = edge0+8*period
meas tran t_held when phase2=settled fall=1 td=entered
let released = edge0+10.5*period
meas tran peak max phase2 from=t_held to=released
let hold_glitch = larger(hold_glitch,peak)

* mux_on against the rising clk edge that should take each change of mux_en
let changed = edge0+period+3n
let taken = edge0+2*period
meas tran lag trig at=taken targ v(mux_on) val=half rise=1 td=changed
let mux_first = lag
let mux_last = lag
let changed = edge0+4*period-3n
let taken = edge0+4*period
meas tran lag trig at=taken targ v(mux_on) val=half fall=1 td=changed
let mux_first = smaller(mux_first,lag)
let mux_last = larger(mux_last,lag)
let changed = edge0+5.7*period
let taken = edge0+6*period
meas tran lag trig at=taken targ v(mux_on) val=half rise=1 td=changed
let mux_first = smaller(mux_first,lag)
let mux_last = larger(mux_last,lag)
let changed = edge0+9.1*period
let taken = edge0+10*period
meas tran lag trig at=taken targ v(mux_on) val=half fall=1 td=changed
let mux_first = smaller(mux_first,lag)
let mux_last = larger(mux_last,lag)

* supply current over three periods of normal operation
let starts = edge0+5*period
let ends = edge0+8*period
meas tran idd avg i(vmeter) from=starts to=ends

if checks ne 122
  echo "Error: $&checks edge checks ran, not 122"
end
let lead_ns = lead*1e9
let lead_max_ns = lead_most*1e9
let nonoverlap_ns = gap*1e9
let nonoverlap_max_ns = gap_most*1e9
let hold_glitch_v = hold_glitch
let select_glitch_v = select_glitch
let p2_width_min_ns = width*1e9
let mux_delay_min_ns = mux_first*1e9
let mux_delay_max_ns = mux_last*1e9
let idd_ua = idd*1e6
echo "lead_ns = $&lead_ns"
echo "lead_max_ns = $&lead_max_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "hold_glitch_v = $&hold_glitch_v"
echo "select_glitch_v = $&select_glitch_v"
echo "p2_width_min_ns = $&p2_width_min_ns"
echo "mux_delay_min_ns = $&mux_delay_min_ns"
echo "mux_delay_max_ns = $&mux_delay_max_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
