Gyrelle receiver at 450 MHz LO, tones at 2 and 40 MHz offset

.include $ROOT/circuits/gyrelle_rx.spice
.include $ROOT/circuits/gyrelle_cal.spice
.include $ROOT/benches/gyrelle_env.spice
.include $ROOT/benches/gyrelle_clk2x.spice
.model gyrelle_cal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/gyrelle_cal.vvp"])
.option klu
* Until the LO starts, reltol 1e-4: the comparators decide on a millivolt or
* less, and at the default 1e-3 a trim code moved by one with the time step.
* 1e-5 gave the same codes, times and offsets with a fifth more iterations.
.option reltol=1e-4

.param f_lo=450e6 t_release=5u t_lo=10.85u t_settle=0.2u t_window=1u t_extra=0
.param ripple=0 f_ripple=2e6
.param offset_in_band=2e6 offset_out_of_band=40e6
.param incident_in_band=5m incident_out_of_band=20m

.csparam t_release={t_release}
.csparam t_lo={t_lo}
.csparam f_lo={f_lo}
.csparam offset_in_band={offset_in_band}
.csparam offset_out_of_band={offset_out_of_band}
.csparam window_start={t_lo+t_settle}
.csparam window_stop={t_lo+t_settle+t_window}

* 100 ohm differential port, both tones from t_lo
vnear_p src_p far_p sin(0 {incident_in_band} {f_lo+offset_in_band} {t_lo})
vfar_p far_p 0 sin(0 {incident_out_of_band} {f_lo+offset_out_of_band} {t_lo})
vnear_n src_n far_n sin(0 {-incident_in_band} {f_lo+offset_in_band} {t_lo})
vfar_n far_n 0 sin(0 {-incident_out_of_band} {f_lo+offset_out_of_band} {t_lo})
rport_p src_p rfp 50
rport_n src_n rfn 50

* The maximum step binds only while the LO is held, where 2 ns cost a fifth
* more iterations and moved no trim code, time or offset.
.tran 100p {t_lo+t_settle+t_window+t_extra} 0 10n

.control
set num_threads=1

save v(vdd) v(src_p) v(src_n) v(outip) v(outin) v(outqp) v(outqn) v(cal_done)
* The LO runs at the default reltol and at twice the default trtol, which
* costs a third less. With the logic's XSPICE devices present, ngspice sets
* trtol from xtrtol whenever an analysis starts or resumes. The stop is
* deleted before resuming, since its condition stays true.
* Newton iterations at the LO start and at the end price the run.
stop when time > $&t_lo
run
rusage totiter > receiver.iterations
let lo_start_time = time[length(time) - 1]
option reltol=1e-3
set xtrtol=14
delete all
resume
rusage totiter >> receiver.iterations
let end_time = time[length(time) - 1]

* the LO must start only after calibration
let half = v(vdd)[0] / 2
meas tran cal_done_at when v(cal_done)=$&half rise=1 > /dev/null
let calibrated_margin_us = (t_lo - cal_done_at) * 1e6
echo "calibrated_margin_us = $&calibrated_margin_us"

* TIA output common mode at release, against its value 10 ns before CAL_DONE
let settled_at = cal_done_at - 10n
let common_i = (v(outip) + v(outin)) / 2
let common_q = (v(outqp) + v(outqn)) / 2
meas tran release_common_i find common_i at=$&t_release > /dev/null
meas tran release_common_q find common_q at=$&t_release > /dev/null
meas tran settled_common_i find common_i at=$&settled_at > /dev/null
meas tran settled_common_q find common_q at=$&settled_at > /dev/null
let release_error_i_mv = abs(release_common_i - settled_common_i) * 1e3
let release_error_q_mv = abs(release_common_q - settled_common_q) * 1e3
echo "release_common_mode_v = $&release_common_i"
echo "release_common_mode_v = $&release_common_q"
echo "release_common_mode_error_mv = $&release_error_i_mv"
echo "release_common_mode_error_mv = $&release_error_q_mv"

set wr_singlescale
set wr_vecnames
wrdata receiver.dat v(src_p) v(src_n) v(outip) v(outin) v(outqp) v(outqn)
echo "f_lo $&f_lo" > receiver.params
echo "offset_in_band $&offset_in_band" >> receiver.params
echo "offset_out_of_band $&offset_out_of_band" >> receiver.params
echo "window_start $&window_start" >> receiver.params
echo "window_stop $&window_stop" >> receiver.params
echo "lo_start_time $&lo_start_time" >> receiver.params
echo "end_time $&end_time" >> receiver.params
.endc

.end
