Gyrelle LO held in reset with CLK2X running

.include $ROOT/circuits/gyrelle_rx.spice
.include $ROOT/circuits/gyrelle_cal.spice
.include $ROOT/benches/gyrelle_env.spice
.model gyrelle_cal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/gyrelle_cal.vvp"])
.option klu

* reset stays low for the whole run, and CLK2X runs from 5 ns
.param f_lo=450e6 t_release=1 t_lo=5n
.param ripple=0 f_ripple=2e6

* a pulse, whose corners make the steps land on every edge while the LO is held
vclk2x clk2x_source 0 pulse(0 {vdd} {t_lo} 50p 50p {0.5/(2*f_lo)-50p} {1/(2*f_lo)})
rclk2x clk2x_source clk2x 50

rport_p rfp 0 50
rport_n rfn 0 50

.tran 100p 300n 0 1n

.control
set num_threads=1

save v(clk2x) v(xdut.xswitch.gi) v(xdut.xswitch.gib) v(xdut.xswitch.gq) v(xdut.xswitch.gqb)
run
meas tran clk2x_high max v(clk2x) from=5n to=300n > /dev/null
meas tran gate_i_max max v(xdut.xswitch.gi) from=5n to=300n > /dev/null
meas tran gate_ib_max max v(xdut.xswitch.gib) from=5n to=300n > /dev/null
meas tran gate_q_max max v(xdut.xswitch.gq) from=5n to=300n > /dev/null
meas tran gate_qb_max max v(xdut.xswitch.gqb) from=5n to=300n > /dev/null
let gate_held_v = gate_i_max
if gate_ib_max > gate_held_v
  let gate_held_v = gate_ib_max
end
if gate_q_max > gate_held_v
  let gate_held_v = gate_q_max
end
if gate_qb_max > gate_held_v
  let gate_held_v = gate_qb_max
end
echo "clk2x_high_v = $&clk2x_high"
echo "gate_held_v = $&gate_held_v"
.endc

.end
