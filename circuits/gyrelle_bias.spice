* Gyrelle bias: vrf, the TIA tail line, and the bandgap reference of the DACs

.subckt gyrelle_bias rst_n vrf vbt vbd vbc vdd vss
xcore rst_n vrf vbt vbd vbc vr vr vdd vss gyrelle_bias_core
.ends gyrelle_bias

* The tail reference loop is closed outside the core (vsense to vr) so that a
* testbench can break it.
.subckt gyrelle_bias_core rst_n vrf vbt vbd vbc vr vsense vdd vss
* vrf divider, 2/9 of vdd
* Segments of about 0.5 kohm (400 uA at tt), so that while rst_n is low the
* divider charges the path and RF coupling capacitors, about 700 pF, through
* the bypass well within the 5 us reset.
xrt0 vdd dv1 vss sky130_fd_pr__res_high_po_5p73 l=7.48
xrt1 dv1 dv2 vss sky130_fd_pr__res_high_po_5p73 l=7.48
xrt2 dv2 dv3 vss sky130_fd_pr__res_high_po_5p73 l=7.48
xrt3 dv3 dv4 vss sky130_fd_pr__res_high_po_5p73 l=7.48
xrt4 dv4 dv5 vss sky130_fd_pr__res_high_po_5p73 l=7.48
xrt5 dv5 dv6 vss sky130_fd_pr__res_high_po_5p73 l=7.48
xrt6 dv6 vdiv vss sky130_fd_pr__res_high_po_5p73 l=7.48
xrb0 vdiv dv7 vss sky130_fd_pr__res_high_po_5p73 l=7.48
xrb1 dv7 vss vss sky130_fd_pr__res_high_po_5p73 l=7.48

* vrf filter, about 40 kHz
xrfil vdiv vrf vss sky130_fd_pr__res_high_po_0p35 l=215
xcfil vrf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* filter bypass while rst_n is low, so vrf and the path nodes charge fast
xinvp rst_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn rst_b rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 20 um, well under the divider's 0.8 kohm Thevenin resistance (estimate)
xbypass vdiv rst_b vrf vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reference divider and filter, apart from vrf
* On vrf the amplifier would see the TIA common mode through Cc and the path
* nodes, which closes a positive loop, and the charge of Cc at start-up.
xrdt0 vdd rd1 vss sky130_fd_pr__res_high_po_0p35 l=21
xrdt1 rd1 rd2 vss sky130_fd_pr__res_high_po_0p35 l=21
xrdt2 rd2 rd3 vss sky130_fd_pr__res_high_po_0p35 l=21
xrdt3 rd3 rd4 vss sky130_fd_pr__res_high_po_0p35 l=21
xrdt4 rd4 rd5 vss sky130_fd_pr__res_high_po_0p35 l=21
xrdt5 rd5 rd6 vss sky130_fd_pr__res_high_po_0p35 l=21
xrdt6 rd6 vdref vss sky130_fd_pr__res_high_po_0p35 l=21
xrdb0 vdref rd7 vss sky130_fd_pr__res_high_po_0p35 l=21
xrdb1 rd7 vss vss sky130_fd_pr__res_high_po_0p35 l=21
xrfil2 vdref vrefin vss sky130_fd_pr__res_high_po_0p35 l=215
xcfil2 vrefin vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xbypass2 vdref rst_b vrefin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference amplifier, pmos pair for the 0.4 V input
* The tail is a filtered resistor. A tail mirrored from vbp closes a positive
* loop of gain one through the load mirror and x2, and supply ripple on the
* tail current passes straight to x2.
xrtail1 vdd ntail vss sky130_fd_pr__res_high_po_0p35 l=43
xrtail2 ntail ota vss sky130_fd_pr__res_high_po_0p35 l=43
xctail ntail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xpa o1b vrefin ota ota sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb o1 vsense ota ota sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla o1b o1b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb o1 o1b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dominant pole
xcc1 o1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10

