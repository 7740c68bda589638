* Gyrelle baseband TIA, one channel

.subckt gyrelle_tia inp inn outp outn sump sumn vbt vdd vss
xnetwork inp inn outp outn sump sumn vss gyrelle_tia_network
xamp sump sumn outp outn tailgate vdd vss gyrelle_tia_amp
xcmfb sump sumn tailgate vbt vdd vss gyrelle_tia_cmfb
.ends gyrelle_tia

* Inverter amplifier. The only path from vdd is the tail, so supply ripple
* reaches the halves as a common-mode current.
.subckt gyrelle_tia_amp gp gn outp outn tailgate vdd vss
* tail, wide so it stays saturated with 0.2 V across it at ss_cold
xtail tail tailgate vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=1 nf=32 ad=232 as=246.5 pd=1609 ps=1710

* halves, each pmos in its own well tied to the tail
* L = 2 for 40 dB of gain, wide so vgs,n + vsg,p stays near 1.4 V at ss_cold
xpp outp gp tail tail sky130_fd_pr__pfet_01v8_lvt w=1600 l=2 nf=32 ad=232 as=246.5 pd=1609 ps=1710
xnp outp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=2 nf=12 ad=43.5 as=50.75 pd=303.5 ps=354.1
xpn outn gn tail tail sky130_fd_pr__pfet_01v8_lvt w=1600 l=2 nf=32 ad=232 as=246.5 pd=1609 ps=1710
xnn outn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=2 nf=12 ad=43.5 as=50.75 pd=303.5 ps=354.1
.ends gyrelle_tia_amp

* Common-mode feedback on the tail gate. The sense device is a 1/40 copy of
* a half's nmos at the same gate voltage, so the loop settles where each half
* carries 40 times the sense current and the common mode follows the
* thresholds. cmout is the dominant pole, on the tail's own gate capacitance.
*
* The common mode is sensed at the gates, which sit above the outputs by the
* DAC's standing current times Rf (about 24 mV at mid code). Sensed at the
* outputs, the loop held them at their set point while Cc was still charging
* through Rf, and 2 us after a supply ramp the TIA drew 6 to 68% of its
* current.
.subckt gyrelle_tia_cmfb gp gn cmout vbt vdd vss
* gate common mode, 2 Mohm a side to keep the differential loop gain and
* bypassed so that the sense node adds no pole
xrsp gp cms vss sky130_fd_pr__res_high_po_0p35 l=1797
xrsn gn cms vss sky130_fd_pr__res_high_po_0p35 l=1797
xcsp gp cms sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsn gn cms sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* sense and mirror, 9x to cmout
* L = 1 keeps the mirror pole near 35 MHz, twice the crossover
xsense mirror cms vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirrorout cmout mirror vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58

* reference from the tail bias line, 8x into cmout
xref nref vbt vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrefdiode nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefsink cmout nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends gyrelle_tia_cmfb

* Input coupling and feedback, apart from the amplifier so that a testbench
* can break the loops at the gates. Rin and Rf are built from the same 2p85
* segment, so the gain holds over corners and temperature. Rin is three branches of
* three segments, so that it matches between the halves as well as Rf's ten:
* the path nodes' common-mode ripple reaches the outputs through the Rf to Rin
* mismatch of the halves.
.subckt gyrelle_tia_network inp inn outp outn sump sumn vss
* positive side
xrinp_a0 inp rinp_a1 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinp_a1 rinp_a1 rinp_a2 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinp_a2 rinp_a2 cp vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinp_b0 inp rinp_b1 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinp_b1 rinp_b1 rinp_b2 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinp_b2 rinp_b2 cp vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinp_c0 inp rinp_c1 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinp_c1 rinp_c1 rinp_c2 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinp_c2 rinp_c2 cp vss sky130_fd_pr__res_high_po_2p85 l=16.25
xccp cp sump sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=138
xrfp0 outp fp1 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfp1 fp1 fp2 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfp2 fp2 fp3 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfp3 fp3 fp4 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfp4 fp4 fp5 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfp5 fp5 fp6 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfp6 fp6 fp7 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfp7 fp7 fp8 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfp8 fp8 fp9 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfp9 fp9 sump vss sky130_fd_pr__res_high_po_2p85 l=16.25
xcfp outp sump sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* negative side
xrinn_a0 inn rinn_a1 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinn_a1 rinn_a1 rinn_a2 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinn_a2 rinn_a2 cn vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinn_b0 inn rinn_b1 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinn_b1 rinn_b1 rinn_b2 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinn_b2 rinn_b2 cn vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinn_c0 inn rinn_c1 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinn_c1 rinn_c1 rinn_c2 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrinn_c2 rinn_c2 cn vss sky130_fd_pr__res_high_po_2p85 l=16.25
xccn cn sumn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=138
xrfn0 outn fn1 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfn1 fn1 fn2 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfn2 fn2 fn3 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfn3 fn3 fn4 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfn4 fn4 fn5 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfn5 fn5 fn6 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfn6 fn6 fn7 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfn7 fn7 fn8 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfn8 fn8 fn9 vss sky130_fd_pr__res_high_po_2p85 l=16.25
xrfn9 fn9 sumn vss sky130_fd_pr__res_high_po_2p85 l=16.25
xcfn outn sumn sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* output wire loads, about 300 um of met2 at 0.1 fF/um to the comparator and next stage
cwirep outp vss 30f
cwiren outn vss 30f
.ends gyrelle_tia_network
