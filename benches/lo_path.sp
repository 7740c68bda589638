Gyrelle LO path: divider, LO buffers and switch bank at a 450 MHz LO

.param fclk=900e6

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* clock and enable
vclk clk2x 0 pulse(0 {vdd} 2n 50p 50p {0.5/fclk-50p} {1/fclk})
venable enable_src 0 {vdd}
renable enable_src lo_en 100

xdiv clk2x lo_en loi loib loq loqb vdd 0 gyrelle_divider
xbuf loi loib loq loqb lo_en drive_i drive_ib drive_q drive_qb vdd 0 gyrelle_lo_buffer
xbank rfp rfn vrf drive_i drive_ib drive_q drive_qb 0 bb_ip bb_qp bb_in bb_qn vdd 0 gyrelle_switch_bank

* vrf, a stand-in for the bias block divider
vvrf vrf_src 0 {0.4/1.8*vdd}
rvrf vrf_src vrf 100k
cvrf vrf 0 10n

* terminated RF port
rport_p rfp 0 50
rport_n rfn 0 50

* baseband inputs at the TIA virtual ground
vtia tia_ref 0 0.55
rbb_ip bb_ip tia_ip 2k
cbb_ip tia_ip tia_ref 250p
rbb_qp bb_qp tia_qp 2k
cbb_qp tia_qp tia_ref 250p
rbb_in bb_in tia_in 2k
cbb_in tia_in tia_ref 250p
rbb_qn bb_qn tia_qn 2k
cbb_qn tia_qn tia_ref 250p

* pair resistance probe
* A second bank, its last stages driven to hold gi and gqb high, holds window 0 on, and a 1 Hz test current into its I+ node
* sees only the series pair because every capacitor is open at that frequency.
xprobe probe_rfp probe_rfn vrf 0 vdd vdd 0 0 probe_ip probe_qp probe_in probe_qn vdd 0 gyrelle_switch_bank
iprobe 0 probe_ip dc 0 ac 1
rprobe_p probe_rfp 0 50
rprobe_n probe_rfn 0 50
rprobe_qp probe_qp vrf 1meg
rprobe_in probe_in vrf 1meg
rprobe_qn probe_qn vrf 1meg

.option klu
* A 10 ps step limit holds the window figures to a few hundredths of a degree,
* where 50 ps steps moved them by up to 0.3 degree
.tran 50p 104n 0 10p

.control
set num_threads=1
run

* power over the last 18 LO cycles, timing over the last 6
let tlo = 2/900e6
let tstart = 104e-9 - 18*tlo
let tlast = 104e-9 - 7*tlo
let vfull = v(vdd_src)[0]
let vhalf = 0.5*vfull
let vlow = 0.1*vfull
let vhigh = 0.9*vfull

* I/Q spacing and duty over six cycles
let ti = vector(6)
let tq = vector(6)
let tf = vector(6)
let k = 0
while k < 6
  let n = k + 1
  meas tran t_meas when v(loi)=$&vhalf rise=$&n td=$&tlast > /dev/null
  let ti[k] = t_meas
  meas tran t_meas when v(loq)=$&vhalf rise=$&n td=$&tlast > /dev/null
  let tq[k] = t_meas
  meas tran t_meas when v(loi)=$&vhalf fall=$&n td=$&tlast > /dev/null
  let tf[k] = t_meas
  let k = k + 1
end
let spacing = mean(tq) - mean(ti)
if spacing < 0
  let spacing = spacing + tlo
end
let iq_phase_error_deg = abs(spacing/tlo*360 - 90)
let high = mean(tf) - mean(ti)
if high < 0
  let high = high + tlo
end
let duty_i_pct = high/tlo*100

