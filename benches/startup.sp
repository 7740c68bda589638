Gyrelle start-up, supply ramp from 0 V with reset held, against the same deck from its operating point

* The blocks are placed here as in gyrelle_rx, each fed through its own
* current probe. The calibration logic is held in reset, so its outputs are
* tied to their reset levels: short_bb and the DAC MSB high, the rest low.

* Default sparse solver: with KLU the ff_hot ramp needed about 40 Newton
* iterations a timepoint from about 5 us on and did not finish in 30 minutes.
.param t_ramp=20u t_after=2u start_level=0 t_dip=1 reset_level=0

* supply through the package, ramping from start_level, optional dip to 0 V
vsupply supply 0 pwl(0 {start_level*vdd} {t_ramp} {vdd} {t_dip} {vdd} {t_dip+0.1u} 0 {t_dip+2.1u} 0 {t_dip+2.2u} {vdd})
rsupply supply vdd 0.5

* per-block current probes
vprobe_bias vdd vdd_bias 0
vprobe_tia_i vdd vdd_tia_i 0
vprobe_tia_q vdd vdd_tia_q 0
vprobe_divider vdd vdd_divider 0
vprobe_rest vdd vdd_rest 0

* reset levels of the logic; RST_N falls just before a dip when reset_level is 1
vreset_pin rst_n 0 pwl(0 {reset_level*vdd} {t_dip-0.1u} {reset_level*vdd} {t_dip-0.1u+50p} 0)
rtie_short short_bb vdd_rest 1k
rtie_msb msb vdd_rest 1k
rtie_low low 0 1k

* port terminated, CLK2X idle
rport_p rfp 0 50
rport_n rfn 0 50
rclk2x clk2x 0 50

xdivider clk2x low lo_i lo_ib lo_q lo_qb vdd_divider 0 gyrelle_divider
xlobuf lo_i lo_ib lo_q lo_qb low drive_i drive_ib drive_q drive_qb vdd_rest 0 gyrelle_lo_buffer
xswitch rfp rfn vrf drive_i drive_ib drive_q drive_qb short_bb bb_ip bb_qp bb_in bb_qn vdd_rest 0 gyrelle_switch_bank
xbias low vrf bias_tail bias_dac bias_cascode vdd_bias 0 gyrelle_bias
xtia_i bb_ip bb_in outip outin sum_ip sum_in bias_tail vdd_tia_i 0 gyrelle_tia
xdac_i msb low low low low low sum_ip sum_in bias_dac bias_cascode vdd_rest 0 gyrelle_offset_dac
xcomp_i outip outin low low comp_i vdd_rest 0 gyrelle_comparator
xtia_q bb_qp bb_qn outqp outqn sum_qp sum_qn bias_tail vdd_tia_q 0 gyrelle_tia
xdac_q msb low low low low low sum_qp sum_qn bias_dac bias_cascode vdd_rest 0 gyrelle_offset_dac
xcomp_q outqp outqn low low comp_q vdd_rest 0 gyrelle_comparator

cload_ip outip 0 1p
cload_in outin 0 1p
cload_qp outqp 0 1p
cload_qn outqn 0 1p

* Copy of the DAC's MSB source and cascode, its drain at the summing-node
* level. Its 33 gates add about a twelfth to the unit line's load, which
* slows the line a little against the chip.
xcopy_source copy_s bias_dac vdd_rest vdd_rest sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xcopy_cascode copy_x bias_cascode copy_s vdd_rest sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe_dac copy_x 0 0.6

.csparam t_probe={t_ramp+t_after}
.csparam t_probe_start={t_ramp+t_after-100n}
.csparam t_release={t_ramp+5u}
.csparam t_release_start={t_ramp+5u-20n}

.tran 10n {t_ramp+5u} 0 20n uic

.control
set num_threads=1
save i(vprobe_bias) i(vprobe_tia_i) i(vprobe_tia_q) i(vprobe_divider) v(xbias.xcore.vbg) i(vprobe_dac)

