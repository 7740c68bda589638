Gyrelle receiver small-signal gain at 2 MHz offset, alone and with a -3 dBm blocker at 40 MHz offset

.include $ROOT/circuits/gyrelle_rx.spice
.include $ROOT/circuits/gyrelle_cal.spice
.include $ROOT/benches/gyrelle_env.spice
.include $ROOT/benches/gyrelle_clk2x.spice
.model gyrelle_cal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/gyrelle_cal.vvp"])
.option klu
* Until the LO starts, reltol 1e-5: the comparators decide on a millivolt or
* less, and at the default 1e-3 a trim code moved by one with the time step.
.option reltol=1e-5

.param f_lo=450e6 t_release=5u t_lo=10.85u t_settle=0.2u t_window=1u t_blocker_settle=0.2u t_extra=0
.param ripple=0 f_ripple=2e6
.param offset_in_band=2e6 offset_blocker=40e6
.param incident_in_band=5m
* -3 dBm available from 100 ohm is 0.316 V peak incident
.param incident_blocker={sqrt(2*0.5m*100)}
.param t_blocker={t_lo+t_settle+t_window+t_extra}

.csparam t_release={t_release}
.csparam t_lo={t_lo}
.csparam t_blocker={t_blocker}
.csparam f_lo={f_lo}
.csparam offset_in_band={offset_in_band}
.csparam offset_blocker={offset_blocker}
.csparam alone_start={t_lo+t_settle}
.csparam alone_stop={t_lo+t_settle+t_window}
.csparam blocked_start={t_blocker+t_blocker_settle}
.csparam blocked_stop={t_blocker+t_blocker_settle+t_window}

* 100 ohm differential port, tone from t_lo, blocker after the first window
vtone_p src_p blocker_p sin(0 {incident_in_band} {f_lo+offset_in_band} {t_lo})
vblocker_p blocker_p 0 sin(0 {incident_blocker} {f_lo+offset_blocker} {t_blocker})
vtone_n src_n blocker_n sin(0 {-incident_in_band} {f_lo+offset_in_band} {t_lo})
vblocker_n blocker_n 0 sin(0 {-incident_blocker} {f_lo+offset_blocker} {t_blocker})
rport_p src_p rfp 50
rport_n src_n rfn 50

.tran 100p {t_blocker+t_blocker_settle+t_window+t_extra} 0 2n

.control
set num_threads=1

save v(vdd) v(src_p) v(src_n) v(outip) v(outin) v(outqp) v(outqn) v(cal_done)
* The LO runs at the default reltol. Until the blocker starts it runs at twice
* the default trtol, which costs a third less and reads the gain alone about
* 0.08 dB higher (so the drop reads larger); from the blocker on it runs at the
* default, since at 14 the blocked gain scattered by 0.2 dB from one window to
* the next. ngspice sets trtol from xtrtol whenever an analysis resumes. Each
* stop is deleted before resuming, since its condition stays true.
* Newton iterations at each stop and at the end price the run.
stop when time > $&t_lo
run
rusage totiter > blocker.iterations
let lo_start_time = time[length(time) - 1]
option reltol=1e-3
set xtrtol=14
delete all
stop when time > $&t_blocker
resume
rusage totiter >> blocker.iterations
let blocker_start_time = time[length(time) - 1]
set xtrtol=7
delete all
resume
rusage totiter >> blocker.iterations
let end_time = time[length(time) - 1]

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
wrdata blocker.dat v(src_p) v(src_n) v(outip) v(outin)
echo "f_lo $&f_lo" > blocker.params
echo "offset_in_band $&offset_in_band" >> blocker.params
echo "offset_blocker $&offset_blocker" >> blocker.params
echo "alone_start $&alone_start" >> blocker.params
echo "alone_stop $&alone_stop" >> blocker.params
echo "blocked_start $&blocked_start" >> blocker.params
echo "blocked_stop $&blocked_stop" >> blocker.params
echo "lo_start_time $&lo_start_time" >> blocker.params
echo "blocker_start_time $&blocker_start_time" >> blocker.params
echo "end_time $&end_time" >> blocker.params
.endc

.end
