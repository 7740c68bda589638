Gyrelle TIA differential, common-mode feedback and self-bias loop gains

.include $ROOT/circuits/gyrelle_tia.spice
.include $ROOT/circuits/gyrelle_offset_dac.spice
.include $ROOT/circuits/gyrelle_bias.spice

* supply and reset released
vsup vdd 0 {vdd}
vrst rst_n 0 {vdd}

xbias rst_n vrf vbt vbd vbc vdd 0 gyrelle_bias

* DAC code 32
vcode5 d5 0 {vdd}
vcode4 d4 0 0
vcode3 d3 0 0
vcode2 d2 0 0
vcode1 d1 0 0
vcode0 d0 0 0

* I channel, broken between the summing nodes and the amplifier gates, and
* between the common-mode amplifier and the tail gate. The common-mode
* feedback senses the gate side of the first break, as in the cell.
rsrc_ip vrf bb_ip 100
rsrc_in vrf bb_in 100
cpath_ip bb_ip 0 125p
cpath_in bb_in 0 125p
xnet_i bb_ip bb_in out_ip out_in sum_ip sum_in 0 gyrelle_tia_network
vprobe_ip gate_ip sum_ip dc 0 ac 0
vprobe_in gate_in sum_in dc 0 ac 0
iprobe_ip 0 sum_ip dc 0 ac 0
iprobe_in 0 sum_in dc 0 ac 0
xamp_i gate_ip gate_in out_ip out_in tail_gate_i vdd 0 gyrelle_tia_amp
xcmfb_i gate_ip gate_in cm_out_i vbt vdd 0 gyrelle_tia_cmfb
vprobe_ic tail_gate_i cm_out_i dc 0 ac 0
iprobe_ic 0 cm_out_i dc 0 ac 0
xdac_i d5 d4 d3 d2 d1 d0 sum_ip sum_in vbd vbc vdd 0 gyrelle_offset_dac
cload_ip out_ip 0 1p
cload_in out_in 0 1p
xcomp_ip 0 out_ip 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_in 0 out_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Q channel
rsrc_qp vrf bb_qp 100
rsrc_qn vrf bb_qn 100
cpath_qp bb_qp 0 125p
cpath_qn bb_qn 0 125p
xnet_q bb_qp bb_qn out_qp out_qn sum_qp sum_qn 0 gyrelle_tia_network
vprobe_qp gate_qp sum_qp dc 0 ac 0
vprobe_qn gate_qn sum_qn dc 0 ac 0
iprobe_qp 0 sum_qp dc 0 ac 0
iprobe_qn 0 sum_qn dc 0 ac 0
xamp_q gate_qp gate_qn out_qp out_qn tail_gate_q vdd 0 gyrelle_tia_amp
xcmfb_q gate_qp gate_qn cm_out_q vbt vdd 0 gyrelle_tia_cmfb
vprobe_qc tail_gate_q cm_out_q dc 0 ac 0
iprobe_qc 0 cm_out_q dc 0 ac 0
xdac_q d5 d4 d3 d2 d1 d0 sum_qp sum_qn vbd vbc vdd 0 gyrelle_offset_dac
cload_qp out_qp 0 1p
cload_qn out_qn 0 1p
xcomp_qp 0 out_qp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_qn 0 out_qn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op

* Each loop takes a voltage-injection run and a current-injection run at
* its probe, with x the driving side and y the driven side. With
* tv = v(x)/v(y) and ti = i(x into the driving side)/i(into the driven side),
* the loop gain is T = -(tv ti + 1)/(2 + ti - tv). The margin is read at the
* highest unity crossing, and a loop that never reaches unity gain reads 0.

