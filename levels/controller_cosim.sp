.subckt controller_cosim clk reset_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5
+ din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 sleep a0 a1 a2 a3 wl_en pre_n wr d0 d1 d2
+ d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sae_go clamp iso header_n ready vdd vss

* pins to logic
ainputs [ %vd(clk vss) %vd(reset_n vss) %vd(en vss) %vd(we vss) %vd(addr0 vss) %vd(addr1 vss)
+ %vd(addr2 vss) %vd(addr3 vss) %vd(din0 vss) %vd(din1 vss) %vd(din2 vss) %vd(din3 vss)
+ %vd(din4 vss) %vd(din5 vss) %vd(din6 vss) %vd(din7 vss) %vd(din8 vss) %vd(din9 vss) %vd(din10 vss)
+ %vd(din11 vss) %vd(din12 vss) %vd(din13 vss) %vd(din14 vss) %vd(din15 vss) %vd(sleep vss) ]
+ [ clk_in reset_n_in en_in we_in addr0_in addr1_in addr2_in addr3_in din0_in din1_in din2_in
+ din3_in din4_in din5_in din6_in din7_in din8_in din9_in din10_in din11_in din12_in din13_in
+ din14_in din15_in sleep_in ] pin_to_logic
.model pin_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* controller rtl in icarus
* outputs leave 1.42 ns after the clock edge, above the routed controller's 1.35 ns from the
* rising edge to the access outputs at the flow's slow corner (1.08 v, 125 c, 5% derate). The
* flow bench prints 1.76 ns as its longest, on the clear's release from the falling edge to the
* addresses, which are already zero then.
* every output takes the longest path, so the addresses leave with wl_en rather than ahead of it.
* the model is found in the run folder, where each deck links it before the run, because
* ngspice lower-cases a path given on an element line
* clamp, iso and header_n cross inverted so that they start asleep
acore [ clk_in reset_n_in en_in we_in addr0_in addr1_in addr2_in addr3_in din0_in din1_in din2_in
+ din3_in din4_in din5_in din6_in din7_in din8_in din9_in din10_in din11_in din12_in din13_in
+ din14_in din15_in sleep_in ]
+ [ a0_out a1_out a2_out a3_out wl_en_out pre_n_out wr_out d0_out d1_out d2_out d3_out d4_out d5_out
+ d6_out d7_out d8_out d9_out d10_out d11_out d12_out d13_out d14_out d15_out sae_go_out
+ ~clamp_out ~iso_out ~header_n_out ready_out ] controller_rtl
.model controller_rtl d_cosim simulation="ivlng" sim_args=["controller_cosim.vvp"] delay=1.42n

* logic to pins
aoutputs [ a0_out a1_out a2_out a3_out wl_en_out pre_n_out wr_out d0_out d1_out d2_out d3_out d4_out
+ d5_out d6_out d7_out d8_out d9_out d10_out d11_out d12_out d13_out d14_out d15_out sae_go_out
+ clamp_out iso_out header_n_out ready_out ]
+ [ %vd(a0_ramp vss) %vd(a1_ramp vss) %vd(a2_ramp vss) %vd(a3_ramp vss) %vd(wl_en_ramp vss)
+ %vd(pre_n_ramp vss) %vd(wr_ramp vss) %vd(d0_ramp vss) %vd(d1_ramp vss) %vd(d2_ramp vss)
+ %vd(d3_ramp vss) %vd(d4_ramp vss) %vd(d5_ramp vss) %vd(d6_ramp vss) %vd(d7_ramp vss)
+ %vd(d8_ramp vss) %vd(d9_ramp vss) %vd(d10_ramp vss) %vd(d11_ramp vss) %vd(d12_ramp vss)
+ %vd(d13_ramp vss) %vd(d14_ramp vss) %vd(d15_ramp vss) %vd(sae_go_ramp vss) %vd(clamp_ramp vss)
+ %vd(iso_ramp vss) %vd(header_n_ramp vss) %vd(ready_ramp vss) ] logic_to_pin
.model logic_to_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output drive
xdrive_a0 a0 a0_ramp vdd vss sg13g2_buf_2
xdrive_a1 a1 a1_ramp vdd vss sg13g2_buf_2
xdrive_a2 a2 a2_ramp vdd vss sg13g2_buf_2
xdrive_a3 a3 a3_ramp vdd vss sg13g2_buf_2
xdrive_wl_en wl_en wl_en_ramp vdd vss sg13g2_buf_2
xdrive_pre_n pre_n pre_n_ramp vdd vss sg13g2_buf_2
xdrive_wr wr wr_ramp vdd vss sg13g2_buf_2
xdrive_d0 d0 d0_ramp vdd vss sg13g2_buf_2
xdrive_d1 d1 d1_ramp vdd vss sg13g2_buf_2
xdrive_d2 d2 d2_ramp vdd vss sg13g2_buf_2
xdrive_d3 d3 d3_ramp vdd vss sg13g2_buf_2
xdrive_d4 d4 d4_ramp vdd vss sg13g2_buf_2
xdrive_d5 d5 d5_ramp vdd vss sg13g2_buf_2
xdrive_d6 d6 d6_ramp vdd vss sg13g2_buf_2
xdrive_d7 d7 d7_ramp vdd vss sg13g2_buf_2
xdrive_d8 d8 d8_ramp vdd vss sg13g2_buf_2
xdrive_d9 d9 d9_ramp vdd vss sg13g2_buf_2
xdrive_d10 d10 d10_ramp vdd vss sg13g2_buf_2
xdrive_d11 d11 d11_ramp vdd vss sg13g2_buf_2
xdrive_d12 d12 d12_ramp vdd vss sg13g2_buf_2
xdrive_d13 d13 d13_ramp vdd vss sg13g2_buf_2
xdrive_d14 d14 d14_ramp vdd vss sg13g2_buf_2
xdrive_d15 d15 d15_ramp vdd vss sg13g2_buf_2
xdrive_sae_go sae_go sae_go_ramp vdd vss sg13g2_buf_2
xdrive_clamp clamp clamp_ramp vdd vss sg13g2_buf_2
xdrive_iso iso iso_ramp vdd vss sg13g2_buf_2
xdrive_header_n header_n header_n_ramp vdd vss sg13g2_buf_2
xdrive_ready ready ready_ramp vdd vss sg13g2_buf_2
.ends
