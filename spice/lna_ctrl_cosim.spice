* kohstep controller, co-simulated

.subckt lna_ctrl_cosim vdd vss clk rst_n test_en step0 step1
+ g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b bias_en buf_en det_en brk step_now0 step_now1

* Buffer the pins
xin_clk     clk     vss vss vdd vdd in_clk     sky130_fd_sc_hd__buf_2
xin_rst_n   rst_n   vss vss vdd vdd in_rst_n   sky130_fd_sc_hd__buf_2
xin_test_en test_en vss vss vdd vdd in_test_en sky130_fd_sc_hd__buf_2
xin_step0   step0   vss vss vdd vdd in_step0   sky130_fd_sc_hd__buf_2
xin_step1   step1   vss vss vdd vdd in_step1   sky130_fd_sc_hd__buf_2

* Convert to logic levels
* Both thresholds sit at mid-supply, so a slow edge never reads as unknown,
* which Icarus would take as an extra clock edge.
ain [in_clk in_rst_n in_test_en in_step0 in_step1]
+ [d_clk d_rst_n d_test_en d_step0 d_step1] ctrl_adc
.model ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50e-12 fall_delay=50e-12

* Run the synthesised netlist in Icarus
actrl [d_clk d_rst_n d_test_en d_step0 d_step1]
+ [d_g_hg d_g_m9 d_g_m18 d_f_hg d_f_m9 d_f_m18 d_byp d_byp_b
+  d_bias_en d_buf_en d_det_en d_brk d_step_now0 d_step_now1] ctrl_logic
* The outputs leave d_cosim 1.1 ns after the netlist makes them. With the
* default 1 ns, the walk of mismatch sample 19 at tt stopped at the bypass
* make with a time step below the time's resolution, and with the
* trapezoidal rule sample 5 did; with 1.1 ns both run through.
.model ctrl_logic d_cosim delay=1.1e-9 simulation="ivlng" sim_args=["$ROOT/build/logic/lna_ctrl.vvp"]

* Convert back to supply levels
aout [d_g_hg d_g_m9 d_g_m18 d_f_hg d_f_m9 d_f_m18 d_byp d_byp_b
+     d_bias_en d_buf_en d_det_en d_brk d_step_now0 d_step_now1]
+ [a_g_hg a_g_m9 a_g_m18 a_f_hg a_f_m9 a_f_m18 a_byp a_byp_b
+  a_bias_en a_buf_en a_det_en a_brk a_step_now0 a_step_now1] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=150e-12 t_fall=150e-12

* Drive the lines through kit buffers
xout_g_hg     a_g_hg     vss vss vdd vdd g_hg      sky130_fd_sc_hd__buf_2
xout_g_m9     a_g_m9     vss vss vdd vdd g_m9      sky130_fd_sc_hd__buf_2
xout_g_m18    a_g_m18    vss vss vdd vdd g_m18     sky130_fd_sc_hd__buf_2
xout_f_hg     a_f_hg     vss vss vdd vdd f_hg      sky130_fd_sc_hd__buf_2
xout_f_m9     a_f_m9     vss vss vdd vdd f_m9      sky130_fd_sc_hd__buf_2
xout_f_m18    a_f_m18    vss vss vdd vdd f_m18     sky130_fd_sc_hd__buf_2
xout_byp      a_byp      vss vss vdd vdd byp       sky130_fd_sc_hd__buf_2
xout_byp_b    a_byp_b    vss vss vdd vdd byp_b     sky130_fd_sc_hd__buf_2
xout_bias_en  a_bias_en  vss vss vdd vdd bias_en   sky130_fd_sc_hd__buf_2
xout_buf_en   a_buf_en   vss vss vdd vdd buf_en    sky130_fd_sc_hd__buf_2
xout_det_en   a_det_en   vss vss vdd vdd det_en    sky130_fd_sc_hd__buf_2
xout_brk      a_brk      vss vss vdd vdd brk       sky130_fd_sc_hd__buf_2
xout_step_now0 a_step_now0 vss vss vdd vdd step_now0 sky130_fd_sc_hd__buf_2
xout_step_now1 a_step_now1 vss vss vdd vdd step_now1 sky130_fd_sc_hd__buf_2

.ends lna_ctrl_cosim
