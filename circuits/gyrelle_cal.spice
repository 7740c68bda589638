* calibration logic, simulated in Icarus through d_cosim, with kit buffers on its outputs

.subckt gyrelle_cal clkcal rst_n comp_i comp_q dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0 swap strobe short_bb lo_en cal_done vdd vss

* input bridges
ainput [%vd(clkcal vss) %vd(rst_n vss) %vd(comp_i vss) %vd(comp_q vss)] [clk_d rst_n_d comp_i_d comp_q_d] gyrelle_cal_in
.model gyrelle_cal_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic
* the bench supplies the model gyrelle_cal_logic, which points at the compiled wrapper
alogic [clk_d rst_n_d comp_i_d comp_q_d]
+ [dac_i5_b dac_i4_d dac_i3_d dac_i2_d dac_i1_d dac_i0_d dac_q5_b dac_q4_d dac_q3_d dac_q2_d dac_q1_d dac_q0_d
+ swap_d strobe_d short_bb_b lo_en_d cal_done_d] null gyrelle_cal_logic

* reset-high lines back to their sense
* d_cosim drives every line low until Icarus first runs, after the operating point.
* The wrapper sends these three inverted, so the operating point gets their reset levels.
arestore_i5 dac_i5_b dac_i5_d gyrelle_cal_restore
arestore_q5 dac_q5_b dac_q5_d gyrelle_cal_restore
arestore_short short_bb_b short_bb_d gyrelle_cal_restore
.model gyrelle_cal_restore d_inverter(rise_delay=1p fall_delay=1p input_load=1f)

* output bridges
aoutput [dac_i5_d dac_i4_d dac_i3_d dac_i2_d dac_i1_d dac_i0_d dac_q5_d dac_q4_d dac_q3_d dac_q2_d dac_q1_d dac_q0_d
+ swap_d strobe_d short_bb_d lo_en_d cal_done_d]
+ [%vd(dac_i5_a vss) %vd(dac_i4_a vss) %vd(dac_i3_a vss) %vd(dac_i2_a vss) %vd(dac_i1_a vss) %vd(dac_i0_a vss)
+ %vd(dac_q5_a vss) %vd(dac_q4_a vss) %vd(dac_q3_a vss) %vd(dac_q2_a vss) %vd(dac_q1_a vss) %vd(dac_q0_a vss)
+ %vd(swap_a vss) %vd(strobe_a vss) %vd(short_bb_a vss) %vd(lo_en_a vss) %vd(cal_done_a vss)] gyrelle_cal_out
.model gyrelle_cal_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* output buffers
xbuffer_i5 dac_i5_a vss vss vdd vdd dac_i5 sky130_fd_sc_hd__buf_1
xbuffer_i4 dac_i4_a vss vss vdd vdd dac_i4 sky130_fd_sc_hd__buf_1
xbuffer_i3 dac_i3_a vss vss vdd vdd dac_i3 sky130_fd_sc_hd__buf_1
xbuffer_i2 dac_i2_a vss vss vdd vdd dac_i2 sky130_fd_sc_hd__buf_1
xbuffer_i1 dac_i1_a vss vss vdd vdd dac_i1 sky130_fd_sc_hd__buf_1
xbuffer_i0 dac_i0_a vss vss vdd vdd dac_i0 sky130_fd_sc_hd__buf_1
xbuffer_q5 dac_q5_a vss vss vdd vdd dac_q5 sky130_fd_sc_hd__buf_1
xbuffer_q4 dac_q4_a vss vss vdd vdd dac_q4 sky130_fd_sc_hd__buf_1
xbuffer_q3 dac_q3_a vss vss vdd vdd dac_q3 sky130_fd_sc_hd__buf_1
xbuffer_q2 dac_q2_a vss vss vdd vdd dac_q2 sky130_fd_sc_hd__buf_1
xbuffer_q1 dac_q1_a vss vss vdd vdd dac_q1 sky130_fd_sc_hd__buf_1
xbuffer_q0 dac_q0_a vss vss vdd vdd dac_q0 sky130_fd_sc_hd__buf_1
xbuffer_swap swap_a vss vss vdd vdd swap sky130_fd_sc_hd__buf_1
xbuffer_strobe strobe_a vss vss vdd vdd strobe sky130_fd_sc_hd__buf_1
xbuffer_short_bb short_bb_a vss vss vdd vdd short_bb sky130_fd_sc_hd__buf_1
xbuffer_lo_en lo_en_a vss vss vdd vdd lo_en sky130_fd_sc_hd__buf_1
xbuffer_cal_done cal_done_a vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_1

.ends