* slowest 10-90% edge of the gate lines
* Each edge is timed from its own first crossing, since the divider's input
* bias still drifts and the LO period is not yet exactly two clock periods.
let edge = 0
foreach line xbank.gi xbank.gib xbank.gq xbank.gqb
  meas tran t_low when v($line)=$&vlow rise=1 td=$&tlast > /dev/null
  meas tran t_high when v($line)=$&vhigh rise=1 td=$&t_low > /dev/null
  let rise = t_high - t_low
  meas tran t_high when v($line)=$&vhigh fall=1 td=$&tlast > /dev/null
  meas tran t_low when v($line)=$&vlow fall=1 td=$&t_high > /dev/null
  let fall = t_low - t_high
  let edge = max(edge, max(rise, fall))
end
let edge_ps = edge*1e12

* highest crossing of complementary gate lines
let cross = 0
let k = 1
while k < 5
  meas tran v_cross find v(xbank.gi) when v(xbank.gi)=v(xbank.gib) cross=$&k td=$&tlast > /dev/null
  let cross = max(cross, v_cross)
  meas tran v_cross find v(xbank.gq) when v(xbank.gq)=v(xbank.gqb) cross=$&k td=$&tlast > /dev/null
  let cross = max(cross, v_cross)
  let k = k + 1
end
let overlap_v = cross

* switch conduction windows
* A window conducts while both of its gate lines are above vrf plus 0.6 V, the
* switch turn-on level. The I phase is the centre of windows 0 and 2, the Q
* phase that of windows 1 and 3.
let vwin = v(vrf_src)[0] + 0.6
let window0 = 0.5*(v(xbank.gi) + v(xbank.gqb) - abs(v(xbank.gi) - v(xbank.gqb)))
let window1 = 0.5*(v(xbank.gi) + v(xbank.gq) - abs(v(xbank.gi) - v(xbank.gq)))
let window2 = 0.5*(v(xbank.gib) + v(xbank.gq) - abs(v(xbank.gib) - v(xbank.gq)))
let window3 = 0.5*(v(xbank.gib) + v(xbank.gqb) - abs(v(xbank.gib) - v(xbank.gqb)))
let centre = vector(4)
let width = vector(4)
let missing = 0
let k = 0
foreach window window0 window1 window2 window3
  let centre_sum = 0
  let width_sum = 0
  let n = 1
  while n < 7
    let t_on = -1
    let t_off = -1
    meas tran t_on when $window=$&vwin rise=$&n td=$&tlast > /dev/null
    meas tran t_off when $window=$&vwin fall=1 td=$&t_on > /dev/null
    if t_on < 0 or t_off < t_on
      let missing = 1
    end
    let width_sum = width_sum + t_off - t_on
    let centre_sum = centre_sum + 0.5*(t_on + t_off) - n*tlo
    let n = n + 1
  end
  let cycles = (centre_sum/6 - tlast)/tlo
  let centre[k] = (cycles - floor(cycles))*360
  let width[k] = width_sum/6/tlo*100
  let k = k + 1
end

* I and Q phases, angle differences folded into -180 to 180 degrees
let angle = centre[2] - 180 - centre[0]
let angle = angle - 360*floor((angle + 180)/360)
let phase_i = centre[0] + angle/2
let angle = centre[3] - 180 - centre[1]
let angle = angle - 360*floor((angle + 180)/360)
let phase_q = centre[1] + angle/2
let angle = phase_q - phase_i - 90
let angle = angle - 360*floor((angle + 180)/360)
let window_iq_error_deg = abs(angle)
let window_width_spread_pct = vecmax(width) - vecmin(width)
if missing > 0
  let window_iq_error_deg = 180
  let window_width_spread_pct = 100
end

* divider and buffer power over whole LO cycles
let supply_power = -v(vdd_src)*i(vsupply)
meas tran p_meas avg supply_power from=$&tstart to=104e-9 > /dev/null
let lo_power_mw = p_meas*1e3

print iq_phase_error_deg duty_i_pct edge_ps overlap_v lo_power_mw
print window_iq_error_deg window_width_spread_pct

ac lin 1 1 1
let switch_pair_ohm = mag(v(probe_ip) - v(xprobe.rf_p))
print switch_pair_ohm
.endc

.end
