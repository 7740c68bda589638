Gyrelle TIA and offset DAC: output offset at mid code and the mid-code DNL, four codes only

.include $ROOT/circuits/gyrelle_tia.spice
.include $ROOT/circuits/gyrelle_offset_dac.spice
.include $ROOT/circuits/gyrelle_bias.spice

.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

vsup vdd 0 {vdd}
vrst rst_n 0 {vdd}
xbias rst_n vrf vbt vbd vbc vdd 0 gyrelle_bias

* path nodes shorted to vrf as during calibration
* 100 ohm stands for the short_bb switch, and the capacitor does nothing at the
* operating point
rsrc_p vrf bb_ip 100
rsrc_n vrf bb_in 100
cpath_p bb_ip 0 125p
cpath_n bb_in 0 125p
xtia bb_ip bb_in outp outn sump sumn vbt vdd 0 gyrelle_tia
cload_p outp 0 1p
cload_n outn 0 1p

vd5 d5 0 {vdd*bit5}
vd4 d4 0 {vdd*bit4}
vd3 d3 0 {vdd*bit3}
vd2 d2 0 {vdd*bit2}
vd1 d1 0 {vdd*bit1}
vd0 d0 0 {vdd*bit0}
xdac d5 d4 d3 d2 d1 d0 sump sumn vbd vbc vdd 0 gyrelle_offset_dac

.control
set num_threads=1

* codes 0, 31, 32 and 63, as bit patterns
foreach code 0 31 32 63
  let b5 = floor($code/32)
  let b4 = floor($code/16) - 2*floor($code/32)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alterparam bit5 = $&b5
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  op
  let vdiff = 1000*(v(outp) - v(outn))
  set v$code = "$&vdiff"
  destroy all
end

let average = ($v63 - $v0)/63
let dnl = ($v32 - $v31)/average - 1
echo "mid_code_offset_mv = $v32"
echo "mid_code_dnl_lsb = $&dnl"
.endc

.end
