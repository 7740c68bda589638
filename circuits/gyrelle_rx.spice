* Gyrelle receiver front end

.subckt gyrelle_rx vdd vss rfp rfn clk2x clkcal rst_n outip outin outqp outqn cal_done

* LO path
xdivider clk2x lo_en lo_i lo_ib lo_q lo_qb vdd vss gyrelle_divider
xlobuf lo_i lo_ib lo_q lo_qb lo_en drive_i drive_ib drive_q drive_qb vdd vss gyrelle_lo_buffer
xswitch rfp rfn vrf drive_i drive_ib drive_q drive_qb short_bb bb_ip bb_qp bb_in bb_qn vdd vss gyrelle_switch_bank

* bias
xbias rst_n vrf bias_tail bias_dac bias_cascode vdd vss gyrelle_bias

* I channel
xtia_i bb_ip bb_in outip outin sum_ip sum_in bias_tail vdd vss gyrelle_tia
xdac_i dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 sum_ip sum_in bias_dac bias_cascode vdd vss gyrelle_offset_dac
xcomp_i outip outin swap strobe comp_i vdd vss gyrelle_comparator

* Q channel
xtia_q bb_qp bb_qn outqp outqn sum_qp sum_qn bias_tail vdd vss gyrelle_tia
xdac_q dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0 sum_qp sum_qn bias_dac bias_cascode vdd vss gyrelle_offset_dac
xcomp_q outqp outqn swap strobe comp_q vdd vss gyrelle_comparator

* calibration logic
xcal clkcal rst_n comp_i comp_q dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0
+ swap strobe short_bb lo_en cal_done vdd vss gyrelle_cal

.ends gyrelle_rx
