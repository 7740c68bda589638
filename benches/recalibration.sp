Gyrelle receiver recalibrated with a -28 dBm carrier at the LO frequency

.include $ROOT/circuits/gyrelle_rx.spice
.include $ROOT/circuits/gyrelle_cal.spice
.model gyrelle_cal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/gyrelle_cal.vvp"])
.option klu
.option reltol=1e-5

* first calibration, a residual window without the carrier, operation with
* the carrier, 5 us of reset with the carrier still on, a second
* calibration, and a residual window once the carrier has stopped
.param f_lo=450e6 t_release=5u t_lo=10.85u t_settle=0.2u t_window=0.5u
.param t_carrier={t_lo+t_settle+t_window} t_operate=0.95u t_hold=5u
* 0.95 us of operation puts the second release 50 ns before a CLKCAL edge, as
* the first one is
.param t_reset={t_carrier+t_operate} t_release2={t_reset+t_hold}
* The carrier stops 50 ns before the second CAL_DONE (5.55 us after release),
* so the residual is read on a terminated port as the row asks.
.param t_carrier_off={t_release2+5.5u}
.param t_done2={t_release2+5.6u}
.param t_clock2={t_release2+5.85u}
* -28 dBm available from 100 ohm is 17.8 mV peak incident
.param incident_carrier={sqrt(2*1.585u*100)}

.csparam t_release={t_release}
.csparam t_lo={t_lo}
.csparam t_reset={t_reset}
.csparam t_release2={t_release2}
.csparam t_done2={t_done2}
.csparam first_start={t_lo+t_settle}
.csparam first_stop={t_lo+t_settle+t_window}
.csparam second_start={t_clock2+t_settle}
.csparam second_stop={t_clock2+t_settle+t_window}

* supply through the package
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* CLK2X from t_lo, stopped through the second reset and calibration as in the
* other whole-receiver benches, and started again 0.3 us after CAL_DONE
vclk2x clk2x_free 0 pulse(0 {vdd} {t_lo} 50p 50p {0.5/(2*f_lo)-50p} {1/(2*f_lo)})
vclk2x_gate clk2x_gate 0 pwl(0 1 {t_reset} 1 {t_reset+1n} 0 {t_clock2} 0 {t_clock2+1n} 1)
bclk2x clk2x_source 0 v = v(clk2x_free) * v(clk2x_gate)
rclk2x clk2x_source clk2x 50

* calibration clock, and RST_N low twice
vclkcal clkcal_source 0 pulse(0 {vdd} 50n 50p 50p {50n-50p} 100n)
rclkcal clkcal_source clkcal 50
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd} {t_reset} {vdd} {t_reset+50p} 0
+ {t_release2} 0 {t_release2+50p} {vdd})
rreset reset_source rst_n 50

* 100 ohm differential port, carrier at the LO frequency while the envelope is high
venvelope envelope 0 pwl(0 0 {t_carrier} 0 {t_carrier+1n} 1 {t_carrier_off} 1 {t_carrier_off+1n} 0)
bcarrier_p src_p 0 v = v(envelope) * {incident_carrier} * sin(2 * pi * {f_lo} * time)
bcarrier_n src_n 0 v = -v(envelope) * {incident_carrier} * sin(2 * pi * {f_lo} * time)
rport_p src_p rfp 50
rport_n src_n rfn 50

xdut vdd 0 rfp rfn clk2x clkcal rst_n outip outin outqp outqn cal_done gyrelle_rx

* next stage sampling capacitors
cload_ip outip 0 1p
cload_in outin 0 1p
cload_qp outqp 0 1p
cload_qn outqn 0 1p
cload_done cal_done 0 50f

.tran 100p {t_clock2+t_settle+t_window} 0 2n

.control
set num_threads=1
save v(vdd) v(outip) v(outin) v(outqp) v(outqn) v(cal_done) v(rst_n) v(src_p) v(src_n)
+ v(xdut.dac_i5) v(xdut.dac_i4) v(xdut.dac_i3) v(xdut.dac_i2) v(xdut.dac_i1) v(xdut.dac_i0)
+ v(xdut.dac_q5) v(xdut.dac_q4) v(xdut.dac_q3) v(xdut.dac_q2) v(xdut.dac_q1) v(xdut.dac_q0)

* Each calibration runs at reltol 1e-5 and xtrtol 7 and each LO phase at the
* defaults with xtrtol 14. Its recorded runs were made at 1e-5, so it keeps
* that, while the receiver and idle decks calibrate at 1e-4. The stops are
* deleted before resuming, since their conditions stay true.
stop when time > $&t_lo
run
option reltol=1e-3
set xtrtol=14
delete all
stop when time > $&t_reset
resume
option reltol=1e-5
set xtrtol=7
delete all
stop when time > $&t_done2
resume
option reltol=1e-3
set xtrtol=14
delete all
resume

