Gyrelle TIA closed-loop response, supply ripple and common-mode step, one channel

.include $ROOT/circuits/gyrelle_tia.spice
.include $ROOT/circuits/gyrelle_offset_dac.spice
.include $ROOT/circuits/gyrelle_bias.spice

.param t_step=400n v_step=20m
.csparam t_step={t_step}

* supplies, the TIA on its own source to read its current, and a 20 mV step
* of the digital core's supply for the common-mode loops
vsup vdd 0 dc {vdd} ac 0 pwl(0 {vdd} {t_step} {vdd} {t_step+1n} {vdd+v_step})
vtia vdd vdd_tia 0
vrst rst_n 0 {vdd}

xbias rst_n vrf vbt vbd vbc vdd 0 gyrelle_bias

* differential source, 100 ohm into each 125 pF path node
vsrc_p src_p vrf dc 0 ac 0.5
vsrc_n src_n vrf dc 0 ac 0.5 180
rsrc_p src_p bb_ip 100
rsrc_n src_n bb_in 100
cpath_p bb_ip 0 125p
cpath_n bb_in 0 125p

xtia bb_ip bb_in outp outn sump sumn vbt vdd_tia 0 gyrelle_tia

* next stage and comparator input
cload_p outp 0 1p
cload_n outn 0 1p
xcomp_p 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_n 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC at mid code
vcode5 d5 0 {vdd}
vcode4 d4 0 0
vcode3 d3 0 0
vcode2 d2 0 0
vcode1 d1 0 0
vcode0 d0 0 0
xdac d5 d4 d3 d2 d1 d0 sump sumn vbd vbc vdd 0 gyrelle_offset_dac

.control
set num_threads=1

* tail headroom
op
let tail_saturation_margin_v = @m.xtia.xamp.xtail.msky130_fd_pr__pfet_01v8[vds] - @m.xtia.xamp.xtail.msky130_fd_pr__pfet_01v8[vdsat]
let tail_vds_v = @m.xtia.xamp.xtail.msky130_fd_pr__pfet_01v8[vds]
set tail_saturation_margin_v = "$&tail_saturation_margin_v"
set tail_vds_v = "$&tail_vds_v"

* Power before the step, from the transient so that a false operating point
* would show. The edge itself gives a dip of about 1.5 mV through the tail
* capacitances; the loops answer with the rise after it, so the peak, the
* undershoot below the final value and the settling to 10% are read from the
* rise on.
tran 0.1n 1.4u 0 1n
meas tran tia_current avg i(vtia) from=300n to=390n > /dev/null
meas tran supply avg v(vdd) from=300n to=390n > /dev/null
meas tran outp_before avg v(outp) from=300n to=390n > /dev/null
meas tran outn_before avg v(outn) from=300n to=390n > /dev/null
let power = 1000*tia_current*supply
let cmout = (outp_before + outn_before)/2
set power = "$&power"
set cmout = "$&cmout"
let cm = 1000*(v(outp) + v(outn))/2
let k = 0
while time[k] < t_step
  let k = k + 1
end
let last = length(time) - 1
let deviation = cm - cm[k-1]
let after = deviation[k,last]
let peak = vecmax(after)
let kpeak = k
while deviation[kpeak] < peak
  let kpeak = kpeak + 1
end
let final = deviation[last]
let undershoot = 100*(final - vecmin(deviation[kpeak,last]))/peak
let j = last
while abs(deviation[j] - final) < 0.1*peak
  let j = j - 1
end
let settle = 1e9*(time[j+1] - t_step)
set step_peak = "$&peak"
set step_undershoot = "$&undershoot"
set step_final = "$&final"
set step_settle = "$&settle"

ac dec 50 1k 1g
let gdb = db((v(outp) - v(outn))/(v(bb_ip) - v(bb_in)))
let f = real(frequency)
let gmax = vecmax(gdb)
let k = 0
while gdb[k] < gmax
  let k = k + 1
end
let kmax = k

* -3 dB below the peak on the high side
let k = kmax
while gdb[k] > gmax - 3
  let k = k + 1
end
let frac = (gmax - 3 - gdb[k-1])/(gdb[k] - gdb[k-1])
let pole = 1e-6*exp(ln(f[k-1]) + frac*(ln(f[k]) - ln(f[k-1])))

* and on the low side
let k = kmax
while gdb[k] > gmax - 3
  let k = k - 1
end
let frac = (gmax - 3 - gdb[k])/(gdb[k+1] - gdb[k])
let highpass = 1e-3*exp(ln(f[k]) + frac*(ln(f[k+1]) - ln(f[k])))

meas ac tia_gain_db find gdb at=2e6
echo tia_pole_mhz = $&pole
echo tia_highpass_khz = $&highpass

* supply ripple to the outputs, with the DAC at mid code and the channel's own
* offset uncorrected
alter @vsrc_p[acmag] = 0
alter @vsrc_n[acmag] = 0
alter @vsup[acmag] = 1
ac lin 1 2e6 2e6
let dm = abs(v(outp) - v(outn))
let cm = abs((v(outp) + v(outn))/2)
let tia_ripple_rejection_db = -db(dm)
let tia_ripple_cm_db = db(cm)
let tia_ripple_cm_mv = 10*cm
echo tia_ripple_rejection_db = $&tia_ripple_rejection_db
echo tia_ripple_cm_db = $&tia_ripple_cm_db
echo tia_ripple_cm_mv = $&tia_ripple_cm_mv
echo tail_vds_v = $tail_vds_v
echo tail_saturation_margin_v = $tail_saturation_margin_v
echo tia_power_mw = $power
echo cm_out_v = $cmout
echo cm_step_peak_mv = $step_peak
echo cm_step_final_mv = $step_final
echo cm_step_undershoot_pct = $step_undershoot
echo cm_step_settle_ns = $step_settle
.endc
.end
