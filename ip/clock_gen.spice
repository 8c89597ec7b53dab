* Two-phase non-overlapping clock with early phases and re-timed mode lines

.subckt clock_gen clk hold ref_en ref_sel mux_en p1 p1e p2 p2b p2e sel_in sel_in_b sel_l sel_l_b sel_h sel_h_b mux_on vdd vss

* Short pmos are standard Vt, because a minimum-length lvt pfet leaks 0.3 to 0.55 uA when off at ff and fs,
* 85 C, and half of them are off at any time. The long delay pmos stay lvt, where the leakage is a few nA.

* rising-edge master-slave flip-flop with clocked keepers
* It is defined inside clock_gen to keep it private to this block.
.subckt clock_gen_dff d q qn ck ckn vdd vss

* master, open while ck is low
xmaster_tn d ckn master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_tp d ck master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_in master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_ip master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_kp1 master_kp master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_kp2 master ckn master_kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_kn2 master ck master_kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_kn1 master_kn master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* slave, open while ck is high
xslave_tn master_n ck slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_tp master_n ckn slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_in slave_n slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_ip slave_n slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_kp1 slave_kp slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_kp2 slave ck slave_kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_kn2 slave ckn slave_kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_kn1 slave_kn slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* outputs
xqn_n qn slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xqn_p qn slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xq_n q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, drives one gate or the mux line
xq_p q qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 15 fF edge near 1 ns

* wire loads
cmaster master vss 1f
cmaster_n master_n vss 1f
cslave slave vss 1f
cslave_n slave_n vss 1f
cqn qn vss 1f
cq q vss 2f
.ends clock_gen_dff

* clock input
xclk_in_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ drives 4 flops and the phase-1 gate
xclk_in_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches the nmos pull-down
xclk_buf_n clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ drives 4 flops and the phase-2 gate
xclk_buf_p clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches the nmos pull-down

* mode re-timing on the rising clk edge
xhold_ff hold hold_r hold_rn clk_p clk_n vdd vss clock_gen_dff
xref_en_ff ref_en ref_en_r ref_en_rn clk_p clk_n vdd vss clock_gen_dff
xref_sel_ff ref_sel ref_sel_r ref_sel_rn clk_p clk_n vdd vss clock_gen_dff
xmux_ff mux_en mux_on mux_off clk_p clk_n vdd vss clock_gen_dff

* phase-1 start gate
* NOR of clk_n and the late p2. Its slow pull-up into the MIM cap is the non-overlap time.
* The long pmos sits at the supply end, so that its stack node does not kick p2 at each clk edge during hold.
xstart1_na start1 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ ends phase 1 within a few ns of clk falling
xstart1_nb start1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstart1_pa start1_top p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, a few uA into the cap
xstart1_pb start1 clk_n start1_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xcap_start1 start1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=5 $ 60 fF, about 15 ns of non-overlap at tt

* phase-2 start gate, also held low by the re-timed hold
* Hold changes just after clk rises, when clk_p already holds start2 low, so neither edge of hold can cut or add a phase-2 pulse.
xstart2_na start2 clk_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ ends phase 2 within a few ns of clk rising
xstart2_nb start2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstart2_nc start2 hold_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstart2_pa start2_top p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, a few uA into the cap
xstart2_pb start2_mid hold_r start2_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstart2_pc start2 clk_p start2_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xcap_start2 start2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=5 $ 60 fF, about 15 ns of non-overlap at tt

* early phase 1
xstart1_in start1_n start1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstart1_ip start1_n start1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp1e_n p1e start1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp1e_p p1e start1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 55 fF with the delay stage, edge near 1 ns

* phase-1 delay
xslow1_n slow1_n p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, sets the lead on rising edges
xslow1_p slow1_n p1e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, sets the lead on falling edges
xcap_slow1 slow1_n vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, about 15 ns of lead at tt
xlate1_n late1 slow1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlate1_p late1 slow1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* late phase 1
xp1n_n p1_n late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp1n_p p1_n late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp1_n p1 p1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 12 fF load
xp1_p p1 p1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 12 fF load

* input select, vin
xsel_in_na sel_in_b late1 sel_in_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_in_nb sel_in_x ref_en_rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_in_pa sel_in_b late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_in_pb sel_in_b ref_en_rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_in_n sel_in sel_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_in_p sel_in sel_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* input select, vrefl
xsel_l_na sel_l_b late1 sel_l_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_l_nb sel_l_x ref_en_r sel_l_y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_l_nc sel_l_y ref_sel_rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_l_pa sel_l_b late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_l_pb sel_l_b ref_en_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_l_pc sel_l_b ref_sel_rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_l_n sel_l sel_l_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_l_p sel_l sel_l_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* input select, vrefh
xsel_h_na sel_h_b late1 sel_h_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_h_nb sel_h_x ref_en_r sel_h_y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_h_nc sel_h_y ref_sel_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_h_pa sel_h_b late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_h_pb sel_h_b ref_en_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_h_pc sel_h_b ref_sel_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_h_n sel_h sel_h_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsel_h_p sel_h sel_h_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* early phase 2
xstart2_in start2_n start2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstart2_ip start2_n start2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp2e_n p2e start2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xp2e_p p2e start2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 55 fF with the delay stage, edge near 1 ns

* phase-2 delay
xslow2_n slow2_n p2e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, sets the lead on rising edges
xslow2_p slow2_n p2e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, sets the lead on falling edges
xcap_slow2 slow2_n vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, about 15 ns of lead at tt
xlate2_n late2 slow2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlate2_p late2 slow2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* late phase 2
xp2b_n p2b late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 16 fF load
xp2b_p p2b late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 16 fF load
xp2_n p2 p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 16 fF load
xp2_p p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 16 fF load

* wire loads
* Every MIM cap has its bottom plate on vss, which shorts the plate parasitic.
cclk_n clk_n vss 5f
cclk_p clk_p vss 5f
cstart1 start1 vss 2f
cstart2 start2 vss 2f
cstart1_n start1_n vss 2f
cstart2_n start2_n vss 2f
cslow1 slow1_n vss 2f
cslow2 slow2_n vss 2f
clate1 late1 vss 3f
clate2 late2 vss 2f
cp1_n p1_n vss 2f
chold_r hold_r vss 2f
cref_en_r ref_en_r vss 3f
cref_en_rn ref_en_rn vss 2f
cref_sel_r ref_sel_r vss 2f
cref_sel_rn ref_sel_rn vss 2f
.ends clock_gen
