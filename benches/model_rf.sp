Gyrelle drawn core at the RF port: coupling capacitance, RF-node shunt and pair resistance against the RF-node level

.include $ROOT/circuits/gyrelle_switch_bank.spice

.param f_lo=450e6 level=0

vsupply vdd 0 {vdd}

* Every switch off: a high drive gives a low gate line.
vdrive_off drive_off 0 {vdd}
vshort short_bb 0 0
vbias_off vrf_off 0 dc 0.4 ac 0
xoff port_p port_n vrf_off drive_off drive_off drive_off drive_off short_bb off_ip off_qp off_in off_qn vdd 0 gyrelle_switch_bank
vport_p port_p 0 dc 0 ac 1
vport_n port_n 0 dc 0 ac 0
roff_ip off_ip vrf_off 1meg
roff_qp off_qp vrf_off 1meg
roff_in off_in vrf_off 1meg
roff_qn off_qn vrf_off 1meg

* Window 0 held on (gi and gqb high), with the whole pair moved by the
* level on vrf, as a blocker moves the RF node during a window.
vdrive_on drive_on 0 0
vbias_on vrf_on 0 {0.4 + level}
xon on_rfp on_rfn vrf_on drive_on drive_off drive_off drive_on short_bb on_ip on_qp on_in on_qn vdd 0 gyrelle_switch_bank
rport_on_p on_rfp 0 50
rport_on_n on_rfn 0 50
iprobe 0 on_ip dc 0 ac 1
ron_qp on_qp vrf_on 1meg
ron_in on_in vrf_on 1meg
ron_qn on_qn vrf_on 1meg

.control
set num_threads=1

* coupling, RF-node shunt and port shunt at the LO, from two runs: the port
* driven, then vrf driven with the port held. The second gives the coupling
* capacitance directly, since the RF node moves only a few percent in the first.
save port_p xoff.rf_p vport_p#branch
ac lin 1 450meg 450meg
let ratio = v(xoff.rf_p)
let port_current = -i(vport_p)
set port_plot = $curplot
alter vport_p acmag = 0
alter vbias_off acmag = 1
ac lin 1 450meg 450meg
let coupling = i(vport_p)/v(xoff.rf_p)
let omega = 2*pi*450e6
let ratio = {$port_plot}.ratio
let port_current = {$port_plot}.port_current
let shunt = coupling*(1 - ratio)/ratio
let port_shunt = port_current - coupling*(1 - ratio)
let coupling_pf = 1e12*imag(coupling)/omega
let rf_shunt_pf = 1e12*imag(shunt)/omega
let port_shunt_pf = 1e12*imag(port_shunt)/omega
echo "coupling_pf = $&coupling_pf"
echo "rf_shunt_pf = $&rf_shunt_pf"
echo "port_shunt_pf = $&port_shunt_pf"
alter vbias_off acmag = 0

* pair resistance at 1 Hz against the level
save on_ip xon.rf_p
set levels = ( -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 )
foreach level $levels
  alterparam level = $level
  reset
  ac lin 1 1 1
  let ohm = mag(v(on_ip) - v(xon.rf_p))
  echo "pair_curve = $level $&ohm"
  destroy all
end
.endc

.end
