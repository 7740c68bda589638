Gyrelle receiver calibrated after a supply ramp from 0 V, then its residual offset with the LO running, port terminated

.include $ROOT/circuits/gyrelle_rx.spice
.include $ROOT/circuits/gyrelle_cal.spice
.include $ROOT/benches/gyrelle_clk2x.spice
.model gyrelle_cal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/gyrelle_cal.vvp"])
.option klu
.option reltol=1e-5

* RST_N is released 5 us after the ramp ends. The LO starts 40 us after the
* release, with the codes held, so that the offset is read with every bias
* settled: a DAC line still settling at CAL_DONE hides a wrong code, and at
* ss_cold code 51 read under 0.3 mV 0.2 us after a LO start at CAL_DONE,
* against 29 mV once settled.
.param f_lo=450e6 t_ramp=20u t_release={t_ramp+5u} t_lo={t_release+40u}
.param t_settle=0.2u t_window=0.5u

.csparam level={vdd}
.csparam t_release={t_release}
.csparam t_lo={t_lo}
.csparam window_start={t_lo+t_settle}
.csparam window_stop={t_lo+t_settle+t_window}

* supply through the package, ramping from 0 V
vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
rsupply supply vdd 0.5

* calibration clock, and reset held low through the ramp
vclkcal clkcal_source 0 pulse(0 {vdd} 50n 50p 50p {50n-50p} 100n)
rclkcal clkcal_source clkcal 50
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
rreset reset_source rst_n 50

xdut vdd 0 rfp rfn clk2x clkcal rst_n outip outin outqp outqn cal_done gyrelle_rx

* terminated port
rport_p rfp 0 50
rport_n rfn 0 50

* next stage sampling capacitors
cload_ip outip 0 1p
cload_in outin 0 1p
cload_qp outqp 0 1p
cload_qn outqn 0 1p
cload_done cal_done 0 50f

* Every node starts at 0 V, with no operating point.
.tran 100p {t_lo+t_settle+t_window} 0 10n uic

.control
set num_threads=1
save v(outip) v(outin) v(outqp) v(outqn) v(cal_done)
+ v(xdut.dac_i5) v(xdut.dac_i4) v(xdut.dac_i3) v(xdut.dac_i2) v(xdut.dac_i1) v(xdut.dac_i0)
+ v(xdut.dac_q5) v(xdut.dac_q4) v(xdut.dac_q3) v(xdut.dac_q2) v(xdut.dac_q1) v(xdut.dac_q0)

* The ramp, reset and calibration run at reltol 1e-5, and the LO at the
* default reltol and xtrtol 14 as in the receiver deck. With DAC lines that
* settle through the calibration, the receiver deck's 1e-4 is not enough:
* this deck's trim codes at tt read 36 and 36 at 1e-4 and 30 and 30 at 1e-5
* and 1e-6 on a circuit whose lines were unsettled at the release. The stop
* is deleted before resuming, since its condition stays true.
stop when time > $&t_lo
run
rusage totiter trantime
option reltol=1e-3
set xtrtol=14
delete all
resume
rusage totiter trantime

* trim codes at the LO start
let half = level / 2
let code_i = 32*(v(xdut.dac_i5) gt half) + 16*(v(xdut.dac_i4) gt half) + 8*(v(xdut.dac_i3) gt half)
let code_i = code_i + 4*(v(xdut.dac_i2) gt half) + 2*(v(xdut.dac_i1) gt half) + (v(xdut.dac_i0) gt half)
let code_q = 32*(v(xdut.dac_q5) gt half) + 16*(v(xdut.dac_q4) gt half) + 8*(v(xdut.dac_q3) gt half)
let code_q = code_q + 4*(v(xdut.dac_q2) gt half) + 2*(v(xdut.dac_q1) gt half) + (v(xdut.dac_q0) gt half)
meas tran lo_code_i find code_i at=$&t_lo > /dev/null
meas tran lo_code_q find code_q at=$&t_lo > /dev/null
echo "trim_code = $&lo_code_i"
echo "trim_code = $&lo_code_q"

meas tran cal_done_at when v(cal_done)=$&half rise=1 td=$&t_release > /dev/null
let calibration_time_us = (cal_done_at - t_release) * 1e6
echo "calibration_time_us = $&calibration_time_us"

* residual offsets, LO running
let offset_i = v(outip) - v(outin)
let offset_q = v(outqp) - v(outqn)
meas tran residual_i avg offset_i from=$&window_start to=$&window_stop > /dev/null
meas tran residual_q avg offset_q from=$&window_start to=$&window_stop > /dev/null
let residual_i_mv = abs(residual_i) * 1e3
let residual_q_mv = abs(residual_q) * 1e3
echo "powerup_offset_mv = $&residual_i_mv"
echo "powerup_offset_mv = $&residual_q_mv"
.endc

.end
