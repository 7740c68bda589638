Gyrelle drawn core between its LO pre-drivers and the TIAs, 450 MHz LO

.include $ROOT/circuits/gyrelle_divider.spice
.include $ROOT/circuits/gyrelle_lo_buffer.spice
.include $ROOT/circuits/gyrelle_tia.spice
.include $ROOT/circuits/gyrelle_bias.spice

.param fclk=900e6

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* clock and controls, as the logic leaves them after calibration
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {0.5/fclk-50p} {1/fclk})
rclk clk_src clk2x 50
venable enable_src 0 {vdd}
renable enable_src lo_en 100
vreset reset_src 0 {vdd}
rreset reset_src rst_n 100
vshort short_src 0 0
rshort short_src short_bb 100

* LO path into the core
xdiv clk2x lo_en loi loib loq loqb vdd 0 gyrelle_divider
xbuf loi loib loq loqb lo_en drive_i drive_ib drive_q drive_qb vdd 0 gyrelle_lo_buffer
xbank rfp rfn vrf drive_i drive_ib drive_q drive_qb short_bb bb_ip bb_qp bb_in bb_qn vdd 0 gyrelle_switch_bank

* terminated RF port
rport_p rfp 0 50
rport_n rfn 0 50

* bias and TIAs behind the core
xbias rst_n vrf bias_tail bias_dac bias_cascode vdd 0 gyrelle_bias
xtia_i bb_ip bb_in outip outin sum_ip sum_in bias_tail vdd 0 gyrelle_tia
xtia_q bb_qp bb_qn outqp outqn sum_qp sum_qn bias_tail vdd 0 gyrelle_tia
cload_ip outip 0 1p
cload_in outin 0 1p
cload_qp outqp 0 1p
cload_qn outqn 0 1p

* pair resistance probe
* A second core with its last stages held so that gi and gqb are high keeps
* window 0 on. At 1 Hz every capacitor is open, so a test current into its
* I+ node sees the series pair alone. The Q+ node, with every switch on it
* off, gives the path capacitance at 1 MHz.
xprobe probe_rfp probe_rfn vrf 0 vdd vdd 0 0 probe_ip probe_qp probe_in probe_qn vdd 0 gyrelle_switch_bank
iprobe 0 probe_ip dc 0 ac 1
iprobe_c 0 probe_qp dc 0 ac 0
rprobe_p probe_rfp 0 50
rprobe_n probe_rfn 0 50
rprobe_qp probe_qp vrf 1meg
rprobe_in probe_in vrf 1meg
rprobe_qn probe_qn vrf 1meg

.option klu
.tran 50p 20n 0 10p

.control
set num_threads=1
save xbank.gi xbank.gib xbank.gq xbank.gqb vdd_src
run

* timing over the last three LO cycles
let tlo = 2/900e6
let tlast = 20e-9 - 3.5*tlo
let vfull = v(vdd_src)[0]
let vlow = 0.1*vfull
let vhigh = 0.9*vfull
let failed = 0

* slowest 10-90% edge of the gate lines
* Each edge is timed from its own first crossing, since the divider's input
* bias still drifts and the LO period is not yet exactly two clock periods.
let edge = 0
foreach line xbank.gi xbank.gib xbank.gq xbank.gqb
  let t_low = -1
  let t_high = -1
  meas tran t_low when v($line)=$&vlow rise=1 td=$&tlast > /dev/null
  meas tran t_high when v($line)=$&vhigh rise=1 td=$&t_low > /dev/null
  if t_low < 0 or t_high < t_low
    let failed = 1
  end
  let rise = t_high - t_low
  let t_low = -1
  let t_high = -1
  meas tran t_high when v($line)=$&vhigh fall=1 td=$&tlast > /dev/null
  meas tran t_low when v($line)=$&vlow fall=1 td=$&t_high > /dev/null
  if t_high < 0 or t_low < t_high
    let failed = 1
  end
  let fall = t_low - t_high
  let edge = max(edge, max(rise, fall))
end
let edge_ps = edge*1e12

* highest crossing of complementary gate lines
let cross = 0
let k = 1
while k < 5
  let v_cross = -1
  meas tran v_cross find v(xbank.gi) when v(xbank.gi)=v(xbank.gib) cross=$&k td=$&tlast > /dev/null
  if v_cross < 0
    let failed = 1
  end
  let cross = max(cross, v_cross)
  let v_cross = -1
  meas tran v_cross find v(xbank.gq) when v(xbank.gq)=v(xbank.gqb) cross=$&k td=$&tlast > /dev/null
  if v_cross < 0
    let failed = 1
  end
  let cross = max(cross, v_cross)
  let k = k + 1
end
let overlap_v = cross

if failed > 0
  echo "a gate-line measurement failed"
else
  print edge_ps overlap_v
end

* pair resistance at 1 Hz
save probe_ip probe_qp xprobe.rf_p
ac lin 1 1 1
let switch_pair_ohm = mag(v(probe_ip) - v(xprobe.rf_p))
print switch_pair_ohm
set pair = $&switch_pair_ohm

* path capacitance at 1 MHz from the Q+ node, whose switches are all off
alter iprobe ac = 0
alter iprobe_c ac = 1
ac lin 1 1e6 1e6
let path_pf = 1e12/(2*pi*1e6*mag(v(probe_qp)))

* path pole, C against 100 ohm and two pairs, in parallel with Rin
let path_ohm = 1/(1/(100 + 2*$pair) + 1/2000)
let path_pole_mhz = 1e6/(2*pi*path_ohm*path_pf)
print path_pf path_pole_mhz
.endc

.end
