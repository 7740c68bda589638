Gyrelle receiver without calibration, 2 MHz offset tone at 450 MHz LO, for the model's agreement

.include $ROOT/circuits/gyrelle_divider.spice
.include $ROOT/circuits/gyrelle_lo_buffer.spice
.include $ROOT/circuits/gyrelle_tia.spice
.include $ROOT/circuits/gyrelle_bias.spice
.include $ROOT/circuits/gyrelle_offset_dac.spice
.include $ROOT/circuits/gyrelle_comparator.spice

.param f_lo=450e6 t_release=5u t_enable=6u t_lo=6.3u t_settle=0.2u t_window=0.5u t_extra=0
.param offset_in_band=2e6 incident_in_band=5m

.csparam f_lo={f_lo}
.csparam offset_in_band={offset_in_band}
.csparam t_lo={t_lo}
.csparam window_start={t_lo+t_settle}
.csparam window_stop={t_lo+t_settle+t_window}

* supply through the package
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* controls as the logic leaves them at mid code
* Reset holds the LO and shorts the path nodes as in a calibration, and the
* TIAs get a microsecond after release to settle before the LO starts.
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
rreset reset_source rst_n 100
vshort short_source 0 pwl(0 {vdd} {t_enable} {vdd} {t_enable+100p} 0)
rshort short_source short_bb 100
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
renable enable_source lo_en 100
vhigh high_source 0 {vdd}
rmsb_i high_source dac_i5 100
rmsb_q high_source dac_q5 100
rlow_i4 dac_i4 0 100
rlow_i3 dac_i3 0 100
rlow_i2 dac_i2 0 100
rlow_i1 dac_i1 0 100
rlow_i0 dac_i0 0 100
rlow_q4 dac_q4 0 100
rlow_q3 dac_q3 0 100
rlow_q2 dac_q2 0 100
rlow_q1 dac_q1 0 100
rlow_q0 dac_q0 0 100
rswap swap 0 100
rstrobe strobe 0 100

.include $ROOT/benches/gyrelle_clk2x.spice

* 100 ohm differential port
vnear_p src_p 0 sin(0 {incident_in_band} {f_lo+offset_in_band} {t_lo})
vnear_n src_n 0 sin(0 {-incident_in_band} {f_lo+offset_in_band} {t_lo})
rport_p src_p rfp 50
rport_n src_n rfn 50

* the receiver's blocks, as gyrelle_rx connects them
xdivider clk2x lo_en lo_i lo_ib lo_q lo_qb vdd 0 gyrelle_divider
xlobuf lo_i lo_ib lo_q lo_qb lo_en drive_i drive_ib drive_q drive_qb vdd 0 gyrelle_lo_buffer
xswitch rfp rfn vrf drive_i drive_ib drive_q drive_qb short_bb bb_ip bb_qp bb_in bb_qn vdd 0 gyrelle_switch_bank
xbias rst_n vrf bias_tail bias_dac bias_cascode vdd 0 gyrelle_bias
xtia_i bb_ip bb_in outip outin sum_ip sum_in bias_tail vdd 0 gyrelle_tia
xdac_i dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 sum_ip sum_in bias_dac bias_cascode vdd 0 gyrelle_offset_dac
xcomp_i outip outin swap strobe comp_i vdd 0 gyrelle_comparator
xtia_q bb_qp bb_qn outqp outqn sum_qp sum_qn bias_tail vdd 0 gyrelle_tia
xdac_q dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0 sum_qp sum_qn bias_dac bias_cascode vdd 0 gyrelle_offset_dac
xcomp_q outqp outqn swap strobe comp_q vdd 0 gyrelle_comparator

* next stage sampling capacitors
cload_ip outip 0 1p
cload_in outin 0 1p
cload_qp outqp 0 1p
cload_qn outqn 0 1p

.option klu
* twice the default truncation tolerance, as in the whole-receiver decks
.option trtol=14

.tran 100p {t_lo+t_settle+t_window+t_extra} 0 2n

.control
set num_threads=1
save v(src_p) v(src_n) v(outip) v(outin) v(outqp) v(outqn)
run

set wr_singlescale
set wr_vecnames
wrdata model_gain.dat v(src_p) v(src_n) v(outip) v(outin) v(outqp) v(outqn)
echo "f_lo $&f_lo" > model_gain.params
echo "offset_in_band $&offset_in_band" >> model_gain.params
echo "t_lo $&t_lo" >> model_gain.params
echo "window_start $&window_start" >> model_gain.params
echo "window_stop $&window_stop" >> model_gain.params
* Its Newton iterations price the run. A stop at the LO start would split them,
* but it moved the LO offset shift by several millivolts.
rusage totiter > model_gain.iterations
rusage all
.endc

.end
