Gyrelle receiver idle, LO phase: restarted from the state at the LO start, quiet and then with supply ripple, on one fixed time grid

.include $ROOT/circuits/gyrelle_rx.spice
.include $ROOT/benches/gyrelle_cal_held.spice
.include $ROOT/benches/gyrelle_env.spice
.include $ROOT/benches/gyrelle_clk2x.spice
.option klu

* Every step is the .tran maximum step, but for the first eight (ngspice starts
* at a hundredth of it and doubles, 18 ps in all) and the last, which ends on
* the stop time: with the truncation error ignored no step is cut, so both
* phases take exactly the same time points and their numerical errors cancel
* in the difference. This deck has no XSPICE device,
* so ngspice keeps this trtol.
.option trtol=1e6

* Time starts again at the LO start, so CLK2X and the ripple start at 0.
* ripple_on is the rippled phase's amplitude.
* grid_step 14 ps: on the worst draw of each corner its tones came within
* 8.6 uV (for 10 mV) of the pairs at 7 and 3.5 ps, against the 100 uV that
* the row allows, at 166,000 to 171,000 iterations a phase (3.5 ps: 528,000).
* They do not scale within 10% with 5 and 20 mV of ripple, and 10 ps does not
* either (design notes, Supply rejection, attempt 5).
.param f_lo=450e6 t_release=5u t_lo=0 t_settle=0.1u t_window=0.5u t_extra=0 grid_step=14p
.param ripple=0 ripple_on=10m f_ripple=2e6 rippled_phase=1

.csparam level={vdd}
.csparam ripple_on={ripple_on}
.csparam rippled_phase={rippled_phase}
.csparam f_ripple={f_ripple}
.csparam window_start={t_settle}
.csparam window_stop={t_settle+t_window}

* terminated port
rport_p rfp 0 50
rport_n rfn 0 50

* every node at its value at the LO start, from the calibration run
.include state.ic

.tran {grid_step} {t_settle+t_window+t_extra} 0 {grid_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(supply) v(vdd) i(vsupply) v(outip) v(outin) v(outqp) v(outqn)

* Reset has long been released and the logic is held, so RST_N starts high
* and CLKCAL stays low. alter is undone by reset, so it follows each one.
alter @vreset[pwl] = [ 0 $&level 1 $&level ]
alter @vclkcal[pulse] = [ 0 $&level 1 50p 50p 50n 100n ]
run
rusage totiter trantime
wrdata idle_quiet.dat v(supply) v(vdd) i(vsupply) v(outip) v(outin) v(outqp) v(outqn)

if rippled_phase > 0
  alterparam ripple=$&ripple_on
  reset
  alter @vreset[pwl] = [ 0 $&level 1 $&level ]
  alter @vclkcal[pulse] = [ 0 $&level 1 50p 50p 50n 100n ]
  run
  rusage totiter trantime
  wrdata idle_ripple.dat v(supply) v(vdd) i(vsupply) v(outip) v(outin) v(outqp) v(outqn)
end

echo "f_ripple $&f_ripple" > idle.params
echo "window_start $&window_start" >> idle.params
echo "window_stop $&window_stop" >> idle.params
.endc

.end
