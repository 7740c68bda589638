* calibration logic held at its levels at the LO start, for the idle bench's LO phase

* The bench sets held_NAME to 0 or 1 for each output of the logic. Each level
* is driven where the logic's output bridge drove it, at the input of the same
* kit buffer, so the receiver sees the same drivers as in the calibration run.
.subckt gyrelle_cal clkcal rst_n comp_i comp_q dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0 swap strobe short_bb lo_en cal_done vdd vss

* held levels
vheld_i5 dac_i5_a vss {held_dac_i5*vdd}
vheld_i4 dac_i4_a vss {held_dac_i4*vdd}
vheld_i3 dac_i3_a vss {held_dac_i3*vdd}
vheld_i2 dac_i2_a vss {held_dac_i2*vdd}
vheld_i1 dac_i1_a vss {held_dac_i1*vdd}
vheld_i0 dac_i0_a vss {held_dac_i0*vdd}
vheld_q5 dac_q5_a vss {held_dac_q5*vdd}
vheld_q4 dac_q4_a vss {held_dac_q4*vdd}
vheld_q3 dac_q3_a vss {held_dac_q3*vdd}
vheld_q2 dac_q2_a vss {held_dac_q2*vdd}
vheld_q1 dac_q1_a vss {held_dac_q1*vdd}
vheld_q0 dac_q0_a vss {held_dac_q0*vdd}
vheld_swap swap_a vss {held_swap*vdd}
vheld_strobe strobe_a vss {held_strobe*vdd}
vheld_short_bb short_bb_a vss {held_short_bb*vdd}
vheld_lo_en lo_en_a vss {held_lo_en*vdd}
vheld_cal_done cal_done_a vss {held_cal_done*vdd}

* output buffers, as in the logic's own subcircuit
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
