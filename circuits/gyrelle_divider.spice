* Gyrelle divide-by-two, CLK2X in, quadrature LO out
.subckt gyrelle_divider clk2x lo_en loi loib loq loqb vdd vss

* input coupling, bottom plate on the driven side
* 100 fF against about 20 fF of inverter gate keeps over 80% of the swing
xcin clk_ac clk2x sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* self-biased input inverter
* 65 kohm gives a bias time constant near 7 ns, long against the 1.1 ns period
xrfb clk_in clk_ac vss sky130_fd_pr__res_high_po_0p35 l=64
xmin_n clk_in clk_ac vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin_p clk_in clk_ac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clock gate
xmg_p1 clk_gated clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg_p2 clk_gated lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg_n1 clk_gated clk_in gate_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg_n2 gate_mid lo_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* complementary clocks
* clk and clkb both come from clk_mid, through a pass gate and an inverter of
* equal size, so they cross together and the I and Q windows stay aligned. The
* 7 um pmos of the first inverter sets the clock duty cycle and so the I/Q
* spacing (about 1.5 degrees per um at tt).
xmc_n clk_mid clk_gated vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc_p clk_mid clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmcb_n clkb clk_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcb_p clkb clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* transmission gate sized like the clkb inverter to match its delay
xmct_n clk vdd clk_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmct_p clk vss clk_mid vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Each latch writes both outputs at once through clocked inverters, one pulled
* up under one clock phase and the other pulled down under the other phase.
* Because clk and clkb switch together, the I and the Q outputs are high for
* equal times, and the I/Q spacing follows the clock duty cycle. The p/n ratio
* of 2.2 balances the two halves. Widths are about twice what speed needs, which
* narrows the I/Q spread from mismatch.

* I latch, open while clk is high
xmi1_pd loi_pd loq vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi1_nc loi clk loi_pd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi1_pu loi_pu loq vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmi1_pc loi clkb loi_pu vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmi2_pd loib_pd loqb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi2_nc loib clk loib_pd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi2_pu loib_pu loqb vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmi2_pc loib clkb loib_pu vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58

* I keeper
xmik1_n loi loib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmik1_p loi loib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmik2_n loib loi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmik2_p loib loi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Q latch, open while clk is low
xmq1_pd loq_pd loib vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq1_nc loq clkb loq_pd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq1_pu loq_pu loib vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmq1_pc loq clk loq_pu vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmq2_pd loqb_pd loi vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq2_nc loqb clkb loqb_pd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq2_pu loqb_pu loi vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmq2_pc loqb clk loqb_pu vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58

* Q keeper
xmqk1_n loq loqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqk1_p loq loqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqk2_n loqb loq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqk2_p loqb loq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold state
* While lo_en is low the clock is stopped with the Q latch open, and these pull
* the ring to loi and loq low. The LO then always starts from the same phase,
* and no operating point can sit on the ring's metastable middle. All four
* outputs carry one device so that they stay equally loaded.
xmh_en_n lo_en_b lo_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh_en_p lo_en_b lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh_i loi lo_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh_ib loib lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh_q loq lo_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh_qb loqb lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LO phase wiring to the buffers
* about 100 um of met2 at 0.1 fF/um each
cwire_i loi vss 10f
cwire_ib loib vss 10f
cwire_q loq vss 10f
cwire_qb loqb vss 10f

.ends gyrelle_divider
