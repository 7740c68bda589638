gyrelle calibration: logic and comparators trimming a stand-in for the two TIAs

.param vcm=0.6
.param rsource=300
.param lsb=1.5m
.param offset_i=7m
.param offset_q=-11m
.param comparator_offset_i=4m

.include $ROOT/circuits/gyrelle_cal.spice
.include $ROOT/circuits/gyrelle_comparator.spice

.model gyrelle_cal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/gyrelle_cal.vvp"])

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* calibration clock and reset
vclkcal clkcal 0 pulse(0 {vdd} 50n 50p 50p 49.95n 100n)
vrst_n rst_n 0 pwl(0 0 300n 0 300.05n {vdd})

xcal clkcal rst_n comp_i comp_q
+ dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0
+ swap strobe short_bb lo_en cal_done vdd vss gyrelle_cal

* TIA stand-ins
* differential output = offset + lsb x (code - 31.5), with the code read from the buffered lines
bcode_i code_i 0 v = (32*v(dac_i5) + 16*v(dac_i4) + 8*v(dac_i3) + 4*v(dac_i2) + 2*v(dac_i1) + v(dac_i0)) / {vdd}
bcode_q code_q 0 v = (32*v(dac_q5) + 16*v(dac_q4) + 8*v(dac_q3) + 4*v(dac_q2) + 2*v(dac_q1) + v(dac_q0)) / {vdd}
bplant_i plant_i 0 v = {offset_i} + {lsb} * (v(code_i) - 31.5)
bplant_q plant_q 0 v = {offset_q} + {lsb} * (v(code_q) - 31.5)
bsource_ip source_ip 0 v = {vcm} + v(plant_i) / 2
bsource_in source_in 0 v = {vcm} - v(plant_i) / 2
bsource_qp source_qp 0 v = {vcm} + v(plant_q) / 2
bsource_qn source_qn 0 v = {vcm} - v(plant_q) / 2
rsource_ip source_ip tia_ip {rsource}
rsource_in source_in tia_in {rsource}
rsource_qp source_qp tia_qp {rsource}
rsource_qn source_qn tia_qn {rsource}
cload_ip tia_ip vss 1p
cload_in tia_in vss 1p
cload_qp tia_qp vss 1p
cload_qn tia_qn vss 1p

* comparators
* The I comparator gets an extra offset, which the swapped second search must cancel. Its sign follows
* swap, as the latch's own offset does when the switches exchange the inputs.
bcomparator_offset_i comparator_ip tia_ip v = {comparator_offset_i} * (1 - 2 * v(swap) / {vdd})
xcomparator_i comparator_ip tia_in swap strobe comp_i vdd vss gyrelle_comparator
xcomparator_q tia_qp tia_qn swap strobe comp_q vdd vss gyrelle_comparator

.control
set num_threads=1
option klu
* The comparators decide on a millivolt or less; at the default reltol the
* trim codes moved by up to two with the time step.
option reltol=1e-5
tran 0.1n 6.5u 0 2n

let half = 0.5 * v(vdd)[0]
meas tran release when v(rst_n)=$&half rise=1
meas tran done when v(cal_done)=$&half rise=1
let calibration_time_us = 1e6 * (done - release)
echo "calibration_time_us = $&calibration_time_us"

let last = length(time) - 1
let code_i = floor(v(code_i)[last] + 0.5)
let code_q = floor(v(code_q)[last] + 0.5)
let residual_i_mv = 1000 * (v(tia_ip)[last] - v(tia_in)[last])
let residual_q_mv = 1000 * (v(tia_qp)[last] - v(tia_qn)[last])
echo "code_i = $&code_i"
echo "code_q = $&code_q"
echo "residual_i_mv = $&residual_i_mv"
echo "residual_q_mv = $&residual_q_mv"
.endc

.end
