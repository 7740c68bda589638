Gyrelle bias loop gains: bandgap, DAC reference and tail reference

.include $ROOT/circuits/gyrelle_tia.spice
.include $ROOT/circuits/gyrelle_offset_dac.spice
.include $ROOT/circuits/gyrelle_bias.spice

* supply and reset released
vsup vdd 0 {vdd}
vrst rst_n 0 {vdd}

* Tail reference loop broken at its amplifier input (Tian's probe). The core
* also holds a closed copy of the DAC reference, whose lines are left open.
xbias rst_n vrf vbt spare_vbd spare_vbc vr vsense vdd 0 gyrelle_bias_core
vprobe_tail vsense vr dc 0 ac 0
iprobe_tail 0 vr dc 0 ac 0

* bandgap loop broken between its amplifier and the gate line
xbandgap vbg bg_drive bg_gate vdd 0 gyrelle_bandgap
vprobe_bg bg_gate bg_drive dc 0 ac 0
iprobe_bg 0 bg_drive dc 0 ac 0

* DAC reference loop broken at its amplifier input
xdacref vbg rst_n 0 vbd vbc dac_vr dac_sense vdd 0 gyrelle_dac_reference
vprobe_dac dac_sense dac_vr dc 0 ac 0
iprobe_dac 0 dac_vr dc 0 ac 0

* DAC code 32
vcode5 d5 0 {vdd}
vcode4 d4 0 0
vcode3 d3 0 0
vcode2 d2 0 0
vcode1 d1 0 0
vcode0 d0 0 0

* I and Q channels as loads of the tail and DAC lines
rsrc_ip vrf bb_ip 100
rsrc_in vrf bb_in 100
cpath_ip bb_ip 0 125p
cpath_in bb_in 0 125p
xtia_i bb_ip bb_in out_ip out_in sum_ip sum_in vbt vdd 0 gyrelle_tia
xdac_i d5 d4 d3 d2 d1 d0 sum_ip sum_in vbd vbc vdd 0 gyrelle_offset_dac
cload_ip out_ip 0 1p
cload_in out_in 0 1p

rsrc_qp vrf bb_qp 100
rsrc_qn vrf bb_qn 100
cpath_qp bb_qp 0 125p
cpath_qn bb_qn 0 125p
xtia_q bb_qp bb_qn out_qp out_qn sum_qp sum_qn vbt vdd 0 gyrelle_tia
xdac_q d5 d4 d3 d2 d1 d0 sum_qp sum_qn vbd vbc vdd 0 gyrelle_offset_dac
cload_qp out_qp 0 1p
cload_qn out_qn 0 1p

.control
set num_threads=1
op
let vbg_op = v(vbg)
set bandgap_v = "$&vbg_op"

* Each loop takes a voltage-injection run and a current-injection run at
* its probe, with x the driven side and y the side that feeds the loop on.
* With tv = v(x)/v(y) and ti = i(into x)/i(into y), the loop gain is
* T = -(tv ti + 1)/(2 + ti - tv).

* bandgap loop
alter @vprobe_bg[acmag] = 1
ac dec 20 1k 10g
let tv = v(bg_drive)/v(bg_gate)
set vplot = $curplot
alter @vprobe_bg[acmag] = 0
alter @iprobe_bg[acmag] = 1
ac dec 20 1k 10g
let ia = -i(vprobe_bg)
let ti = (1 - ia)/ia
let tv = {$vplot}.tv
let loop = -(tv*ti + 1)/(2 + ti - tv)
alter @iprobe_bg[acmag] = 0
let tdb = db(loop)
let tph = 180/pi*cph(loop)
let dc_gain = tdb[0]
set bg_gain = "$&dc_gain"
let k = length(tdb) - 1
while tdb[k] < 0
  let k = k - 1
end
let frac = -tdb[k]/(tdb[k+1] - tdb[k])
let margin = 180 + tph[k] + frac*(tph[k+1] - tph[k])
set pm_bg = "$&margin"

* DAC reference loop
alter @vprobe_dac[acmag] = 1
ac dec 20 1k 10g
let tv = v(dac_vr)/v(dac_sense)
set vplot = $curplot
alter @vprobe_dac[acmag] = 0
alter @iprobe_dac[acmag] = 1
ac dec 20 1k 10g
let ia = -i(vprobe_dac)
let ti = (1 - ia)/ia
let tv = {$vplot}.tv
let loop = -(tv*ti + 1)/(2 + ti - tv)
alter @iprobe_dac[acmag] = 0
let tdb = db(loop)
let tph = 180/pi*cph(loop)
let dc_gain = tdb[0]
set dac_gain = "$&dc_gain"
let k = length(tdb) - 1
while tdb[k] < 0
  let k = k - 1
end
let frac = -tdb[k]/(tdb[k+1] - tdb[k])
let margin = 180 + tph[k] + frac*(tph[k+1] - tph[k])
set pm_dac = "$&margin"

* tail reference loop
alter @vprobe_tail[acmag] = 1
ac dec 20 1k 10g
let tv = v(vr)/v(vsense)
set vplot = $curplot
alter @vprobe_tail[acmag] = 0
alter @iprobe_tail[acmag] = 1
ac dec 20 1k 10g
let ia = -i(vprobe_tail)
let ti = (1 - ia)/ia
let tv = {$vplot}.tv
let loop = -(tv*ti + 1)/(2 + ti - tv)
alter @iprobe_tail[acmag] = 0
let tdb = db(loop)
let tph = 180/pi*cph(loop)
let dc_gain = tdb[0]
set tail_gain = "$&dc_gain"
let k = length(tdb) - 1
while tdb[k] < 0
  let k = k - 1
end
let frac = -tdb[k]/(tdb[k+1] - tdb[k])
let margin = 180 + tph[k] + frac*(tph[k+1] - tph[k])
set pm_tail = "$&margin"

echo bandgap_v = $bandgap_v
echo bandgap_loop_gain_db = $bg_gain
echo bandgap_phase_margin_deg = $pm_bg
echo dac_ref_loop_gain_db = $dac_gain
echo ref_phase_margin_deg = $pm_dac
echo tail_ref_loop_gain_db = $tail_gain
echo ref_phase_margin_deg = $pm_tail
.endc
.end