* tail reference current vdref / Rref
* Rref keeps its 20 segments of the first TIA resistor, so the tail current
* follows vdd and the corners exactly as before. The DAC has its own reference.
* Wide mirrors, so the replica tail stays saturated at ss_cold.
x2 vbp o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xref vr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrref0 vr rr1 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref1 rr1 rr2 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref2 rr2 rr3 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref3 rr3 rr4 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref4 rr4 rr5 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref5 rr5 rr6 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref6 rr6 rr7 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref7 rr7 rr8 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref8 rr8 rr9 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref9 rr9 rr10 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref10 rr10 rr11 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref11 rr11 rr12 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref12 rr12 rr13 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref13 rr13 rr14 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref14 rr14 rr15 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref15 rr15 rr16 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref16 rr16 rr17 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref17 rr17 rr18 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref18 rr18 rr19 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xrref19 rr19 vss vss sky130_fd_pr__res_high_po_1p41 l=7.48

* start-up, pulls vbp down until the replica conducts
* The loads are 10 um long. At 0.42/20 the pfet model bin has a negative
* pclm at ss_cold.
xsense su vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsuload su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick vbp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica half, TIA devices at 1/40 width and current
xrt vtr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xrp vcm vcm vtr vtr sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrn vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58

* tail bias, 1/40 of a TIA tail
xtn vbtd vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xbt vbtd vbtd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* tail line filter, 40 kHz against vdd
* The replica's common mode moves with the supply, so the line is filtered
* against vdd and the TIAs' reference devices follow vdd at 2 MHz. Bypassed
* while rst_n is low, so the TIAs start at once. The line sits at 0.39 to
* 0.93 V over the corners, where vdd on the bypass gate leaves it at least
* 1.05 V of gate-source voltage.
xrbt vbtd vbt vss sky130_fd_pr__res_high_po_0p35 l=215
xbypass3 vbtd rst_b vbt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC reference
xbandgap vbg bg_gate bg_gate vdd vss gyrelle_bandgap
xdacref vbg rst_n rst_b vbd vbc dac_vr dac_vr vdd vss gyrelle_dac_reference

* Decoupling to vdd. A bias line that moves against vdd at 2 MHz turns
* supply ripple into current in the TIA tails.
xdect vbt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
.ends gyrelle_bias_core

* Current-mode bandgap. Each branch carries VBE / R2 + VT ln(8) / R1, and R3
* turns that into vbg, so vbg is a resistor ratio times a bandgap voltage.
* The loop is closed outside (drive to gate) so that a testbench can break it.
.subckt gyrelle_bandgap vbg drive gate vdd vss
* pnp, one unit against eight
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 vss vss eq8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8

* resistors, lengths in 20 um units of res_high_po_0p69
* R2 over R1 sets the temperature slope. vbg stays within 1% from -40 to
* 85 C, and within 0.7% over the three corners.
* R2b is one unit shorter than R2a: with the pnps off both branches are
* plain resistors and the amplifier would see no error at any current, so
* the shorter R2b tilts it towards more current until the pnps conduct.
xr1 eb eq8 vss sky130_fd_pr__res_high_po_0p69 l=60
xr2a ea vss vss sky130_fd_pr__res_high_po_0p69 l=680
xr2b eb vss vss sky130_fd_pr__res_high_po_0p69 l=660
xr3 vbg vss vss sky130_fd_pr__res_high_po_0p69 l=200

* branch sources, lvt: a standard pfet needs about 1.3 V of VSG at ss_cold
xm1 ea gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 eb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 vbg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* amplifier, nmos pair since ea reaches 0.82 V at ss_cold
* eb on the mirror side, so a higher eb raises the gate line.
xna drive ea atail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb amir eb atail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpa drive amir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb amir amir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtail atail vss vss sky130_fd_pr__res_high_po_0p35 l=60

* dominant pole, to vdd so the branch sources keep their VSG under ripple
xcc gate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* output filter, a third of the 1 us it had at m=6, so that vbg settles
* within the reset after a fast supply ramp. The copy filter of the DAC reference does the
* ripple filtering.
xcout vbg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* start-up, pulls the gate line down until ea rises
xsense su ea vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsuload su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick gate su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gyrelle_bandgap

* DAC reference current vbg / Rref, mirrored to the DAC unit and cascode lines.
* The loop is closed outside (vsense to vr) so that a testbench can break it.
.subckt gyrelle_dac_reference vbg rst_n rst_b vbd vbc vr vsense vdd vss
* amplifier, pmos pair for the 0.4 V input, as in the tail reference
xrtail1 vdd ntail vss sky130_fd_pr__res_high_po_0p35 l=43
xrtail2 ntail ota vss sky130_fd_pr__res_high_po_0p35 l=43
xctail ntail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* The tail filter is shorted while rst_n is low, so that o1 slews on about
* twice the current from the start of a fast supply ramp.
xbypass5 ntail rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa o1b vbg ota ota sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb o1 vsense ota ota sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla o1b o1b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlb o1 o1b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcc1 o1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10