foreach ch i q

  * differential loop at the gates
  alter @vprobe_{$ch}p[acmag] = 1
  alter @vprobe_{$ch}n[acmag] = 1
  alter @vprobe_{$ch}n[acphase] = 180
  ac dec 20 1k 10g
  let tv = (v(sum_{$ch}p) - v(sum_{$ch}n))/(v(gate_{$ch}p) - v(gate_{$ch}n))
  set vplot = $curplot
  alter @vprobe_{$ch}p[acmag] = 0
  alter @vprobe_{$ch}n[acmag] = 0
  alter @vprobe_{$ch}n[acphase] = 0
  alter @iprobe_{$ch}p[acmag] = 1
  alter @iprobe_{$ch}n[acmag] = 1
  alter @iprobe_{$ch}n[acphase] = 180
  ac dec 20 1k 10g
  let ia = -(i(vprobe_{$ch}p) - i(vprobe_{$ch}n))
  let ti = (2 - ia)/ia
  let tv = {$vplot}.tv
  let t = -(tv*ti + 1)/(2 + ti - tv)
  alter @iprobe_{$ch}p[acmag] = 0
  alter @iprobe_{$ch}n[acmag] = 0
  alter @iprobe_{$ch}n[acphase] = 0
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let k = length(tdb) - 1
  while tdb[k] < 0 and k > 0
    let k = k - 1
  end
  let frac = -tdb[k]/(tdb[k+1] - tdb[k])
  let margin = 180 + tph[k] + frac*(tph[k+1] - tph[k])
  if tdb[k] < 0
    let margin = 0
  end
  let gain = tdb[0]
  set pm_dm_{$ch} = "$&margin"
  set gain_dm_{$ch} = "$&gain"

  * self-bias common-mode loop at the gates, with the feedback closed
  alter @vprobe_{$ch}p[acmag] = 1
  alter @vprobe_{$ch}n[acmag] = 1
  ac dec 20 1k 10g
  let tv = (v(sum_{$ch}p) + v(sum_{$ch}n))/(v(gate_{$ch}p) + v(gate_{$ch}n))
  set vplot = $curplot
  alter @vprobe_{$ch}p[acmag] = 0
  alter @vprobe_{$ch}n[acmag] = 0
  alter @iprobe_{$ch}p[acmag] = 1
  alter @iprobe_{$ch}n[acmag] = 1
  ac dec 20 1k 10g
  let ia = -(i(vprobe_{$ch}p) + i(vprobe_{$ch}n))
  let ti = (2 - ia)/ia
  let tv = {$vplot}.tv
  let t = -(tv*ti + 1)/(2 + ti - tv)
  alter @iprobe_{$ch}p[acmag] = 0
  alter @iprobe_{$ch}n[acmag] = 0
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let k = length(tdb) - 1
  while tdb[k] < 0 and k > 0
    let k = k - 1
  end
  let frac = -tdb[k]/(tdb[k+1] - tdb[k])
  let margin = 180 + tph[k] + frac*(tph[k+1] - tph[k])
  if tdb[k] < 0
    let margin = 0
  end
  set pm_sb_{$ch} = "$&margin"

  * common-mode feedback loop at the tail gate, with the self-bias closed
  alter @vprobe_{$ch}c[acmag] = 1
  ac dec 20 1k 10g
  let tv = v(cm_out_{$ch})/v(tail_gate_{$ch})
  set vplot = $curplot
  alter @vprobe_{$ch}c[acmag] = 0
  alter @iprobe_{$ch}c[acmag] = 1
  ac dec 20 1k 10g
  let ia = -i(vprobe_{$ch}c)
  let ti = (1 - ia)/ia
  let tv = {$vplot}.tv
  let t = -(tv*ti + 1)/(2 + ti - tv)
  alter @iprobe_{$ch}c[acmag] = 0
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let k = length(tdb) - 1
  while tdb[k] < 0 and k > 0
    let k = k - 1
  end
  let frac = -tdb[k]/(tdb[k+1] - tdb[k])
  let margin = 180 + tph[k] + frac*(tph[k+1] - tph[k])
  if tdb[k] < 0
    let margin = 0
  end
  let gain = tdb[0]
  set pm_cm_{$ch} = "$&margin"
  set gain_cm_{$ch} = "$&gain"
end

echo phase_margin_deg = $pm_dm_i
echo phase_margin_deg = $pm_dm_q
echo loop_gain_db = $gain_dm_i
echo loop_gain_db = $gain_dm_q
echo cm_phase_margin_deg = $pm_cm_i
echo cm_phase_margin_deg = $pm_cm_q
echo cm_loop_gain_db = $gain_cm_i
echo cm_loop_gain_db = $gain_cm_q
echo self_bias_phase_margin_deg = $pm_sb_i
echo self_bias_phase_margin_deg = $pm_sb_q
.endc
.end
