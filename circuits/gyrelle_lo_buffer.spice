* Gyrelle LO pre-drivers, one gated driver for each last stage in the switch bank
.subckt gyrelle_lo_buffer loi loib loq loqb lo_en drive_i drive_ib drive_q drive_qb vdd vss

* The second inverter has a small nmos, so its output falls slowly and the
* gate line after the last stage rises later than its complement falls. The
* two lines then cross well below the switch threshold, at a level that the
* 30 um nmos sets (0.25 V at ff_hot into the drawn core). Its 56 um pmos keeps
* the gate lines' falls under 80 ps when slow and hot.

* gi pre-driver
xmi_g1p i_1 loi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi_g2p i_1 lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi_g1n i_1 loi i_g vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmi_g2n i_g lo_en vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmi_1n i_2 i_1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmi_1p i_2 i_1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmi_2n drive_i i_2 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xmi_2p drive_i i_2 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* about 300 um of met2 to the last stage at 0.13 fF/um
cwire_i drive_i vss 40f

* gib pre-driver
xmib_g1p ib_1 loib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib_g2p ib_1 lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib_g1n ib_1 loib ib_g vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmib_g2n ib_g lo_en vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmib_1n ib_2 ib_1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmib_1p ib_2 ib_1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmib_2n drive_ib ib_2 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xmib_2p drive_ib ib_2 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* about 300 um of met2 to the last stage at 0.13 fF/um
cwire_ib drive_ib vss 40f

* gq pre-driver
xmq_g1p q_1 loq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq_g2p q_1 lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq_g1n q_1 loq q_g vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmq_g2n q_g lo_en vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmq_1n q_2 q_1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmq_1p q_2 q_1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmq_2n drive_q q_2 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xmq_2p drive_q q_2 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* about 300 um of met2 to the last stage at 0.13 fF/um
cwire_q drive_q vss 40f

* gqb pre-driver
xmqb_g1p qb_1 loqb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqb_g2p qb_1 lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqb_g1n qb_1 loqb qb_g vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmqb_g2n qb_g lo_en vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmqb_1n qb_2 qb_1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqb_1p qb_2 qb_1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqb_2n drive_qb qb_2 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xmqb_2p drive_qb qb_2 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* about 300 um of met2 to the last stage at 0.13 fF/um
cwire_qb drive_qb vss 40f

* local decoupling, one copy beside each pre-driver
* 120 pF a copy (750 fingers of 10/2 um, sized as in the switch bank) holds
* the charge of the last stage's input, about 0.8 pF at each edge. Copies made
* with m share one mismatch draw, which does not matter for a capacitor.
xmdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=7500 l=2 nf=750 m=4 ad=1087.5 as=1090.4 pd=7717.5 ps=7738.08

.ends gyrelle_lo_buffer