* from 0 V with every node at 0 V
run
meas tran ramp_bias avg i(vprobe_bias) from=$&t_probe_start to=$&t_probe > /dev/null
meas tran ramp_tia_i avg i(vprobe_tia_i) from=$&t_probe_start to=$&t_probe > /dev/null
meas tran ramp_tia_q avg i(vprobe_tia_q) from=$&t_probe_start to=$&t_probe > /dev/null
meas tran ramp_divider avg i(vprobe_divider) from=$&t_probe_start to=$&t_probe > /dev/null
meas tran ramp_bandgap avg v(xbias.xcore.vbg) from=$&t_probe_start to=$&t_probe > /dev/null
meas tran release_20u avg i(vprobe_dac) from=$&t_release_start to=$&t_release > /dev/null

* the same deck from its operating point at full supply
alterparam start_level=1
reset
tran 10n 2.2u 0 20n
meas tran op_bias avg i(vprobe_bias) from=2.1u to=2.2u > /dev/null
meas tran op_tia_i avg i(vprobe_tia_i) from=2.1u to=2.2u > /dev/null
meas tran op_tia_q avg i(vprobe_tia_q) from=2.1u to=2.2u > /dev/null
meas tran op_divider avg i(vprobe_divider) from=2.1u to=2.2u > /dev/null
meas tran op_bandgap avg v(xbias.xcore.vbg) from=2.1u to=2.2u > /dev/null
meas tran op_dac avg i(vprobe_dac) from=2.1u to=2.2u > /dev/null

let ratio_bias = tran1.ramp_bias / op_bias
let ratio_tia_i = tran1.ramp_tia_i / op_tia_i
let ratio_tia_q = tran1.ramp_tia_q / op_tia_q
let ratio_divider = tran1.ramp_divider / op_divider
* vbg across its own resistor, so its ratio is the bandgap's branch current ratio
let ratio_bandgap = tran1.ramp_bandgap / op_bandgap
let bias_ua = op_bias * 1e6
let tia_i_ua = op_tia_i * 1e6
let tia_q_ua = op_tia_q * 1e6
let divider_ua = op_divider * 1e6
echo "bias_current_ua = $&bias_ua"
echo "tia_i_current_ua = $&tia_i_ua"
echo "tia_q_current_ua = $&tia_q_ua"
echo "divider_current_ua = $&divider_ua"
echo "current_ratio = $&ratio_bias"
echo "current_ratio = $&ratio_tia_i"
echo "current_ratio = $&ratio_tia_q"
echo "current_ratio = $&ratio_divider"
echo "current_ratio = $&ratio_bandgap"
echo "bandgap_v = $&op_bandgap"

* DAC current at the end of the 5 us reset, after other ramps from 0 V
* Gear, since the trapezoidal rule rings by 4% a step on the probe current,
* and a 10 ns step: at 20 ns the 50 ns ramp read 0.13% low when slow and hot,
* and 5 ns moved it by 0.02% more.
alterparam start_level=0
alterparam t_ramp=50n
reset
option method=gear
tran 10n 5.05u 0 10n uic
meas tran release_50n avg i(vprobe_dac) from=5.03u to=5.05u > /dev/null
alterparam t_ramp=2u
reset
option method=gear
tran 10n 7u 0 10n uic
meas tran release_2u avg i(vprobe_dac) from=6.98u to=7u > /dev/null
alterparam t_ramp=100u
reset
option method=gear
tran 10n 105u 0 10n uic
meas tran release_100u avg i(vprobe_dac) from=104.98u to=105u > /dev/null

* and after a 2 us dip to 0 V from operation, RST_N low from just before it
alterparam start_level=1
alterparam t_ramp=10n
alterparam t_dip=1u
alterparam reset_level=1
reset
option method=gear
tran 10n 8.2u 0 10n
meas tran release_dip avg i(vprobe_dac) from=8.18u to=8.2u > /dev/null

let dac_ratio_50n = tran3.release_50n / tran2.op_dac
let dac_ratio_2u = tran4.release_2u / tran2.op_dac
let dac_ratio_20u = tran1.release_20u / tran2.op_dac
let dac_ratio_100u = tran5.release_100u / tran2.op_dac
let dac_ratio_dip = release_dip / tran2.op_dac
echo "dac_current_ratio = $&dac_ratio_50n"
echo "dac_current_ratio = $&dac_ratio_2u"
echo "dac_current_ratio = $&dac_ratio_20u"
echo "dac_current_ratio = $&dac_ratio_100u"
echo "dac_current_ratio = $&dac_ratio_dip"
.endc

.end
