Gyrelle noise figure, an estimate from .noise with the switches held on for one window

* ngspice has no periodic noise analysis, so the I path is held in its first
* window (rfp to I+, rfn to I-) and the static noise factor is divided by
* sinc^2 of the 25% window (0.81), the share of the folded source noise that
* is wanted signal. The result is an estimate, and is printed as one.

.param source_noisy=1

* 100 ohm differential port, 1 V open-circuit differential. At 2 MHz the
* on-chip RF coupling capacitors would block the port, which they never do at
* the LO, so a noiseless bench inductor is tuned to resonate them out.
.param tune=1n
vsource_p src_p 0 dc 0 ac 0.5
vsource_n src_n 0 dc 0 ac -0.5
rport_p src_p tune_p 50 noisy={source_noisy}
rport_n src_n tune_n 50 noisy={source_noisy}
ltune_p tune_p rfp {tune}
ltune_n tune_n rfn {tune}

vsupply vdd 0 {vdd}
vreset rst_n 0 {vdd}

* first window held on, short_bb off, DAC at mid code
* the last stages invert, so their inputs are driven to the opposite levels
vdrive_i drive_i 0 0
vdrive_qb drive_qb 0 0
vdrive_ib drive_ib 0 {vdd}
vdrive_q drive_q 0 {vdd}
vshort short_bb 0 0
vmsb msb 0 {vdd}
vlow low 0 0

xswitch rfp rfn vrf drive_i drive_ib drive_q drive_qb short_bb bb_ip bb_qp bb_in bb_qn vdd 0 gyrelle_switch_bank
xbias rst_n vrf bias_tail bias_dac bias_cascode vdd 0 gyrelle_bias
xtia_i bb_ip bb_in outip outin sum_ip sum_in bias_tail vdd 0 gyrelle_tia
xdac_i msb low low low low low sum_ip sum_in bias_dac bias_cascode vdd 0 gyrelle_offset_dac
xtia_q bb_qp bb_qn outqp outqn sum_qp sum_qn bias_tail vdd 0 gyrelle_tia
xdac_q msb low low low low low sum_qp sum_qn bias_dac bias_cascode vdd 0 gyrelle_offset_dac

cload_ip outip 0 1p
cload_in outin 0 1p
cload_qp outqp 0 1p
cload_qn outqn 0 1p

.control
set num_threads=1

* coupling capacitance at 2 MHz, then the inductor that cancels it
ac lin 1 2e6 2e6
let coupling = (v(rfp) - v(xswitch.rf_p)) / (-i(vsource_p))
let capacitance = -1 / (2 * pi * 2e6 * imag(coupling))
let inductance = 1 / ((2 * pi * 2e6)^2 * capacitance)
let coupling_pf = capacitance * 1e12
echo "coupling_pf = $&coupling_pf"
alterparam tune = $&inductance
reset

* output noise at 2 MHz with and without the port's own noise
noise v(outip,outin) vsource_p lin 3 1e6 3e6
setplot noise1
let total = onoise_spectrum[1]
alterparam source_noisy=0
reset
noise v(outip,outin) vsource_p lin 3 1e6 3e6
setplot noise3
let others = onoise_spectrum[1]

let sinc = sin(pi/4) / (pi/4)
let static_factor = noise1.total^2 / (noise1.total^2 - noise3.others^2)
let nf_estimate_db = 10 * log10(static_factor / sinc^2)
let output_noise_nv = noise1.total * 1e9
echo "output_noise_nv_per_rthz = $&output_noise_nv"
echo "nf_db = $&nf_estimate_db"
echo "nf_db_is_an_estimate_from_noise = 1"
.endc

.end
