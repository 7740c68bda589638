Gyrelle receiver idle, port terminated: reset and calibration up to the LO start, then every node's voltage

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

* The LO phase (idle_lo.sp) restarts from the state at t_lo, so the ripple
* stays off here.
.param f_lo=450e6 t_release=5u t_lo=10.85u
.param ripple=0 f_ripple=2e6

.csparam t_release={t_release}
.csparam t_lo={t_lo}
.csparam level={vdd}

* terminated port
rport_p rfp 0 50
rport_n rfn 0 50

* The maximum step binds only while the LO is held, where 2 ns cost a fifth
* more iterations and moved no trim code, time or offset.
.tran 100p {t_lo} 0 10n

.control
set num_threads=1
save all
run
rusage totiter trantime

* Every vector, of which pair.py keeps the node voltages at the last point as
* the state at t_lo. Written before any other vector is made, so that all have
* the run's length.
set filetype=binary
write state.raw
echo "t_lo $&t_lo" > calibration.params
echo "vdd $&level" >> calibration.params

let half = v(vdd)[0] / 2

* offset at mid code and the common mode, at the first strobe and once settled
meas tran first_strobe when v(xdut.strobe)=$&half rise=1 td=$&t_release > /dev/null
meas tran cal_done_at when v(cal_done)=$&half rise=1 > /dev/null
let before_strobe = first_strobe - 5n
let settled_at = cal_done_at - 10n
let offset_i = v(outip) - v(outin)
let offset_q = v(outqp) - v(outqn)
let common_i = (v(outip) + v(outin)) / 2
let common_q = (v(outqp) + v(outqn)) / 2
meas tran initial_i find offset_i at=$&before_strobe > /dev/null
meas tran initial_q find offset_q at=$&before_strobe > /dev/null
meas tran strobe_common_i find common_i at=$&before_strobe > /dev/null
meas tran strobe_common_q find common_q at=$&before_strobe > /dev/null
meas tran settled_common_i find common_i at=$&settled_at > /dev/null
meas tran settled_common_q find common_q at=$&settled_at > /dev/null
meas tran release_common_i find common_i at=$&t_release > /dev/null
meas tran release_common_q find common_q at=$&t_release > /dev/null
let initial_i_mv = abs(initial_i) * 1e3
let initial_q_mv = abs(initial_q) * 1e3
let strobe_common_i_mv = abs(strobe_common_i - settled_common_i) * 1e3
let strobe_common_q_mv = abs(strobe_common_q - settled_common_q) * 1e3
echo "initial_offset_mv = $&initial_i_mv"
echo "initial_offset_mv = $&initial_q_mv"
echo "strobe_common_mode_error_mv = $&strobe_common_i_mv"
echo "strobe_common_mode_error_mv = $&strobe_common_q_mv"
let release_common_i_mv = abs(release_common_i - settled_common_i) * 1e3
let release_common_q_mv = abs(release_common_q - settled_common_q) * 1e3
echo "release_common_mode_v = $&release_common_i"
echo "release_common_mode_v = $&release_common_q"
echo "release_common_mode_error_mv = $&release_common_i_mv"
echo "release_common_mode_error_mv = $&release_common_q_mv"

* trim codes at t_lo
let last = length(time) - 1
let code_i = 32*(v(xdut.dac_i5)[last] gt half) + 16*(v(xdut.dac_i4)[last] gt half) + 8*(v(xdut.dac_i3)[last] gt half)
let code_i = code_i + 4*(v(xdut.dac_i2)[last] gt half) + 2*(v(xdut.dac_i1)[last] gt half) + (v(xdut.dac_i0)[last] gt half)
let code_q = 32*(v(xdut.dac_q5)[last] gt half) + 16*(v(xdut.dac_q4)[last] gt half) + 8*(v(xdut.dac_q3)[last] gt half)
let code_q = code_q + 4*(v(xdut.dac_q2)[last] gt half) + 2*(v(xdut.dac_q1)[last] gt half) + (v(xdut.dac_q0)[last] gt half)
echo "trim_code = $&code_i"
echo "trim_code = $&code_q"

let calibration_time_us = (cal_done_at - t_release) * 1e6
echo "calibration_time_us = $&calibration_time_us"
let calibrated_margin_us = (t_lo - cal_done_at) * 1e6
echo "calibrated_margin_us = $&calibrated_margin_us"
.endc

.end
