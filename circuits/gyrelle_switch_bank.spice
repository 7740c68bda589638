* Gyrelle switch bank, double-balanced 4-path filter with AND-gate switches
.subckt gyrelle_switch_bank rfp rfn vrf drive_i drive_ib drive_q drive_qb short_bb bb_ip bb_qp bb_in bb_qn vdd vss

* last LO stage, one inverter beside the four gates of each line
* 100/330 keeps the slowest edge under 80 ps at ss_cold into four switch gates
* and the drawn gate line, about 175 fF of wiring with the inverter's own
xmi_n gi drive_i vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmi_p gi drive_i vdd vdd sky130_fd_pr__pfet_01v8 w=330 l=0.15 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72
xmib_n gib drive_ib vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmib_p gib drive_ib vdd vdd sky130_fd_pr__pfet_01v8 w=330 l=0.15 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72
xmq_n gq drive_q vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmq_p gq drive_q vdd vdd sky130_fd_pr__pfet_01v8 w=330 l=0.15 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72
xmqb_n gqb drive_qb vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmqb_p gqb drive_qb vdd vdd sky130_fd_pr__pfet_01v8 w=330 l=0.15 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72

* local decoupling of the last stage, inverted nmos with its gate on vdd
* 3220 fingers of 10/2 um are 515 pF, half of the receiver's 1 nF, since the
* gate lines take about half of the LO path's charge. L = 2 um keeps the
* channel's time constant near 10 ps, so at the 1.8 GHz edge rate its series
* resistance is a tenth of the capacitor's reactance. 10 um fingers lose 5% to
* the gate contacts. One instance, as the extraction merges the fingers.
xmdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=32200 l=2 nf=3220 ad=4669 as=4671.9 pd=33133.8 ps=33154.38

* RF coupling, bottom plate on the pin
* 51 pF is 7 ohm at 450 MHz
xcser_p rf_p rfp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
xcser_n rf_n rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28

* RF node bias
* 21 kohm is negligible beside the 50 ohm port
xrbias_p rf_p vrf vss sky130_fd_pr__res_high_po_0p35 l=20.5
xrbias_n rf_n vrf vss sky130_fd_pr__res_high_po_0p35 l=20.5

* switch pairs
* In every pair the RF-side device is gated by the line that opens the window
* and the path-side device by the line that closes it. Each window then samples
* onto its capacitor the same way, and each gate line drives two RF-side and
* two path-side gates.
* 130/0.15 puts a pair at about 15 ohm at ss_cold, where the gate overdrive is
* only 0.43 V (0.29 V at a -3 dBm blocker crest)

* window 0, gi and gqb
xmp0_a rf_p gi mid_p0 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmp0_b mid_p0 gqb bb_ip vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmn0_a rf_n gi mid_n0 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmn0_b mid_n0 gqb bb_in vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1

* window 1, gq and gi
xmp1_a rf_p gq mid_p1 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmp1_b mid_p1 gi bb_qp vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmn1_a rf_n gq mid_n1 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmn1_b mid_n1 gi bb_qn vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1

* window 2, gib and gq
xmp2_a rf_p gib mid_p2 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmp2_b mid_p2 gq bb_in vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmn2_a rf_n gib mid_n2 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmn2_b mid_n2 gq bb_ip vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1

* window 3, gqb and gib
xmp3_a rf_p gqb mid_p3 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmp3_b mid_p3 gib bb_qn vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmn3_a rf_n gqb mid_n3 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xmn3_b mid_n3 gib bb_qp vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1

* path capacitors
* 145 pF (129 pF at ff_hot) holds the path pole, C times 100 ohm plus two
* pairs in parallel with the 2 kohm baseband input, below 10.5 MHz at ff_hot
xcpath_ip bb_ip vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=80
xcpath_qp bb_qp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=80
xcpath_in bb_in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=80
xcpath_qn bb_qn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=80

* baseband short to vrf
* 8 um settles a path capacitor to 1 mV in about 150 ns at ss_cold
xmshort_ip bb_ip short_bb vrf vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmshort_qp bb_qp short_bb vrf vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmshort_in bb_in short_bb vrf vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmshort_qn bb_qn short_bb vrf vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends gyrelle_switch_bank
