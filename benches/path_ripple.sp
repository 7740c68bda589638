Gyrelle supply ripple at the path nodes and TIA outputs, LO running, each block group on its own supply

.include $ROOT/circuits/gyrelle_tia.spice
.include $ROOT/circuits/gyrelle_offset_dac.spice
.include $ROOT/circuits/gyrelle_bias.spice
.include $ROOT/circuits/gyrelle_comparator.spice
.include $ROOT/circuits/gyrelle_divider.spice
.include $ROOT/circuits/gyrelle_lo_buffer.spice
.include $ROOT/circuits/gyrelle_switch_bank.spice
.option klu

.param f_lo=450e6 t_lo=50n t_settle=0.2u t_window=0.5u f_ripple=2e6
.param ripple=0 ripple_lo=1 ripple_baseband=1 ripple_bias=1

.csparam f_ripple={f_ripple}
.csparam window_start={t_lo+t_settle}
.csparam window_stop={t_lo+t_settle+t_window}

* supplies, each group through its own package resistance, rippled from t_lo
* The LO path (divider, pre-drivers, last stages), the TIAs, and the bias and
* DACs can each be left quiet to find where the ripple enters.
vsupply_lo supply_lo 0 dc {vdd} sin({vdd} {ripple*ripple_lo} {f_ripple} {t_lo})
rsupply_lo supply_lo vdd_lo 0.5
vsupply_bb supply_bb 0 dc {vdd} sin({vdd} {ripple*ripple_baseband} {f_ripple} {t_lo})
rsupply_bb supply_bb vdd_bb 0.5
vsupply_bias supply_bias 0 dc {vdd} sin({vdd} {ripple*ripple_bias} {f_ripple} {t_lo})
rsupply_bias supply_bias vdd_bias 0.5

* logic levels after calibration: reset released, LO enabled just before the clock, DAC at mid code
vreset rst_n 0 {vdd}
venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd})
renable enable_source lo_en 100
vshort short_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rshort short_source short_bb 100
vmsb msb 0 {vdd}
vlow low 0 0

* CLK2X from t_lo
vclk2x clk2x_source 0 pulse(0 {vdd} {t_lo} 50p 50p {0.5/(2*f_lo)-50p} {1/(2*f_lo)})
rclk2x clk2x_source clk2x 50

* terminated port
rport_p rfp 0 50
rport_n rfn 0 50

xdivider clk2x lo_en lo_i lo_ib lo_q lo_qb vdd_lo 0 gyrelle_divider
xlobuf lo_i lo_ib lo_q lo_qb lo_en drive_i drive_ib drive_q drive_qb vdd_lo 0 gyrelle_lo_buffer
xswitch rfp rfn vrf drive_i drive_ib drive_q drive_qb short_bb bb_ip bb_qp bb_in bb_qn vdd_lo 0 gyrelle_switch_bank
xbias rst_n vrf bias_tail bias_dac bias_cascode vdd_bias 0 gyrelle_bias
xtia_i bb_ip bb_in outip outin sum_ip sum_in bias_tail vdd_bb 0 gyrelle_tia
xdac_i msb low low low low low sum_ip sum_in bias_dac bias_cascode vdd_bias 0 gyrelle_offset_dac
xcomp_i outip outin low low comp_i vdd_bias 0 gyrelle_comparator
xtia_q bb_qp bb_qn outqp outqn sum_qp sum_qn bias_tail vdd_bb 0 gyrelle_tia
xdac_q msb low low low low low sum_qp sum_qn bias_dac bias_cascode vdd_bias 0 gyrelle_offset_dac
xcomp_q outqp outqn low low comp_q vdd_bias 0 gyrelle_comparator
cload_ip outip 0 1p
cload_in outin 0 1p
cload_qp outqp 0 1p
cload_qn outqn 0 1p

.tran 100p {t_lo+t_settle+t_window} 0 2n

.control
set num_threads=1
save v(supply_lo) v(supply_bb) v(supply_bias) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(outip) v(outin) v(outqp) v(outqn) v(vrf)
+ v(xswitch.rf_p) v(xswitch.rf_n)
run
set wr_singlescale
set wr_vecnames
wrdata path_ripple_quiet.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(outip) v(outin) v(outqp) v(outqn) v(vrf)
+ v(xswitch.rf_p) v(xswitch.rf_n)
alterparam ripple=10m
reset
run
wrdata path_ripple_ripple.dat v(supply_lo) v(supply_bb) v(supply_bias) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(outip) v(outin)
+ v(outqp) v(outqn) v(vrf) v(xswitch.rf_p) v(xswitch.rf_n)
echo "f_ripple $&f_ripple" > path_ripple.params
echo "window_start $&window_start" >> path_ripple.params
echo "window_stop $&window_stop" >> path_ripple.params
.endc

.end
