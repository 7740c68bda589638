Gyrelle start-up, supply ramp from 0 V with reset held, against the same deck from its operating point

* The blocks are placed here as in gyrelle_rx, each fed through its own
* current probe. The calibration logic is held in reset, so its outputs are
* tied to their reset levels: short_bb and the DAC MSB high, the rest low.

* Default sparse solver: with KLU the ff_hot ramp needed about 40 Newton
* iterations a timepoint from about 5 us on and did not finish in 30 minutes.
.param t_ramp=20u t_after=2u start_level=0

* supply through the package, ramping from start_level
vsupply supply 0 pwl(0 {start_level*vdd} {t_ramp} {vdd})
rsupply supply vdd 0.5

* per-block current probes
vprobe_bias vdd vdd_bias 0
vprobe_tia_i vdd vdd_tia_i 0
vprobe_tia_q vdd vdd_tia_q 0
vprobe_divider vdd vdd_divider 0
vprobe_rest vdd vdd_rest 0

* reset levels of the logic
vreset_pin rst_n 0 0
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

.csparam t_probe={t_ramp+t_after}
.csparam t_probe_start={t_ramp+t_after-100n}

.tran 10n {t_ramp+t_after} 0 20n uic

.control
set num_threads=1
save i(vprobe_bias) i(vprobe_tia_i) i(vprobe_tia_q) i(vprobe_divider) v(xbias.xcore.vbg)

* from 0 V with every node at 0 V
run
meas tran ramp_bias avg i(vprobe_bias) from=$&t_probe_start to=$&t_probe > /dev/null
meas tran ramp_tia_i avg i(vprobe_tia_i) from=$&t_probe_start to=$&t_probe > /dev/null
meas tran ramp_tia_q avg i(vprobe_tia_q) from=$&t_probe_start to=$&t_probe > /dev/null
meas tran ramp_divider avg i(vprobe_divider) from=$&t_probe_start to=$&t_probe > /dev/null
meas tran ramp_bandgap avg v(xbias.xcore.vbg) from=$&t_probe_start to=$&t_probe > /dev/null

* the same deck from its operating point at full supply
alterparam start_level=1
reset
tran 10n 2.2u 0 20n
meas tran op_bias avg i(vprobe_bias) from=2.1u to=2.2u > /dev/null
meas tran op_tia_i avg i(vprobe_tia_i) from=2.1u to=2.2u > /dev/null
meas tran op_tia_q avg i(vprobe_tia_q) from=2.1u to=2.2u > /dev/null
meas tran op_divider avg i(vprobe_divider) from=2.1u to=2.2u > /dev/null
meas tran op_bandgap avg v(xbias.xcore.vbg) from=2.1u to=2.2u > /dev/null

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
.endc

.end