* reference current, x2 in four fingers of x2d's width
x2 vbp o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xref vr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Rref, 20 segments of res_high_po_2p85 at about 2 kohm. The TIA's Rf must be
* ten of these same segments, so the step is 2 vbg (10 / 20) / 260 at the
* differential output and follows neither the resistor corner nor vdd.
xrref0 vr rr1 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref1 rr1 rr2 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref2 rr2 rr3 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref3 rr3 rr4 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref4 rr4 rr5 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref5 rr5 rr6 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref6 rr6 rr7 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref7 rr7 rr8 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref8 rr8 rr9 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref9 rr9 rr10 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref10 rr10 rr11 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref11 rr11 rr12 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref12 rr12 rr13 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref13 rr13 rr14 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref14 rr14 rr15 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref15 rr15 rr16 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref16 rr16 rr17 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref17 rr17 rr18 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref18 rr18 rr19 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrref19 rr19 vss vss sky130_fd_pr__res_high_po_2p85 l=16.25

* DAC unit and cascode bias
* x2d copies x2. Its drain sits within 40 mV of x2's at every corner, since
* xdd and xpd have nearly the same VSG. A pmos mirror and an nmos mirror here
* lost 1.5% of the step at ss_cold to drain voltage.
* Its gate is filtered from o1, which carries about 0.05 mV of the supply
* ripple at 2 MHz. Outside the loop, the filter costs no phase margin. The
* filter is bypassed while rst_n is low, as the vrf, reference and tail-line
* filters are.
xrcopy o1 o1f vss sky130_fd_pr__res_high_po_0p35 l=215
xccopy o1f vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xbypass4 o1 rst_b o1f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2d vbd o1f vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
* 260 DAC units on Iref, so a unit carries Iref / 260. The unit line holds the
* gates of 126 DAC units besides these, and settles with about 0.5 us. On a
* quarter of Iref and 65 units it took 1 us.
xdd vbd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=260 mult=260
* x2c holds the cascode line near 0.2 V at ss_cold. With the line at 0.08 V
* the supply ripple through the cascodes doubled there.
x2c vbc o1f vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcd vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Decoupling to vdd. A line that moves against vdd at 2 MHz turns supply
* ripple into current, through the cascode source capacitance into a summing
* node.
xdecd vbd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
xdecc vbc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

* Start-up of the unit and cascode lines. Their capacitance is to vdd, so a
* supply ramp carries them up with vdd, and x2d and x2c alone would take tens
* of microseconds to pull them down. The unit line's replica trips at about
* 3/8 of its share of the reference and the cascode line's at about half,
* and the mirrors settle the rest. Tripping the unit line at 3/4 overshot
* and left 1.2% of the unit current at the end of the reset at ss_cold, and
* at half it left 1.0% when slow and hot.
xpulld vbd o1f rst_n vdd vss gyrelle_line_pull units=16 sinkw=0.55 sinkl=12
xpullc vbc o1f rst_n vdd vss gyrelle_line_pull units=1 sinkw=0.42 sinkl=6
.ends gyrelle_dac_reference

* Pulls a bias line down through xdrop while rst_n is low and a replica of the
* line's own diode, units of w=2 l=20, conducts less than the sink. On the
* unit line, 32 replica units settled no better than 16.
.subckt gyrelle_line_pull line sinkgate rst_n vdd vss units=1 sinkw=1 sinkl=12
* replica and sink
xrep sense line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}
xsink sense sinkgate vss vss sky130_fd_pr__nfet_01v8_lvt w={sinkw} l={sinkl} ad={0.29*sinkw} as={0.29*sinkw} pd={2*sinkw+0.58} ps={2*sinkw+0.58}

* pull = rst_n nor sense
xnorp1 nor1 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorp2 pull sense nor1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorn1 pull rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnorn2 pull sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* A resistor rather than a mirror limits the pull, so that the pull weakens as
* the line nears its level and no gate of the reference is kicked when it stops.
* About 20 kohm; 10 kohm was no better with the half trip (0.57% against 0.53%
* of the unit current at ss_cold).
xswitch line pull drop vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrop drop vss vss sky130_fd_pr__res_high_po_0p35 l=21
.ends gyrelle_line_pull