let half = v(vdd)[0] / 2
let offset_i = v(outip) - v(outin)
let offset_q = v(outqp) - v(outqn)
let code_i = 32*(v(xdut.dac_i5) gt half) + 16*(v(xdut.dac_i4) gt half) + 8*(v(xdut.dac_i3) gt half)
let code_i = code_i + 4*(v(xdut.dac_i2) gt half) + 2*(v(xdut.dac_i1) gt half) + (v(xdut.dac_i0) gt half)
let code_q = 32*(v(xdut.dac_q5) gt half) + 16*(v(xdut.dac_q4) gt half) + 8*(v(xdut.dac_q3) gt half)
let code_q = code_q + 4*(v(xdut.dac_q2) gt half) + 2*(v(xdut.dac_q1) gt half) + (v(xdut.dac_q0) gt half)

* both calibrations' times and codes
meas tran done1 when v(cal_done)=$&half rise=1
meas tran done2 when v(cal_done)=$&half rise=2
let calibration_time_us = (done1 - t_release) * 1e6
echo "calibration_time_us = $&calibration_time_us"
let recalibration_time_us = (done2 - t_release2) * 1e6
echo "recalibration_time_us = $&recalibration_time_us"
let before_reset = t_reset - 10n
meas tran first_code_i find code_i at=$&before_reset
meas tran first_code_q find code_q at=$&before_reset
meas tran second_code_i find code_i at=$&second_start
meas tran second_code_q find code_q at=$&second_start
echo "trim_code_first = $&first_code_i"
echo "trim_code_first = $&first_code_q"
echo "trim_code_recalibrated = $&second_code_i"
echo "trim_code_recalibrated = $&second_code_q"

* TIA output common mode at each release, against its value 10 ns before that CAL_DONE
let common_i = (v(outip) + v(outin)) / 2
let common_q = (v(outqp) + v(outqn)) / 2
let settled1 = done1 - 10n
let settled2 = done2 - 10n
meas tran release1_common_i find common_i at=$&t_release
meas tran release1_common_q find common_q at=$&t_release
meas tran settled1_common_i find common_i at=$&settled1
meas tran settled1_common_q find common_q at=$&settled1
meas tran release2_common_i find common_i at=$&t_release2
meas tran release2_common_q find common_q at=$&t_release2
meas tran settled2_common_i find common_i at=$&settled2
meas tran settled2_common_q find common_q at=$&settled2
let release1_error_i_mv = abs(release1_common_i - settled1_common_i) * 1e3
let release1_error_q_mv = abs(release1_common_q - settled1_common_q) * 1e3
let release2_error_i_mv = abs(release2_common_i - settled2_common_i) * 1e3
let release2_error_q_mv = abs(release2_common_q - settled2_common_q) * 1e3
echo "release_common_mode_v = $&release1_common_i"
echo "release_common_mode_v = $&release1_common_q"
echo "release_common_mode_error_mv = $&release1_error_i_mv"
echo "release_common_mode_error_mv = $&release1_error_q_mv"
echo "rerelease_common_mode_v = $&release2_common_i"
echo "rerelease_common_mode_v = $&release2_common_q"
echo "rerelease_common_mode_error_mv = $&release2_error_i_mv"
echo "rerelease_common_mode_error_mv = $&release2_error_q_mv"

* residual offsets, LO running and port terminated
meas tran first_i avg offset_i from=$&first_start to=$&first_stop
meas tran first_q avg offset_q from=$&first_start to=$&first_stop
meas tran second_i avg offset_i from=$&second_start to=$&second_stop
meas tran second_q avg offset_q from=$&second_start to=$&second_stop
let first_i_mv = abs(first_i) * 1e3
let first_q_mv = abs(first_q) * 1e3
let second_i_mv = abs(second_i) * 1e3
let second_q_mv = abs(second_q) * 1e3
echo "residual_offset_first_mv = $&first_i_mv"
echo "residual_offset_first_mv = $&first_q_mv"
echo "residual_offset_recalibrated_mv = $&second_i_mv"
echo "residual_offset_recalibrated_mv = $&second_q_mv"

* the carrier's own output during operation, for scale
let operate_start = t_reset - 0.5u
meas tran carrier_i avg offset_i from=$&operate_start to=$&t_reset
let carrier_shift_i_mv = (carrier_i - first_i) * 1e3
echo "carrier_output_shift_mv = $&carrier_shift_i_mv"
rusage all
.endc

.end
