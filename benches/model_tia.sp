Gyrelle TIA network values and gain against output swing, one channel

.include $ROOT/circuits/gyrelle_tia.spice
.include $ROOT/circuits/gyrelle_offset_dac.spice
.include $ROOT/circuits/gyrelle_bias.spice

.param pull=0

* input and feedback networks alone, each end held at AC ground
xnet net_inp net_inn net_outp net_outn net_sump net_sumn 0 gyrelle_tia_network
vnet_in net_inp 0 dc 0.4 ac 0
vnet_inn net_inn 0 dc 0.4 ac 0
vnet_out net_outp 0 dc 0.6 ac 0
vnet_outn net_outn 0 dc 0.6 ac 0
vnet_sum net_sump 0 dc 0.6 ac 0
vnet_sumn net_sumn 0 dc 0.6 ac 0

* whole channel as in tia_ac, with a differential current at the summing
* nodes that moves the output by pull volts through Rf
vsup vdd 0 {vdd}
vrst rst_n 0 {vdd}
xbias rst_n vrf vbt vbd vbc vdd 0 gyrelle_bias
vsrc_p src_p vrf dc 0 ac 0.5
vsrc_n src_n vrf dc 0 ac 0.5 180
* the port behind the path capacitor, as in tia_ac (100 ohm and the first cut's
* 125 pF; the gain is read across the path nodes, so the capacitor sets no figure)
rsrc_p src_p bb_ip 100
rsrc_n src_n bb_in 100
cpath_p bb_ip 0 125p
cpath_n bb_in 0 125p
xtia bb_ip bb_in outp outn sump sumn vbt vdd 0 gyrelle_tia
cload_p outp 0 1p
cload_n outn 0 1p
xcomp_p 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_n 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcode5 d5 0 {vdd}
vcode4 d4 0 0
vcode3 d3 0 0
vcode2 d2 0 0
vcode1 d1 0 0
vcode0 d0 0 0
xdac d5 d4 d3 d2 d1 d0 sump sumn vbd vbc vdd 0 gyrelle_offset_dac
ipull_p sump 0 {pull/40k}
ipull_n 0 sumn {pull/40k}

.control
set num_threads=1

* Rin and Cc, then Rf and Cf, from the currents into the held summing node
alter vnet_in acmag = 1
ac lin 1 2meg 2meg
let zin = 1/i(vnet_sum)
let rin_ohm = real(zin)
let cc_pf = -1e12/(2*pi*2e6*imag(zin))
echo "rin_ohm = $&rin_ohm"
echo "cc_pf = $&cc_pf"
alter vnet_in acmag = 0
alter vnet_out acmag = 1
ac lin 1 2meg 2meg
let yf = i(vnet_sum)
let rf_ohm = 1/real(yf)
let cf_pf = 1e12*imag(yf)/(2*pi*2e6)
echo "rf_ohm = $&rf_ohm"
echo "cf_pf = $&cf_pf"
alter vnet_out acmag = 0

* small-signal gain at 2 MHz against the differential output level
set pulls = ( -1 -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8 1 )
foreach pull $pulls
  alterparam pull = $pull
  reset
  op
  let level = v(outp) - v(outn)
  set level = "$&level"
  ac lin 1 2meg 2meg
  let gain = mag((v(outp) - v(outn))/(v(bb_ip) - v(bb_in)))
  echo "tia_curve = $level $&gain"
  destroy all
end
.endc

.end
