Design notes
============

Failures met while the first cut of each block was built, with their cause
and fix, and the record of every attempt at a limit not yet met. Each figure
names the bench and corner that gave it.

LO path
-------

Divider too slow at ss_cold
   The first latch (clocked inverters 1/2 um, keepers 0.5 um) took about
   300 ps to swing, so it had no 2x margin at 900 MHz. The keepers were
   nearly as strong as the stacked clocked inverters. Keepers are now
   minimum size and the clocked inverters stronger. At ss_cold the divider
   now divides up to 2.2 GHz and fails at 2.5 GHz (scratch run of the
   divider alone).

I/Q error set by the latch p/n ratio
   The quadrature error was +1.0 degree at a p/n ratio of 2 and -2.0 at 2.3,
   because the 30 ps between clk and clkb counts in proportion to the
   pull-up and pull-down imbalance. Each latch now writes both outputs at
   once (up under one clock phase, down under the other) and the ratio is
   set to 2.2.

Phase splitter made the skew worse
   A pass gate and a cross-coupled pair cut the clk/clkb skew but moved the
   clock duty to 52 to 54%, which gave 2.8 to 5.8 degrees of I/Q error.
   Without the pass gate the pair was too weak (30 to 50 ps of skew). The
   splitter was dropped.

Mismatch above 2 degrees
   One ss_cold seed reached 2.67 degrees at the first sizes. Every divider
   width was doubled, for about 0.3 mW, and the worst of six seeds at each
   corner is now 1.47 degrees (ss_cold).

Buffer edges and overlap
   The first buffer gave 89 to 200 ps rising edges at ss_cold, so the last
   stage grew to 80/260 um. With a 32 um second-stage nfet, complementary
   gate lines then crossed at 1.01 V at ff_hot and adjacent windows
   overlapped. A 24 um device brings the crossing to 0.68 V, below the
   switch turn-on near 1.0 V there.

Gate-line load was half the estimate
   Each gate line drives four switch gates, not eight (16 switches, four
   lines), so the load is about 0.56 pF with wire rather than 1.3 pF. The
   buffers are sized for the real load. Into 1.3 pF their ss_cold edges would
   be about 100 ps.

Path capacitors larger than planned
   With the pair resistance measured at ff_hot (13.8 ohm, ``lo_path``), the
   pole rule of the architecture's block table needs at least 142 pF, and 125 pF gives 11.9 MHz.
   The path capacitors are 145 pF (129 pF at ff_hot, 10.3 MHz).

Divider operating point on the ring's middle
   With no reset, the operating point of the static ring landed at its
   metastable middle (loi and loib both near 0.84 V), and with the clock
   gated it stayed there. The ``startup`` bench then read the divider's
   current from its operating point as 2.9 times the current after a supply
   ramp (ratio 0.35), since the metastable latches draw crowbar current.
   Six small devices now pull loi and loq low while lo_en is low, one on each
   output so the four stay equally loaded. The LO also starts from one known
   phase. The ratio is now 1.000 at tt.

I/Q windows turned by the clock split
   The first whole-receiver run at tt gave 7.1 degrees of baseband I/Q phase
   error at 2 MHz and 0.3 dB of gain imbalance (``receiver``), although the
   divider's LOI-to-LOQ edge spacing was within 0.3 degree of 90. clkb came
   from clk through one inverter, so in the I latch the pull-up fired one
   delay after the pull-down and in the Q latch the other way round. LOI was
   then high for one delay less than LOQ, and with AND windows this turns
   the I windows against the Q windows (2.6 degrees at the gate lines at tt,
   3.3 at ss_cold). Trimming for 90-degree rising edges cannot remove it.
   Both clocks now come from one node through matched paths, clkb through an
   inverter and clk through an always-on transmission gate of the same size.
   ``lo_path`` now prints the window figures: 0.05, 0.43 and 0.30 degrees at
   tt, ss_cold and ff_hot, under 0.5 degree in seven mismatch seeds. A
   cross-coupled pair to align clk and clkb was tried first and made the
   error worse (up to 24 degrees at ss_cold).

Windows sampled differently for I and Q
   With the matched clocks the whole receiver at tt still showed 3.3 degrees
   of I/Q phase error and 0.28 dB of gain imbalance (``receiver``, 2.9 and
   3.7 degrees at ss_cold and ff_hot). In the switch bank the RF-side device
   of every pair was gated by gi or gib and the path-side device by gq or
   gqb. The I windows therefore opened on the RF-side device and closed on
   the path-side one, and the Q windows the other way round, so the middle
   node's charge went to the path capacitor in the Q windows only, and the
   I lines drove only RF-side gates. The pairs of windows 1 and 3 are now
   swapped, so every window opens on its RF-side device and closes on its
   path-side device, and every gate line drives two gates of each kind. The
   receiver at tt then gave 0.12 degree and 0.05 dB (22.42 and 22.47 dB),
   and an image rejection of 50 dB (``receiver``, nominal).

Gate-line load three times the estimate
   With the last stage moved into the switch bank and drawn, each gate
   line carried about 195 fF in the first drawing, against 60 fF of wire
   estimate, and the slowest edge at ss_cold was 86.6 ps (``core``,
   extracted). Most of it is the 52-finger inverter's own drain and
   finger-to-finger capacitance, with full-length buses and metal 4 supply
   plates over the inverters. The buses were shortened, the supply joins
   moved beside the inverters and the last stage grown to 100/330, which
   gave 174 fF a line and 78.3 ps (80.2 and 78.7 ps on the way).

Gate-line falls slow when slow and hot
   The crossing run at ss_cold and 85 C gave 84.2 ps on the extracted core,
   against 80 ps, from the falls (rises 78.5 ps). The pre-driver's second
   stage sets the last stage's input edge. Trials at that crossing
   (``core``, one copy of the tree each): pmos 40 to 56 um, 80.5 ps; 72 um,
   81.6 ps, because the larger pmos loads the first stage and slows the
   rises; 72 um with a 12 um first-stage nmos, 81.9 ps; 56 um pmos and a
   30 um nmos, 75.0 ps, with the complementary lines crossing at 0.06 V
   there and 0.25 V at ff_hot. The last is kept.

Edge timing wrapped with the ideal period
   ``lo_path`` timed an edge's 10% and 90% crossings from the same
   reference time and wrapped a negative result with the LO period. At
   20 ns the divider's input bias is still settling and the period is 2 to
   5 ps short, so one rise read about 5.7 ps slow. ``core`` and ``lo_path``
   now time each edge from its own first crossing.

Local decoupling
   Without decoupling of its own, the receiver drew -0.07 to 32.3 mA from
   the pin in the quiet ``idle`` run at tt (nominal draw, mean 8.75 mA),
   and the 0.5 ohm package moved vdd by 16.2 mV peak to peak. The pin
   current is almost all at 1.8 GHz and its harmonics (8.4 mA at 1.8 GHz,
   0.13 mA at 900 MHz), because each LO period has four gate-line edges.
   The LO path now carries about 1 nF of thin-oxide MOS capacitance from
   vdd to vss, which with the package's 0.5 ohm puts the corner near
   320 MHz: 515 pF in the drawn core beside the last stage and 120 pF
   beside each pre-driver. The split follows the charge of an edge, about
   1.1 pF at a gate line and 0.8 pF at a last-stage input. The divider has
   none of its own, since the row holds at every corner without it.

   Each capacitor is an nfet_01v8 in inversion, with its gate on vdd and
   its channel and body on vss. A 10/2 um finger is 160 fF at tt (AC run,
   8.0 fF/um2 of gate). The channel is fed from both ends, so its time
   constant is Rsq C L^2 / 12, and with Rsq about 3.6 kohm (712 ohm for a
   10/2 finger at tt, 575 ohm at ss_cold) that is about 10 ps at L = 2 um.
   The series resistance of 1 nF is then about 0.01 ohm, a tenth of its
   reactance at 1.8 GHz. At L = 4 um it would be four tenths, for 7% more
   capacitance per area. The kit's models are quasi-static, so no run
   shows this resistance, and the figure is an estimate. 10 um fingers lose
   5% of the height to the gate contacts. The pfet would have about three
   times the resistance.

   The size came from short copies of the ``idle`` deck at tt (nominal
   draw, a MOS capacitor added on vdd at the top, 0.25 us windows): 500 pF
   gave a peak ratio of 1.48 and 3.5 mV peak to peak, 1 nF gave 1.25 and
   1.9 mV (90,773 and 90,581 iterations, about 4.5 CPU-minutes each).

   The quiet ``idle`` run, nominal draw, before (commit 8625985) and after
   (commit f39257c), pin current and vdd over the residual-offset window:

   ==========================  ==========  ==========  ==========  ==========
   figure                      tt before   tt          ss_cold     ff_hot
   ==========================  ==========  ==========  ==========  ==========
   pin current, min            -0.07 mA    7.00 mA     6.13 mA     8.63 mA
   pin current, max            32.31 mA    11.02 mA    9.31 mA     14.11 mA
   pin current, mean           8.753 mA    8.759 mA    7.405 mA    10.838 mA
   peak over mean              3.69        1.26        1.26        1.30
   vdd peak to peak            16.2 mV     2.0 mV      1.6 mV      2.7 mV
   power                       15.689 mW   15.727 mW   11.968 mW   21.40 mW
   ==========================  ==========  ==========  ==========  ==========

   The rows that the decoupling could move still hold. The figures are
   given at tt, ss_cold and ff_hot, before from the CI run of commit
   a05a4ff (no circuit has changed since) and after from ``lo_path``,
   ``startup`` and ``lo_hold`` on commit f39257c, with ``core`` from the
   core's own configuration:

   ========================  =========================  =========================
   figure                    before                     after
   ========================  =========================  =========================
   lo_path edge              59.46, 71.29, 55.62 ps     58.65, 70.43, 55.37 ps
   core edge                 59.53, 71.57, 56.92 ps     58.85, 70.96, 56.63 ps
   switch pair               14.58, 15.34, 13.77 ohm    14.58, 15.34, 13.77 ohm
   I/Q spacing error         0.77, 0.36, 0.89 deg       0.79, 0.39, 0.88 deg
   start-up ratio, worst     1.08462 (ss_cold)          1.08466 (ss_cold)
   gate held in reset        0.05, 0.03, 0.14 mV        0.0009, 0.0006, 0.098 mV
   ========================  =========================  =========================

   Outside CI, ``core`` at the slow and hot crossing (ss, 1.62 V, 85 C)
   gave 74.3 ps and lines crossing at 0.06 V, against 75.0 ps and 0.06 V
   before (see "Gate-line falls slow when slow and hot").

   Adding the capacitors moves the kit's mismatch draws of every device
   after them in the netlist (the switch bank, bias, TIAs, DACs and
   comparators), so every seeded figure is a new draw, not a shifted one.

   ``lo_path`` and ``core`` measure the pair resistance on a second
   drawn bank, whose own 515 pF then sits on the same vdd, so both take
   their edges with about 1.5 nF on the supply instead of 1 nF. The first
   nanofarad moved the edges by under 1 ps (table above), so the probe
   bank's share was left in and not run apart.

Baseband
--------

Reference loop closed as positive feedback
   With the reference amplifier reading vrf, the loop showed about 150
   degrees of phase at 1 kHz. The TIA common mode reaches vrf through Cc and
   the path nodes, and vrf is a high-impedance node, so a second loop
   closed. The amplifier now reads its own filtered tap of the divider.

Hidden unity-gain loop in the reference amplifier
   With its tail mirrored from the reference line, the load mirror and the
   output device formed a positive loop of gain one. The tail is now a
   filtered resistor.

DAC ripple through the cascodes
   The first DAC put 0.04 mV of differential ripple on the output at
   full-scale code, against 0.03 mV, because the cascodes' drain-to-well
   capacitance couples vdd into the summing nodes. The cascodes are now
   small, the DAC and tail bias lines have MIM decoupling to vdd, and the
   amplifier loads use L = 6 um (``dac``: 0.006, 0.012 and 0.002 mV at tt,
   ss_cold and ff_hot).

Instance multiplier and the mismatch draw
   In the kit's models ``mult`` scales only the mismatch draw and ``m``
   multiplies the device. A bit of 2^k units is therefore one instance with
   both set to 2^k, which gives the current and the spread of 2^k units.
   Bits first drawn with different finger widths also had different corner
   shifts, and the 31 to 32 step moved by up to 8% of an LSB.

DAC switches starved at ss_cold
   The steering switches were standard nmos, 0.42/0.15, with their sources
   on the summing nodes near 0.63 V. With body effect they sit near
   threshold at ss_cold with vdd on the gate, and in some mismatch draws a
   switch could not carry its bit: the bit's cascode and source fell into
   triode, the bit current followed the supply, and the mid code carried an
   extra offset. ``idle`` at ss_cold sample 4 gave 13.5 dB of supply
   rejection on Q, and ``tia_ac`` sample 17 (with a supply AC run added)
   18 dB. The switches are now lvt, 1/0.15. The same 20 ``tia_ac`` seeds then
   gave 45.9 dB at worst, and the largest initial offset of the ss_cold
   ``idle`` draws fell from 18.3 to 9.1 mV.

Tail line followed the replica
   ``tia_ac`` with an AC source on the supply showed 17 mV per volt of
   ripple between vdd and the tail gates at 2 MHz (ss_cold): the replica's
   common mode moves with the supply and the diode passed it to the tails,
   which gave half of the tails' current ripple. The tail line now has a
   200 kohm filter against its decoupling to vdd, bypassed while rst_n is
   low. The output common-mode ripple fell by 2.4 dB at ss_cold and 3.6 dB
   at tt; the rest is the tails' output conductance and their gate-drain
   capacitance.

Replica tail in triode at ss_cold
   The replica's tail had 0.21 V across it against a 0.26 V saturation
   voltage, so its current followed supply ripple and the output common mode
   carried 6 mV. Wider mirrors (40/2) fixed it.

Path nodes and vrf far from their value in the receiver benches
   The whole-receiver benches released RST_N 0.25 us after their operating
   point, in which the four path nodes float with the switches off and sat
   at 0.17 V (ff_hot). Once the logic shorted them to vrf, their 580 pF
   pulled vrf down, and after the release it recovered through the 200 kohm
   filter with a time constant near 120 us: vrf stood at 0.19 to 0.21 V
   instead of 0.44 V for the whole ff_hot ``idle`` run, the switches had
   more overdrive than they will have, and the path nodes drifted through
   the measuring window. The benches now hold RST_N low for the 5 us the
   port table asks, and the vrf divider has 0.5 kohm segments and a 20 um
   bypass, so vrf reaches 0.432 V of 0.44 V by the release (a copy of the
   ``idle`` deck at ff_hot with the path nodes saved).
   Seen in the outputs of the ``idle`` run at tt (CI ``signoff run`` of
   commit e9e224d): as the path nodes charge from their floating level to
   vrf, the TIA outputs' common mode falls to 0.1 V and takes about 5 us to
   come back. At the release it still stands 55 mV under its settled
   0.575 V and then steps up within about 0.2 us; the cause of the step was
   not probed, nor whether the first comparator decision comes after it;
   the residual offset after calibration meets its row. The initial offset
   (a stretch row with no limit) is read 10 ns before the release, on a
   common mode not yet settled.

Slow start-up at ss_cold
   The vrf bypass switch could not turn on during the supply ramp, the
   reference filter lagged and the TIA's start-up charge pushed the divider.
   A separate reference divider and a second bypass switch fixed it.

DC loop gain at ff_hot
   With L of 1.2 and 1.5 um the loop gain was 38.5 dB at ff_hot. Both halves
   now use L = 2 um (40.4 dB).

Noise estimate blocked by the RF coupling capacitors
   The first ``noise`` run gave 29.8 dB at tt, because at 2 MHz the on-chip
   51 pF coupling capacitors (1.6 kohm) stood between the port and the held
   switches, which never happens at the LO. The bench now measures that
   capacitance with a short AC run and resonates it out with a noiseless
   bench inductor, which gives 18.1 dB at tt, near the architecture's estimate of
   19 dB.

Common-mode feedback sensed at the gates
   The feedback senses the gate common mode of each TIA through 2 Mohm
   resistors (bypassed by 1 pF), compares a 1/40 copy of a half's nmos
   with a reference from the tail line, and drives the tail gate. Sensed
   at the outputs, the loop held them at their set point while Cc was
   still charging through Rf, and 2 us after the supply ramp the TIAs drew
   25%, 6% and 68% of their current at tt, ss_cold and ff_hot
   (``startup``); with a 500 kohm and 5 pF network on the tail node it
   started no better. Gate sensing starts at 1.005, 1.085 and 0.998. The
   gates sit above the outputs by the DAC's standing current times Rf,
   about 24 mV at mid code, so a copy device at the output level ran the
   tails at 1.30 mA instead of 1.0 mA. Note that gate sensing holds the
   gate common mode, so the path nodes' common mode still reaches the
   outputs and turns differential through the halves' mismatch (R17).

Common-mode feedback through the tail is slow
   From the tail gate to the output common mode the phase lags 30 degrees
   at 2.5 MHz and 90 degrees at 6.3 MHz, and the first loop had -68
   degrees of margin at tt (``tia_loop``). Slowed to 48 degrees with 51 pF
   on the tail gate, it cut the 2 MHz ripple only 1.4 times, and at ss_cold
   it made the output common mode worse (4 mV), because the tail gate then
   followed the tail node through its gate-drain capacitance. With the
   mirror at L = 2 the loop had 58.7 degrees at ss_cold, and L = 1 gave
   75.6. 50 kohm gate-sense resistors cut the differential loop gain to
   36.0 dB at ff_hot; 2 Mohm keeps 40.4 dB.

Attempts at the 1 mV output common-mode ripple (ss_cold, ``tia_ac``)
   Before the feedback, 1.76 mV. The slow loop with 51 pF on the tail
   gate, 1.26 mV. Wider tails at 51 pF, 1.29 mV (3200/1), 1.44 mV (4800/1)
   and 1.84 mV (3200/2), worse because the gate-drain capacitance grows
   with the device. Tail-node sensing through 5 pF, 0.64 mV with 66 to 70
   degrees of margin, but the start-up failed. Gate sensing with a 9x
   mirror, 0.60 mV, kept (0.34 and 0.31 mV at tt and ff_hot).

TIA common mode rises slowly at the start of each receiver run
   Read from the quiet ``idle`` runs of the CI ``signoff run`` of commit
   729edc8 (nominal draws): the TIA outputs' common mode starts near 0 V
   (0.004 to 0.016 V at 1 us), reaches 0.48 to 0.51 V at 4.9 us, just
   before RST_N is released, and settles at 0.54 to 0.60 V. At the first
   strobe (5.65 us) it stands 0.08, 4.6 and 0.7 mV from its settled value
   at tt, ss_cold and ff_hot (``strobe_common_mode_error_mv``), so the
   ss_cold decisions start on a common mode that is still moving, while the
   residual offset meets its row there (2.93 mV at worst). The low start
   was not probed; the operating point with the path nodes floating, which
   the first cut showed, is the first suspect.

Rin and Rf matching
   The path nodes' common-mode ripple reaches the differential output
   through the mismatch of Rf over Rin between the halves. Rin and Rf are
   now 2p85 segments (four times the area of the 1p41 segments of the same
   value), and Rin is three branches of three segments. By the kit's
   mismatch model (sheet resistance only) the ratio's spread per half falls
   from 0.67% to 0.14%. The TIA's figures did not move (``tia_ac``,
   ``tia_loop``, every corner).

Bandgap pfets starved at ss_cold
   The first bandgap used pfet_01v8 8/4 branch sources. At ss and -40 C
   their threshold is 1.17 V, so the gate line fell to 0.25 V, the
   amplifier ran out of range, and its inputs sat 8 mV apart. The branch
   sources and amplifier loads are lvt.

Bandgap's false operating point
   With the pnps off, both branches are plain resistors and the amplifier
   sees no error at any current. A temperature sweep at tt settled at
   vbg = 0.19 V at -40 C, and with equal R2 a +5 mV amplifier offset
   settled at 0.204 V at ss_cold. R2b is one 20 um unit shorter than R2a,
   which tilts the amplifier towards more current; offsets up to +12 mV
   then gave no false state at the three corners. A copy of the start-up
   deck without the kick device gave a bandgap current ratio of 6e-5, so
   the start-up circuit is needed; with it the ratio is 1.000.

Attempts at the DAC step (tt, ss_cold, ff_hot, ``dac``)
   The vdd fraction gave 1.496, 1.319 and 1.665 mV. The bandgap with the
   old pmos-then-nmos mirror chain gave 1.489, 1.450 and 1.521 mV (at
   ss_cold the DAC diode's drain sat at 0.41 V against 0.88 V). A 3 um
   copy device against a 12 um one gave 1.340, 1.253 and 1.400 mV, because
   the models bin by width; four fingers of the copy's width gave 1.501,
   1.492 and 1.512 mV. Upsized for mismatch, 1.4985, 1.4852 and
   1.5161 mV. Five seeds at tt give 1.456 to 1.527 mV, set mostly by the
   bandgap amplifier's offset (about 1% of vbg a mV).

Negative pclm at ss_cold
   A pfet_01v8 1 um wide and 8 um or longer, and one 0.42/20, falls in a
   model bin whose pclm is negative at ss and -40 C. ngspice's model check
   reports it as fatal, and the ``ng_nomodcheck`` that signoff sets hides
   it. The DAC units, their diodes and the start-up loads were such
   devices; they are now 2 um wide or 10 um long.

DAC bias lines unsettled after a power-up
   Every whole-receiver bench started from an operating point, and
   ``startup`` read only supply currents, so no bench calibrated after a
   supply ramp. ``powerup`` does: a 20 us ramp from 0 V with no initial
   condition, RST_N released 5 us later, the calibration by the logic,
   then the offset with the codes held, read 40 us after the release with
   the LO running. On the circuit before the fix it gave codes 51 and 51
   at ss_cold with 28.8 and 26.6 mV (codes 30 at tt with 3.4 mV, 31 at
   ff_hot with 2.0 mV). The unit line's capacitance, the gates of 191 units
   and its decoupling, is to vdd, so a ramp carries it up with vdd, and
   only x2d, on a quarter of Iref behind the 13 us copy filter, pulled it
   down. At ss_cold it stood at 1.41 V at the release against 0.43 V
   settled, so the search ran on a DAC with almost no current and walked to
   the top. A copy of the MSB's current at the end of the reset, new in
   ``startup``, read about 0 of its settled value after the 50 ns, 2 us and
   20 us ramps and after the dip (0.97 after 20 us at ff_hot), and 1.008
   after a 100 us ramp at ss_cold. These figures are ``signoff sim`` runs
   of ``powerup`` and ``startup`` at each corner on a copy of commit 2a61941
   with the bias netlist of f11d65d.

   Attempts, each on hand-made copies of the startup deck (bias line
   distance from its settled value, or the MSB copy's current, at the end of
   the reset):

   - Copy filter bypassed while RST_N is low, as the other filters are: the
     lines still slewed on x2d's current, and the 50 ns ramp left 1.10 V at
     ss_cold.
   - Bandgap output filter cut from about 1 us to 0.3 us, the reference
     amplifier's tail filter shorted in reset, the unit diode moved to the
     whole of Iref (260 units, 0.5 us instead of 1 us), and a pull-down on
     each line that stops when a replica reaches 3/4 of its share: within
     1.2% everywhere, 1.2% being the 50 ns ramp at ss_cold, where the pull
     overshot. Without the tail filter short the unit line ended that case
     32 mV from its value, and with the old 65-unit diode 4.7 mV.
   - Replicas tripping at half their share: within 0.52% at ss_cold and
     0.13% at tt and ff_hot, but 1.04% when slow and hot (``make
     crossings``' slow_hot, ``startup`` alone). A 10 kohm pull instead of
     20 kohm gave 0.57% with the half trip and 0.70% with the 3/4 trip at
     ss_cold, and was not kept.
   - The unit line's replica tripping at 3/8 of its share, the cascode
     line's still at half: 0.52% when slow and hot, at most 0.11% at the
     three corners and 0.39% at the other crossings, on a 20 ns step (0.62%
     when slow and hot on the bench's 10 ns step, below). At about 1/4 the pull stopped so early that x2d was
     still pulling at the release at ss_cold (-0.27%). The 3/8 trip is the
     design.

   The MSB copy's current is held within 1% by ``dac_bias_settling``, and
   ``powerup`` gives codes 31 and 31 and 0.76 to 2.14 mV at the three
   corners (``signoff sim`` of the final netlist). The trapezoidal rule rings by about 4% a step on the copy's
   current through its probe, so those runs use Gear. The logic's output
   bridges drive the fixed corner level during a ramp, above the ramping
   supply. RST_N holds the logic through the ramp, and this was not studied
   further.

   A reading of the change found four things, mended or recorded here.

   - The settling runs' 20 ns maximum step was not fine enough. The 50 ns
     ramp when slow and hot read 0.54%, 0.67% and 0.68% of the unit
     current at 20, 10 and 5 ns, and at ss_cold 0.08%, 0.11% and 0.11%.
     ``startup`` now takes them on 10 ns (0.62% when slow and hot, 0.11%
     at worst at the corners). The ratio divides two runs on different
     time points, and the 100 us ramp reads 1.00001 at every corner, so
     that floor is far below the row.
   - ``powerup``'s window refitted 0.2 us later (``--at t_settle=0.4e-6``)
     gave 0.75 and 1.79 mV at ss_cold against 0.76 and 2.14, and 0.92 and
     1.68 mV at tt against 1.00 and 2.07. The Q output still moves in the
     window after the LO start, as in ``idle``.
   - The waveforms of ``powerup`` at ss_cold (a copy of the run's deck
     that writes them): the unit line reaches its level before the ramp
     ends, but the cascode line is still 15 mV above its own at the
     release and settles over about 10 us on x2c's current. The ``startup``
     copy reads 1.0006 of its current for that case, so it is left.
   - ``powerup`` takes 180,000 to 210,000 iterations, about 78,000 of them
     up to the LO start, and 144,000 to 188,000 a microsecond of running
     LO (CI run of commit 0301480).

   The rows that the change could move were run again by ``signoff sim``
   on commit 2a61941, whose unit-line replica tripped at half its share;
   the 3/8 trip changes one sink's width and acts only while RST_N is
   low. ``idle`` with five seeds at each corner gave 51.3 to 60.7 dB of
   supply rejection and at most 2.62 mV of residual offset. ``dac`` gave
   the same step (1.489 to 1.509 mV) and half the ripple (0.0037 against
   0.0071 mV at tt), and its mid-code DNL over the five seeds at tt is
   -0.24 LSB at worst against -0.14 before; the added devices move every
   later mismatch draw. ``bias_loop`` is unchanged, since the changes sit
   outside its loops.

Drawn core
----------

The switch bank is drawn by ``layout/gyrelle_switch_bank.tcl`` from the
kit's Magic device generators: the four path capacitors as 16 columns of
20 units interleaved ABCD DCBA twice, two mirrored rows of eight switches
with the four gate lines on metal 2 between them, each last-stage inverter
at the end of the row it drives, the last stage's decoupling below the
rows, and the generators' guard rings. It is 557,470 um2 (about 546 by
1021 um). ``signoff/gyrelle_core.toml`` holds its
DRC, LVS and the ``core_edges`` row on ``core``, a bench that drives it
from the real divider and pre-drivers and loads it with the real TIAs and
bias block.

First drawing's DRC and LVS
   Via enclosure failed in both decks: the vias had no metal margin, the
   generator's 0.23 um source and drain strips are narrower than a via1,
   and a growth step inverted boxes given top-down. The short_bb line also
   sat 0.125 um from its guard ring. LVS found rf_n open (29 nets against
   28), because its drop started 0.1 um short of its via.

One MOSFET a finger
   Magic extracts each finger as a transistor, so the core came out with
   764 MOSFETs against the schematic's 28, and ``core`` took 119 s of
   ngspice at tt against 7.9 s on the schematic. Every whole-receiver bench
   would have simulated about three times the devices. ``make layout`` now
   also extracts the core with ``ext2spice merge aggressive``, which gives
   one transistor with M fingers, and ``layout/pex.py`` adds mult=M, since
   in the kit's models copies made with m share one mismatch draw and mult
   sizes it for the whole device. Both configurations simulate that
   netlist (their ``extracted`` key), and signoff checks it against the
   schematic. ``core`` at tt then gave 66.09 ps, 0.482 V, 14.59 ohm and
   152.6 pF, against 66.84 ps, 0.492 V, 14.59 ohm and 152.6 pF one finger
   at a time.

Path capacitance counted twice over each unit
   The extraction carries about 6.6 pF on each path node against 50 fF of
   wire estimate. About 6.5 pF of it is metal 4 over metal 3 inside every
   capacitor unit (about 82 fF a unit), which the kit's Magic technology
   counts beside the MIM capacitance itself; the real wiring is about
   130 fF. The path capacitance therefore reads 4.6% high in the extracted
   benches, and the path pole about 4% low, which leaves the extracted
   40 MHz rejection slightly optimistic (about 0.3 dB by the pole's
   slope). The RF nodes carry 2.25 pF of the same kind.

Decoupling block
   The last stage's 515 pF sits in one block between the switch rows and
   the RF coupling capacitors, which moved down by 149.9 um, so the core
   grew from 472,290 to 557,470 um2. The block is seven generator cells of
   nfet_01v8, each 230 fingers of 10/2 um in two rows, stacked so that
   neighbours share a guard ring. Every gate-contact row has a metal 2 vdd
   line and every row of source and drain strips a metal 2 vss plate.
   Metal 4 columns, 2.8 um wide and vdd and vss in turn on a 4 um pitch,
   come down from the metal 5 supply bars, which now span the block, and
   tap their own lines on every row. A column is left out where it would
   meet an RF drop or, for vdd, a ground join. The extraction merges the
   3,220 fingers into one device and finds 13.1 pF of wiring from vdd to
   vss (0.17 pF before). The columns' resistance, about 2.7 ohm each over
   160 um and loaded along their length, makes roughly 0.03 ohm for the
   block, and the channel about 0.02 ohm more. Both are estimates, since
   the extraction has no resistance.

   ``signoff run signoff/gyrelle_core.toml -j 2`` on the tree of commit
   75e4e6f passed every check (DRC in both decks, LVS, ``core_edges`` at
   the three corners and the gate-line fault, which LVS still catches), in
   20.9 minutes and 26.5 CPU-minutes. The KLayout DRC took 902 s of it. The CI
   run of commit a05a4ff took 10.3 minutes and 11.9 CPU-minutes for the
   same configuration.

Latch-up spacing in the first decoupling block
   The first block was one generator cell of 14 rows in one guard ring,
   and Magic's full rules found 2,604 errors of LU.2 (n-diffusion more
   than 15 um from a p-tap) in its middle rows. Cells of two rows keep
   every channel within one row, 10.5 um, of a ring.

Calibration logic and comparators
---------------------------------

Standard-Vt comparator inputs too slow
   A 4/0.5 standard-Vt input pair ran subthreshold at a 0.6 V common mode and
   did not decide within a 20 ns strobe even at tt. The pair is now lvt, 8/1,
   with a 4 um tail (1.2 ns at tt, ``comparator``).

SR latch loading the decision nodes
   A NAND SR latch on the decision nodes loaded them by its state and gave
   2.3 mV of hysteresis, so a 1 mV decision failed after a -20 mV one. Two
   isolation inverters and a NOR latch fixed it.

Comparator offset from kickback
   With 0.42 um input switches the offset sigma was 4.9 mV, because kickback
   acted through the switches' resistance mismatch. 400 fF MIM hold
   capacitors on the latch inputs and 1 um switches bring it to about 2 mV
   with about 0.6 mV of kickback.

Comparator bench accuracy
   At the default reltol the offset found moved by over 1 mV with the time
   step, which gave false decision failures and a false sigma of 6.7 mV at
   ff_hot. The bench uses reltol 1e-5 with a 100 ps step.

Inverting output drivers
   To save 34 MOSFETs the logic's outputs were moved to kit inverters, with
   the co-simulation wrapper driving each line inverted. Before Icarus
   evaluates, the bridges drive every line low, so the inverters put strobe,
   lo_en and short_bb high in the operating point. The comparators then
   started in evaluation, and the ``cosim`` bench ran more than ten times
   slower, with timepoints growing denser as it went. The buffers are back.

Reset levels at the operating point
   Every whole-receiver run used to start with short_bb and the DAC MSBs
   low, although the logic resets them high. d_cosim sets each output to
   zero when it is set up, passes only the inputs at time zero, and first
   runs Icarus on the first accepted time step, so the operating point saw
   zeros and the dac_bridges drove 0 V. The path nodes then sat at 0.07 V
   (tt) instead of VRF, short_bb rose 1.6 ns into the run, and the 0.33 V
   step reached the TIA inputs through Cc. The output common mode fell to
   3.5 to 7.7 mV and was still 23 to 111 mV under its settled value at
   release. The chip never starts this way. The co-simulation wrapper now
   sends the three lines that reset high (short_bb, dac_i5 and dac_q5)
   inverted, and ``gyrelle_cal.spice`` inverts them back with XSPICE
   inverters of 1 ps, so zero on every line is the reset state. At the
   operating point short_bb and the MSBs sit at the supply, lo_en, swap,
   strobe and CAL_DONE at ground, and the path nodes at VRF. The RTL is
   unchanged, and ``logic`` (0 failures) and ``flow`` (0 route violations,
   77.57 and 0.131 ns of setup and hold slack) gave their earlier figures.

   Short copies of ``idle`` that stop at the LO start gave these figures on
   the nominal draw. The common mode is the mean of the two outputs of a
   TIA, against its value 10 ns before CAL_DONE (signed here, I and Q
   alike). The trim codes (31 and 31), calibration times (5.5516, 5.5520
   and 5.5515 us) and margins (0.298 us) did not change.

   =======  ==============  ===============  ===============  ===============
   corner   at release      at first strobe  initial offset   iterations
            (mV)            (mV)             (mV)             to the LO
   =======  ==============  ===============  ===============  ===============
   before
   tt       -58.16          +0.082           0.7308, 0.7308   31,833
   ss_cold  -111.23         -4.597           0.7023, 0.7025   32,229
   ff_hot   -23.31          +0.698           0.7434, 0.7434   31,077
   now
   tt       +0.0004         +0.038           0.7330, 0.7330   31,032
   ss_cold  +0.0005         +0.052           0.7147, 0.7147   31,628
   ff_hot   -0.003          +0.023           0.7441, 0.7441   30,502
   =======  ==============  ===============  ===============  ===============

   The figures before match the idle runs of CI at commit a05a4ff to the
   printed digits. ``cosim`` still gives codes 27 and 38 at the three
   corners, ``lo_hold`` holds the gates under 0.14 mV and its planted
   fault still fails it at every corner, and ``startup`` is unchanged
   (current ratio 1.085 at ss_cold), since it ties the logic's outputs.
   The receiver, blocker, idle and recalibration decks print the common
   mode at release (``release_common_mode_v``) and its distance from the
   settled value (``release_common_mode_error_mv``) for each channel.

Calibration schedule
   The logic counts calibration clocks from the first rising edge after
   RST_N is released. Each step below starts on the edge whose number is
   given, and CAL_DONE rises on the 56th edge, 5.55 us after the release
   with the 10 MHz clock. The benches start CLK2X at 5.85 us, which leaves
   0.30 us (three clocks), and ``idle`` prints that margin
   (``calibrated_margin_us``) at every corner under a project row of
   at least 0.25 us, so a schedule one clock longer fails.

   ======  =====================================================
   edges   step
   ======  =====================================================
   1-3     settle at mid code, LO held, path nodes shorted
   4-27    first search, six decisions of four clocks
   28-29   swap the comparator inputs, invert the decision
   30-53   second search
   54-55   resolve the last bit, average the codes and apply them
   56      short_bb off, lo_en on, CAL_DONE high
   ======  =====================================================

Logic testbench
   ``logic`` (``benches/logic.sh``) runs the RTL in Icarus against two
   behavioural plant channels (``benches/gyrelle_cal_plant.sv``): a TIA
   offset, 63 DAC steps with their own DNL, 250 ns of settling after each
   code change, and a comparator that decides on the rising edge of strobe
   with an offset that keeps its sign against the swapped inputs. It runs
   92 calibrations (12 chosen cases, among them the mid-code ties, the range
   ends and offsets of 60 and 120 mV beyond them, and 80 drawn from a
   fixed-seed generator) and 16 reset tests, with RST_N pulled low in the
   settling clocks, in each search, at the swap, the average and the apply
   step, just after CAL_DONE, and off the clock edges. Every output is
   checked at both clock edges and on every change, and an unknown value
   counts as a failure. It prints ``failures = 0`` on the RTL and takes
   about a second.

   The bench accepts exactly the code that a correct swap and average gives
   on the drawn plant, and prints how far that lands from the code whose
   output is nearest zero (``code_error_max = 2``). The two differ because
   the average cancels the comparator offset exactly only on a linear DAC.
   In one drawn case (number 60, I) the DNL reaches 0.4 LSB with a 4.79 mV
   comparator offset, and the logic ends on 26 where the nearest code is 28.
   Nine other slips tried on scratch copies (the I decision alone left
   uninverted, the mean without its +1, release on the 57th edge, an early
   strobe, swap kept after release, mid code 31, a synchronous reset, the
   first or the last bit left unresolved) each gave from 33 to 6,399
   failures. The planted fault leaves both decisions uninverted after the
   swap and gives 184.

False unknowns from ``$isunknown``
   The first run of the logic testbench counted 22,684 unknown samples on
   outputs that were all known. In Icarus 13, ``$isunknown`` on a
   concatenation inside an automatic task called from several processes
   kept returning an earlier result. The bench tests the reduction XOR
   against ``1'bx`` instead.

Logic flow
   ``flow`` (``flow/run.py``) takes ``rtl/gyrelle_cal.sv`` through the
   stock OpenROAD flow on sky130hd with the slow (ss, 100 C, 1.60 V) and
   fast (ff, -40 C, 1.95 V) Liberty, 30% utilisation, 0.1 ns repair margins
   and a 5% derate in the SDC, and times the routed database in OpenSTA
   with each corner loaded on its own and the flow's parasitics. The first
   configuration gave 0 route violations, 77.57 ns of setup slack (output
   paths against their 20 ns budget) and 0.131 ns of hold slack (comp_q
   into dac_q[2] at the fast corner, behind a delay buffer that the flow
   inserted), with 257 cells and 34 registers, in about 4 minutes on three
   cores. Without the derate the slow corner read 77.69 and 0.626 ns, so
   the derate is applied. Synthesis merges lo_en and cal_done into one
   register, because they share their reset and load condition. The GDS
   has not been through KLayout's DRC or LVS.

Supply rejection
----------------

The row asks for 40 dB between 10 mV of supply ripple at 2 MHz and the
differential output tone, on each channel, at every corner and for five
mismatch seeds.

Attempt 1, the first cut
   The CI ``signoff run`` of the first whole receiver gave 30 values from
   13.5 to 69.3 dB, 7 of them under 40 dB: 13.5, 38.3 and 37.0 dB at
   ss_cold and four at ff_hot, 39.7 dB among them; tt was met. The 13.5 dB came from a starved
   DAC switch (see "DAC switches starved at ss_cold").

Attempt 2, lvt DAC switches
   ``idle`` at ss_cold (``signoff sim``, five seeds) then gave 41.2 to
   58.5 dB, all met, and at ff_hot 39.2 to 59.5 dB with three values under
   40 dB (sample 1 I 39.2, sample 2 I 39.9, sample 4 Q 39.2). Runs of ff_hot
   sample 1 with split supplies, the same draws in each: both supplies
   rippled 39.2 dB on I, the LO on a clean supply 43.2 dB, the baseband on
   a clean supply and the LO rippled 37.0 dB. With the LO rippled the path
   nodes carried 0.6 to 0.75 mV of common-mode ripple against 0.1 to
   0.3 mV with it clean, the TIAs passed it to their outputs as 4 to 6 mV
   of common mode, and a mismatch between the halves of a TIA turned it
   into 0.05 to 0.11 mV of differential tone. The size fits the kit's
   mismatch of Rin against Rf, about 1% between halves; that estimate was
   not isolated by a run.
   These runs also showed vrf at 0.19 to 0.21 V instead of 0.44 V (see
   "Path nodes and vrf far from their value in the receiver benches").

Attempt 3, filtered tail line, vrf at its value, 5 us reset
   The tail line filter took the TIA's own common-mode ripple down by 2.4
   to 3.6 dB (``tia_ac``), and with vrf settled the path-node common-mode
   ripple at ff_hot fell from 0.67 to 0.23 mV (nominal draw).
   ``idle`` at ff_hot (``signoff sim``, five seeds) gave 41.0 to 61.0 dB,
   all met. The CI ``signoff run`` of commit ad3e1b0, with new mismatch
   draws since every netlist change moves them, gave 30 values from 35.7
   to 63.6 dB: one under 40 dB, 35.7 dB on I at ss_cold sample 5; the
   lowest at tt was 40.5 dB and at ff_hot 41.0 dB. The row stays in
   ``signoff/pending``.

   Next: the common mode at the TIA outputs is 1 to 6 mV for 10 mV of
   ripple, and the margin needs it several times smaller. Ways seen: a
   common-mode feedback on the tails with gain at 2 MHz, a cascoded tail
   where ss_cold leaves room, and finding how the LO supply reaches the
   path nodes' common mode (0.23 mV at ff_hot with vrf settled).

Where the ripple enters
   ``path_ripple`` runs the LO path, the switch bank, the TIAs, the DACs at
   mid code and the bias without the logic, each group on its own supply,
   quiet and then with 10 mV at 2 MHz, and fits the ripple at the path
   nodes, the RF nodes, vrf and the outputs on the difference (``make
   path-ripple``). At tt with the first-cut TIA, all supplies rippled, the
   path nodes carried 0.56 mV (I) and 0.48 mV (Q) of common mode and the
   outputs 3.6 and 4.9 mV; with the LO path quiet, 0.20 and 0.28 mV at the
   path nodes and 0.72 and 1.97 mV at the outputs. The path nodes'
   differential ripple was 0.011 uV, and the differential output 15 uV
   either way, which the DAC at mid code (32 units on one side, 31 on the
   other) sets. With the common-mode feedback the path nodes carried 0.48
   and 0.41 mV, and the RF nodes 0.47 mV, the same as the path nodes: the
   LO path's share enters by way of the switches, most likely as channel
   charge that the gate swing (vdd) sets, and spreads over all four path
   capacitors and both RF nodes. No run in this draw showed the I channel
   carrying several times the Q channel's ripple. The split with the TIAs
   quiet and the bias rippled is not useful, since the tail reference
   lines are filtered against the supply that the TIAs no longer share.
   The path-node common mode stays over its 0.1 mV budget. What was mended
   is the conversion to differential: the Rf to Rin ratio of the halves
   (see "Rin and Rf matching").

Differential ripple at the path nodes of the drawn core
   With the extracted core in place of the schematic, ``path_ripple`` at
   tt gave 6.6 uV (I) and 2.3 uV (Q) of differential ripple at the path
   nodes for 10 mV, against 0.011 uV on the schematic and a budget of
   1.6 uV, and 46 and 32 uV at the outputs (the common mode was unchanged,
   0.55 mV). The nominal ``idle`` at tt fell from 58 dB to 48.9 and
   52.1 dB. The extraction shows the middle nodes of the two switch rows
   coupled differently to the gate lines that close them (4.6 and 3.2 fF
   in the rf_p row, 4.0 and 3.8 fF in the rf_n row), so the channel charge
   that the gate swing sets splits differently between the halves; this
   was read from the extracted netlist, not isolated by a run. The wiring
   of the two rows to the gate lines is the place to mend it.

The paired difference is noisy on the extracted core
   On the schematic core the difference of the two runs, averaged over
   each LO period, is a 12 uV sine with 1 uV rms left after the fit. On the
   extracted core it carries 11 to 48 uV rms of broadband residue between
   LO periods, and the fitted tone of the nominal draw at tt scattered from
   23 to 90 uV with the simulator's settings: 48.9 and 52.1 dB with the
   decks as they are, 50.9 and 56.2 dB with xtrtol 14 and reltol 1e-3
   throughout, 44.0 and 49.6 dB with xtrtol 7 throughout, 44.9 and 46.6 dB
   with the reltol change alone. Runs on copies of the tree isolated it: the
   schematic core with its switches written as 5 um fingers with m=26 was
   clean (11.8 and 12.7 uV, 0.9 uV rms), and the extracted core kept the
   residue with only its capacitors to ground and vdd (48 and 41 uV rms)
   and without those to vdd (21 and 46 uV rms). The extraction couples the
   floating middle nodes (61 fF) and the gate lines to the path nodes, so
   the charge that each window moves follows picosecond timing, and the
   two runs' different time steps no longer cancel. The next steps are a
   tighter tolerance for the LO phase of ``idle`` or a larger ripple with
   its linearity shown, and the layout's row symmetry.

Attempt 4, matched Rin and Rf, common-mode feedback, bandgap
   With Rin and Rf of 2p85 segments, Rin of nine, the common-mode feedback
   and the bandgap reference, ``idle`` at ss_cold with five seeds gave
   45.3 to 60.8 dB (47.2, 48.5, 45.3, 48.0, 48.5 dB on the worse channel of
   each seed; ``signoff sim``, xtrtol 14 throughout and reltol 1e-3, so the
   residual offsets of that run are not quoted). The nominal draw at tt
   gave 58.1 and 58.4 dB (xtrtol 28 run) and 58.3 and 58.5 dB at 14.
   The CI ``signoff run`` of commit 729edc8, on the extracted core, gave
   30 values from 33.0 to 60.9 dB, 8 of them under 40 dB (33.0 dB at tt
   sample 3, I), and an earlier run, stopped before it finished, 39.0 dB
   for tt sample 1 (I), where this run gave 35.9 dB. The two runs had the
   same circuits, but Magic listed the extracted capacitors in another
   order in each clone, which changes ngspice's sums at rounding level;
   that alone moved the figure by 3 dB. The CI run of commit 851d9a3, on
   the same circuits with the extraction sorted (below), gave 32.7 to
   70.8 dB, 12 of the 30 values under 40 dB (32.7 dB at ss_cold sample 2).
   ``layout/pex.py`` now writes the
   capacitors sorted by their nodes and renumbered, and the merged
   extractions of two clones then give the same netlist line for line
   (the transistors were already listed in one order, so the mismatch draw
   was never affected). That makes the runs repeatable and does not mend
   the figure. The row stays in ``signoff/pending``. What is left is set by the drawn
   core's differential path ripple and by the scatter of the paired
   difference on the extracted core (both above); the schematic core's
   five ss_cold draws all met it.

Symmetric switch rows, tried on the extraction
   Before redrawing the rows, the extraction was made symmetric by hand in
   a scratch copy: each capacitor was averaged with its image under the
   swap of the two halves (rf_p and rf_n, bb_ip and bb_in, bb_qp and
   bb_qn, and each middle node of the rf_p row with the one of the same
   slot in the rf_n row), with the transistors untouched so that the
   mismatch draws stay those of CI. ``idle`` at ss_cold with two seeds
   (``signoff sim``, 0.2 us settling as in the CI run of commit 851d9a3)
   gave 54.6 and 54.9 dB on the nominal draw (55.9 and 45.3 dB in that CI
   run), 47.4 and 37.2 dB on sample 1 (38.5 and 36.1) and 31.9 and
   42.1 dB on sample 2 (32.7 and 36.4). The nominal draw's Q figure rose
   by 9 dB, and the worst seed kept a tone of 230 to 250 uV (I), which at
   first pointed to the mismatch. The runs below show that this tone came
   from the simulator's steps.

The worst seeds at a tighter tolerance
   The paired runs take their running LO at reltol 1e-3 and xtrtol 14.
   Copies of the decks of the CI run of commit a05a4ff for ss_cold seed 2,
   the quiet and the rippled run side by side by hand, gave (baseline
   order 1, as the bench fits; orders 0 and 2 in brackets):

   ========================================  =======================  =======================
   running LO                                I                        Q
   ========================================  =======================  =======================
   pulse CLK2X, reltol 1e-3, xtrtol 14       32.8 dB (32.5, 33.3)     38.2 dB (35.3, 35.6)
   smooth CLK2X, reltol 1e-3, xtrtol 14      58.2 dB (CI run)         37.6 dB (CI run)
   pulse CLK2X, reltol 1e-4, xtrtol 7        53.5 dB (53.7, 54.9)     56.0 dB (55.9, 64.3)
   smooth CLK2X, reltol 1e-4, xtrtol 7       53.9 dB (54.3, 56.1)     54.2 dB (54.2, 56.6)
   ========================================  =======================  =======================

   At the tighter tolerance the two clocks agree within 2 dB. At the CI's
   tolerance the I tone went from 232 uV to 12 uV with the shape of the
   clock's edges alone, so the 230 uV tone that this seed showed in three
   runs with the pulse clock was the two runs' different steps, not the
   circuit. The three lowest draws of that CI run, taken again at the
   tighter tolerance with the smooth clock, read 56.1 and 55.2 dB (tt
   seed 5, 34.3 dB in CI), 54.4 and 60.4 dB (ss_cold seed 1, 34.5) and
   56.2 and 56.6 dB (ff_hot seed 2, 35.6), within 4 dB over the baseline
   orders 0 to 2. The six other draws under 40 dB in that run (36.7 to
   38.2 dB in CI) then read 51.5 and 55.8 dB (tt seed 1), 54.4 and 51.2
   (tt seed 2), 49.7 and 57.6 (ss_cold seed 4), 55.1 and 58.0 (ff_hot
   seed 1), 55.7 and 57.4 (ff_hot seed 3) and 55.4 and 57.0 (ff_hot seed
   4). Every draw that missed the row in CI meets it at the tighter
   tolerance, by 9.7 dB or more; the 20 values that met it in CI were not
   taken again. The figure that CI prints is the paired measurement's
   numerical floor at the tolerance CI can afford. The
   differential path ripple of the drawn core (see "Differential ripple at
   the path nodes of the drawn core") came from paired runs at the
   default tolerances (reltol 1e-3, trtol 7) and was not taken again.

   The tighter tolerance costs 421,000 to 441,000 iterations a run against
   134,000 to 160,000, so CI's 33 idle runs would need about 400
   CPU-minutes more, which it cannot afford.

   Scratch runs with the switch bank (and so the last LO stage), or the
   whole LO path, on a quiet supply of its own gave 29.0 to 42.4 dB and
   37.8 to 51.0 dB on ss_cold seeds 1 and 2 at the CI's tolerance, moving
   both ways against the shared supply (34.5 to 58.2 dB), so at that
   tolerance they cannot tell where the ripple enters.

Attempt 5, the pair on one fixed time grid
   ``idle`` (``benches/pair.py``) now calibrates with the co-simulated
   logic up to the LO start and writes every node voltage there. A second
   ngspice process holds the logic's outputs at their calibrated levels at
   the inputs of the same kit buffers (``benches/gyrelle_cal_held.spice``),
   starts from that state and runs the quiet and then the rippled LO phase,
   with ``alterparam`` and ``reset`` between them, so both phases share the
   draw. The state enters as ``.ic`` on every circuit node without
   ``uic``: the operating point is solved with those nodes clamped, which
   sets the devices' internal nodes that the state leaves out, and the
   bench fails if an output starts more than 1 uV from its stored value.
   Both phases take every step at the ``.tran`` maximum step with trtol at
   1e6, so no step is cut; the bench fails if their time points differ
   anywhere and prints the step and the point count. ``snsave`` and
   ``snload`` were not tried. A second quiet phase after ``reset`` gave
   the first one's waveforms bit for bit over 0.2 us (55,768 iterations
   each, ss_cold seed 1), so the restart and the reset add nothing of
   their own.

   ``make grid-evidence`` judged the grid on the three worst draws of the
   CI run of commit a05a4ff (tt seed 5, ss_cold seed 1, ff_hot seed 2),
   with the netlists of the grid work before the decoupling (commit
   b13a815): each draw calibrated once, then pairs at the step, at finer
   steps with 10 mV and at the step with 5 and 20 mV. Tones are I and Q in
   uV, scaled to 10 mV of ripple:

   ==============  ============  ==============  =============
   pair            tt seed 5     ss_cold seed 1  ff_hot seed 2
   ==============  ============  ==============  =============
   14 ps, 10 mV    18.0, 19.4    21.4, 8.9       16.6, 10.3
   14 ps, 5 mV     18.2, 21.1    37.7, 25.9      16.8, 10.9
   14 ps, 20 mV    17.8, 16.8    17.9, 12.4      16.5, 10.7
   10 ps, 10 mV    16.7, 14.9    14.6, 11.3      15.8, 12.9
   10 ps, 5 mV     16.3, 14.8    23.8, 8.4       16.2, 12.8
   10 ps, 20 mV    17.3, 15.6    16.1, 10.9      15.7, 13.2
   7 ps, 10 mV     17.3, 15.9    16.6, 11.0      15.7, 13.3
   ==============  ============  ==============  =============

   As phasors, the 14 ps tones differ from the 7 ps ones by 0.9 and 4.9 uV
   (tt), 10.4 and 4.3 uV (ss_cold) and 2.3 and 6.2 uV (ff_hot), and the
   10 ps tones from the 7 ps ones by 2.6 uV at most. Against the tone at
   10 mV, 5 mV moved the magnitudes by +76% and +192% at ss_cold on the
   14 ps grid and by +63% and -26% on the 10 ps grid; 20 mV moved them by
   +10.3% (ss_cold, I) and by 5% or less elsewhere on the 10 ps grid,
   and by -13% (tt, Q), -16% and +40% (ss_cold) on the 14 ps grid; every
   other level was within 9%. So neither grid passes the acceptance in
   full: 14 ps misses the 10 uV agreement with 7 ps by 0.4 uV on ss_cold
   I and the 10% linearity at tt and ss_cold, and 10 ps misses the
   linearity on ss_cold, where the floor is about 6 uV (12 uV for 10 mV)
   beside a tone of 15 to 20 uV. The quarter steps (3.5 and 2.5 ps) were not run, and the 5 ps
   pair of the 10 ps evidence was stopped after its quiet phase at tt
   (394,317 iterations, 25 minutes). A phase took 167,000 to 173,000
   iterations on the 14 ps grid (42,865 points), 219,000 to 228,000 on
   the 10 ps grid (60,008) and 295,000 to 304,000 on the 7 ps grid
   (85,723), and a pair 15.1 to 21.1, 22.1 to 30.3 and 30.0 to 31.4
   CPU-minutes, three or more runs sharing the machine; each calibration
   took 31,600 to 33,500 iterations and 1.9 to 2.5 CPU-minutes.

   Hand copies of the LO deck of ss_cold seed 1 on the 14 ps grid, from
   the state of its evidence run, looked for what sets the floor. Tones
   are beside 16.6 uV at 93 degrees and 11.0 uV at -16 degrees on the
   7 ps grid.

   - At reltol 1e-4 the quiet phase took 176,092 iterations against
     167,376 at 1e-3, and 5 mV gave 38.1 uV (I, for 10 mV) against
     37.7 uV, so the floor is not the Newton tolerance.
   - Damped integration did not remove it: trapezoidal with xmu 0.3 gave
     32.0 uV at 5 mV, and gear on a 20 ps grid 72.1 uV.
   - A step of exactly 1/80 of the CLK2X period (13.89 ps), which puts the
     LO edges at the same place on the grid every cycle, gave 148 uV at
     5 mV and 25.7 uV at 10 mV. A step of 1/79.618 of it, whose edges walk
     over the grid as evenly as any, gave 68 uV at 5 mV.

   Averaged over each LO period, the difference of two 14 ps phases
   carries 20 to 40 uV (for 10 mV) of content at 5 to 8 MHz beside the
   ripple tone, and its shape changes from one ripple level to the next,
   where the 7 ps difference is a clean 2 MHz sine. The floor is made at
   the LO edges on a grid too coarse for them and does not scale with the
   ripple, so the 5 mV level shows it first.

   With the decoupling (commit dbb6d3a), the ``exp`` copy of the LO phase
   (a scratch script outside the project that runs the bench's functions
   with extra options) gave on ss_cold seed 1 at 14 ps 27.1 uV at 22
   degrees and 13.4 uV at -14 degrees for 10 mV, and 22.5 and 18.9 uV
   (scaled to 10 mV) for 5 mV, 9.0 and 15.7 uV apart as phasors. reltol
   3e-3 and 1e-2 moved the 10 mV tones by under 1 uV and cut the
   iterations of a phase by 3% and 7% (160,880 and 155,297 against
   166,378), and abstol 1e-9 moved neither, so the LO phase keeps the
   default tolerances. A phase ran at 2.2 to 2.9 ms an iteration with six
   such runs side by side. On the same phases, a fit over half a ripple
   cycle (0.1 to 0.35 us, which would let each phase stop at 0.35 us)
   gave 20.7 and 11.4 uV at 10 mV but 43.1 and 65.6 uV at 5 mV, so the
   window stays one cycle; and the quiet phase alone carries 14 and 43 uV
   at 2 MHz (straight-line baseline) from the LO's start, so a rippled
   phase alone cannot stand in for the pair. With ``.option bypass=1``
   the same pair gave 599 and 705 uV (24.5 and 23.0 dB) in 166,228 and
   165,978 iterations a phase, about as many as without it: bypass skips
   different device evaluations in the quiet and the rippled phase, so
   their errors no longer cancel, and it cannot serve the pair.

   ``make grid-evidence`` then ran on the worst draw of each corner in
   the CI run of commit dbb6d3a (tt seed 4 at 53.3 dB, ss_cold seed 1 at
   51.3 dB, ff_hot seed 3 at 55.0 dB), with the circuits of that run and
   its LO runs side by side (15 runs and two trials on eight cores). The
   10 ps rows are ``exp`` copies on ss_cold seed 1 alone. Tones are I and
   Q in uV, scaled to 10 mV of ripple:

   ==============  ============  ==============  =============
   pair            tt seed 4     ss_cold seed 1  ff_hot seed 3
   ==============  ============  ==============  =============
   14 ps, 10 mV    16.2, 21.7    27.1, 13.4      15.5, 17.7
   14 ps, 5 mV     16.0, 21.8    22.5, 18.9      17.1, 17.6
   14 ps, 20 mV    17.3, 18.7    22.7, 9.9       16.2, 17.7
   7 ps, 10 mV     17.5, 15.0    24.0, 10.0      15.7, 13.8
   3.5 ps, 10 mV   17.5, 14.7    24.3, 10.6      16.5, 14.0
   10 ps, 10 mV                  23.6, 10.3
   10 ps, 5 mV                   25.1, 12.5
   ==============  ============  ==============  =============

   The 7 and 3.5 ps pairs agree within 0.8 uV on every tone, so the 3.5 ps
   tones stand for the circuit: 52.3 dB at worst (ss_cold seed 1, I),
   where CI read 51.3 dB. As phasors the 14 ps tones are within 8.2 uV
   of the 7 ps ones and 8.6 uV of the 3.5 ps ones (tt, Q), so the step
   passes the 10 uV agreement on all three draws. The linearity does not:
   against 10 mV, 5 and 20 mV moved the magnitudes by -17% and +41%, and
   -16% and -26% at ss_cold, by -13.9% at tt (Q, 20 mV) and by +10.4% at
   ff_hot (I, 5 mV); everything else was within 6.5%. On the 10 ps grid
   ss_cold seed 1 came within 2.0 uV of the 3.5 ps pair at 10 mV and still
   moved by +21.6% (Q) at 5 mV. A 10% ratio on a 10 to 15 uV tone asks
   for a floor of about 1 uV, which neither the 14 nor the 10 ps grid
   reaches (the 7 ps grid's linearity was not run): the floor is the same
   few microvolts at each ripple level (the 14 ps pair at 20 mV is within
   1.4 uV of the 7 ps pair at ss_cold), so it weighs twice as much at
   5 mV. A phase took 166,000 to 171,000 iterations at
   14 ps, 282,000 to 293,000 at 7 ps and 524,000 to 528,000 at 3.5 ps
   (171,437 points); a pair 17.7 to 18.1, 28.6 to 29.4 and 53.4 to 55.0
   CPU-minutes and each calibration 1.2 CPU-minutes, most of it with
   sixteen runs on the eight cores.

   The 14 ps, 10 mV pairs of these three draws were refitted
   (``measure.ripple_tones`` on the recorded tables): with a constant
   baseline, a straight line (the bench's) and a parabola, I and Q read
   16.2, 16.2, 17.0 and 18.2, 21.7, 21.6 uV at tt, 22.5, 27.1, 27.1 and
   9.4, 13.3, 13.1 uV at ss_cold and 15.5, 15.5, 15.4 and 16.9, 17.7,
   17.7 uV at ff_hot; a window 0.05 us earlier gave 16.3 and 18.5, 24.2
   and 10.9, 15.1 and 17.3 uV. The largest move, 4.6 uV, is within the
   grid's floor and 1.6 dB at the worst draw.

   The CI run of commit 6223023 (the project's own CI, 10 ps grid) met the
   row on all 30 values, and signoff then failed the pending row itself
   ("nothing fails under the pending row"); that run took 101 wall
   minutes and 701 CPU-minutes for the two signoff runs. The bench now
   takes the 14 ps grid, which costs about three quarters of the 10 ps
   pair: on the six draws judged it stays within 10.4 uV (for 10 mV) of
   the finest pair, a tenth of the 100 uV tone that the limit allows, and
   the 10 ps grid fails the same linearity test on ss_cold seed 1 of both
   sets. The acceptance is therefore met for the step and not for
   the linearity, and the tone that CI prints is trusted to about 10 uV
   for 10 mV: a 27 uV tone, 51 dB, could be anywhere from about 49 to
   55 dB. In the CI run of commit dbb6d3a on the 14 ps grid the 30 values
   read 51.3 to 60.8 dB (ss_cold seed 1 the lowest, 27.1 uV on I, as in
   the copy above and 24.3 uV at 3.5 ps), so the row is met and off the
   pending list.

A pending row left after its row was met
   The CI run of commit 6223023 failed although every figure held: the
   idle bench on its fixed grid met supply rejection on all 30 values, and
   signoff failed the pending row that still named it ("nothing fails
   under the pending row"). The grid's merge kept the row pending until a
   CI run should show it met, but signoff fails a pending row under which
   nothing fails, so that run could not pass. The row came off the list
   with the change to the 14 ps grid, and the CI run of commit dbb6d3a
   judged it and ended SIGNOFF PASS.

Model
-----

The model (``model/``) writes the receiver as its equations. The port
drives the RF nodes through the coupling capacitors, each closed window
connects them to one path pair through the pair resistance, and the path
pair sees its capacitance in parallel with Rin through Cc into the TIA's
virtual ground. The four-phase window sequence folds the LO harmonics 1,
-3, 5, -7 and so on onto each pair, and the windows open and close over a
ramp set by the gate edge and the pair's overdrive. The TIA is Rf over Rin
with Cc and Cf, around an amplifier of one pole whose gain and pole are
fitted to the TIA's measured gain and pole. The blocker's cost is the
pair resistance and the TIA gain averaged over one cycle of the blocker's
swing, each taken from a curve against level. The residual offset is a
six-bit search on a DAC with its measured step and mid-code DNL, run
straight and swapped with a drawn comparator offset, plus the Cc tail
after the last DAC step and the offset that the running LO adds.

``model`` (``benches/model.py``) measures every parameter at the corner in
the same command bench: ``core.sp`` (pair resistance, edges, path
capacitance), ``model_rf.sp`` (coupling capacitance, RF-node shunt, pair
resistance against the RF-node level), ``model_tia.sp`` (Rin, Rf, Cc, Cf
and the TIA's gain against output swing), ``tia_ac.sp`` and ``tia_loop.sp``
(gain, pole, loop gain), ``dac.sp`` and ``model_offset.sp`` (step, offset
at mid code, DNL) and ``comparator.sp``. The DNL and comparator offset
sigmas come from four mismatch seeds of the model's own (101 to 104),
apart from the specification's samples. The transistor gain is
``model_gain.sp`` (see "Transistor gain for the model"). Each run writes
its parameters with their sources to ``parameters.json``, and
``make plots`` draws the datasheet's curves from a recorded copy.

Coupling capacitance read 98 pF
   The first ``model_rf`` took the port current over the voltage across
   the coupling capacitors. That folds in the 0.42 pF shunt on the pin
   side, and the RF node follows the port to within 1%, so the ratio was
   badly conditioned (98 pF at tt). A second AC run now drives vrf with
   the port held, which gives 53.2 pF at tt (51 pF of MIM and 2.25 pF of
   extracted wiring).

TIA model 0.39 dB above ``tia_ac``
   With the 1 kHz loop gain (41.9 dB) and one amplifier pole fitted to the
   closed-loop pole, the model gave 18.74 dB at 2 MHz against 18.35 dB
   measured at tt. The 1 kHz figure is the amplifier's gain with its
   output unloaded, while in band Rf loads it, and a fitted summing-node
   capacitance did not close the gap. The amplifier's in-band gain and
   pole are now fitted to the gain and the pole that ``tia_ac`` measures
   (37.4 dB and 3.6 MHz at tt).

Attempts at the model's agreement (``model``, each corner)
   1. Ideal rectangular windows: -0.279 dB at tt and -0.410 dB at ss_cold
      (ff_hot not run). The gain is sensitive to the high window
      harmonics: the 0.42 pF pin shunt alone moved it by 0.25 dB and the
      0.5 pF RF-node shunt by 0.36 dB (model alone, tt parameters).
   2. Windows that ramp on and off over the gate edge, in proportion to
      the pair's overdrive, which is extrapolated from the pair's
      resistance against level: +0.121 dB at tt, -0.094 dB at ss_cold and
      +0.334 dB at ff_hot (``signoff sim``, nominal draw). At ff_hot the
      extrapolated overdrive is 1.31 V and the ramps are over-credited.
      Without ramps the ff_hot figure is -0.13 dB (model alone, not a
      bench run). The row holds at every corner with 0.67 dB to spare.

Blocker compression under-predicted
   The model gives 0.010, 0.028 and 0.068 dB of gain drop for -3 dBm at
   40 MHz at tt, ss_cold and ff_hot, where the ``blocker`` bench measured
   -0.01 to 0.30 dB (worst at ss_cold). Two likely causes, neither probed
   yet: the TIA's curve moves its outputs with the gates held at virtual
   ground, so it misses the gate swing at 40 MHz where the loop gain is
   low, and the pair's curve moves both ends of the pair together. The
   model's OOB B1dB (12.5 dBm at tt, 5.5 dBm at ff_hot at 40 MHz) is
   therefore optimistic, and the datasheet draws the transistor points
   beside it. ``blocker`` runs at tt outside CI (``make points``) gave a
   gain drop of 0.080 dB for -3 dBm at 20 MHz and 0.045 dB at 80 MHz (the
   unsorted extraction, commit 45efd7d), and -0.061 dB for +3 dBm and
   0.252 dB for +6 dBm at 40 MHz (commit 2183255), where the model gives
   about 0.1 dB at 20 MHz and 0.05 dB at +6 dBm. The transistor B1dB at
   40 MHz and tt is therefore above +6 dBm, and the model's figure there is
   not to be trusted beyond that. At 80 MHz the blocker's swing leaves the measured curves
   before the gain has dropped by 1 dB, so no B1dB is given there.

The DAC fault moves the model's residual down
   The planted fault draws the DAC's MSB source with the unit count of
   bit 4 (16 in place of 32). ``dac_mid_code_dnl`` then reads -21.24 LSB
   on all five samples and ``dac_step`` 1.117 mV, both failing. In the
   model bench at tt the DNL parameter moves from -0.028 to -21.10 LSB and
   the step from 1.497 to 1.117 mV, and ``residual_offset_p999_mv``
   (without the LO shift) falls from 1.60 to 1.05 mV: the search now lands
   near code 13, away from the broken transition, where the smaller step
   rounds more finely. The model does not flag a DAC that is not
   monotonic.

Recalibration with a carrier
----------------------------

``make recalibration`` (``benches/recalibration.sp``, outside CI) runs the
receiver through a first calibration, 0.7 us of LO without a carrier (the
first residual window), about a microsecond of operation with a -28 dBm
carrier at exactly the LO frequency, 5 us of RST_N low with the carrier
still on, a second calibration, and a second residual window once the
carrier has stopped, 50 ns before CAL_DONE. It prints both calibrations'
times and codes and both residual offsets.

First run, CLK2X running through the reset
   With CLK2X left running through the second reset and calibration, the
   run at tt had not finished when ``signoff sim`` stopped it at its
   120-minute limit (95 CPU-minutes, part of them at low priority beside a
   CI run). The 900 MHz input stage kept the time step short through
   10.5 us of reltol 1e-5. CLK2X now stops at the second reset and starts
   again 0.3 us after CAL_DONE, as in every other whole-receiver bench
   (``lo_hold`` shows that the gates stay low with CLK2X running).

Second run, every corner (deck of commit 9434770)
   Nominal draw, 41 to 47 minutes a corner on one core each.

   =====================================  =======  =======  =======
   figure                                 tt       ss_cold  ff_hot
   =====================================  =======  =======  =======
   first calibration (us)                 5.552    5.552    5.551
   first trim codes, I and Q              31, 31   31, 31   31, 31
   residual after the first, I (mV)       1.04     0.92     1.12
   residual after the first, Q (mV)       1.96     2.14     1.90
   carrier's shift of the I output (mV)   49.1     -99.8    21.4
   second calibration (us)                5.502    5.502    5.502
   residual after the second, I (mV)      1.04     0.86     1.41
   residual after the second, Q (mV)      1.97     2.20     2.00
   =====================================  =======  =======  =======

   After 5 us of reset with the carrier still on, the second calibration
   left every residual within 0.3 mV of the first and under 2.2 mV, so the
   reset clears the carrier's charge from the coupling capacitors at every
   corner and the specification's 6 mV holds. The second calibration took
   5.50 us instead of 5.55, because its release fell on a CLKCAL edge
   (17.55 us) and that edge was already counted, which the logic allows.
   The second trim codes were not printed: their measure was placed at
   the last time point, which ngspice counts as outside the run. The deck
   now reads them at the start of the residual window and puts the second
   release 50 ns before an edge, as the first.

Third run, at tt (deck of commit b83afa3, 2,660 s)
   Both calibrations took 5.552 us and ended on codes 31 and 31. The
   residuals were 1.04 and 1.96 mV after the first and 1.04 and 2.01 mV
   after the second, and the carrier moved the I output by 53.3 mV during
   its 0.95 us of operation. Every figure printed, and the run ended
   without an error.

LO offset shift taken from the I channel alone
   The model adds one offset shift, the one the running LO leaves at mid
   code, to every residual draw. The first model bench took it from the I
   channel (+3.28 mV at tt) and dropped Q's (-4.56 mV), so the histogram's
   99.9% point (4.08 mV in the CI run of commit 851d9a3) came from the
   smaller of the two. The bench now takes the shift of larger magnitude,
   and a ``model`` run at tt with it gave 6.17 mV, over the specification's
   6 mV, with the gain error unchanged at +0.121 dB. The transistor
   residuals after calibration are 2.93 mV at worst over 30 draws, so the
   model's shift, taken at mid code without calibration 0.2 to 0.7 us after
   the LO starts, overstates what the calibrated receiver sees. The plot in
   the datasheet is still drawn from the CI run's parameters (the I shift)
   until the next recorded run.

Waveforms of the model's transistor run
   Read from the CI run of commit 851d9a3 at tt (``model_gain.dat``). The
   differential outputs sit within a millivolt of zero at mid code until
   the LO starts at 6.3 us, and then carry the 2 MHz tone (about 64 mV on
   I). The few millivolts of the coupling capacitors' tail are not
   visible at that scale. The I output's common
   mode stands at 0.563 V from the start of the run, unlike the calibrated
   receiver runs, whose common mode starts near 0 V (see "TIA common mode
   rises slowly at the start of each receiver run"). It dips by 30 mV when
   short_bb opens and the LO starts, and wanders by about 15 mV in the
   window, which the differential tone fit does not see.

Measurement
-----------

Blocker in the incident fit
   The ``blocker`` figures fitted the incident tone at the source alone,
   with the -3 dBm blocker, 30 times larger, left out of the fit. On uneven
   time points it leaked into the tone's estimate, and the CI ``signoff
   run`` of commit ad3e1b0 printed gain drops of 0.03, -1.13 and 2.19 dB
   at tt, ss_cold and ff_hot while the output tone itself moved by under
   0.15 dB. The measurement now fits both RF tones, and its pytest case
   carries the blocker at the source as the bench does (the old code fails
   it). Run again on the same run's data: 0.045, 0.121 and 0.067 dB.

Ripple from two runs of one draw
   The first cut fitted the 2 MHz ripple tone, 30 to 80 uV, beside the Cc
   tail and about 80 uV rms of LO residue, and the figure moved by several
   dB with the baseline's order and window. ``idle`` now runs the same
   draw twice, quiet and with 10 mV of ripple from the LO start, and
   fits the tone on the difference of the two differential outputs, on a
   common 20 ps grid. What the runs share cancels: in the tt run of the
   nominal draw the difference, averaged over each LO period, is a clean
   12 uV sine with 0.15 uV rms left after the fit. The window is one
   ripple cycle (0.5 us after 0.2 us of settling), and the baseline is a
   straight line, which takes up what is left of the ripple's start
   transient. From order 4 up a polynomial absorbs most of one sine cycle
   (order 5 moved the same figure by +7.7 and -6.0 dB), so the refits use
   orders 0 and 2. The residual offset and the power are taken from the
   quiet run over the same window.

Transistor gain for the model
   The model is held to ``model_gain.sp``, the receiver without its logic:
   the control lines are driven as the logic leaves them at mid code, so
   the run needs no calibration and no co-simulation. It holds RST_N low
   for 5 us, releases it 1 us before the LO starts and fits the 2 MHz tone
   over one cycle after 0.2 us of settling, the place of the ``idle``
   window. A run at tt with a 1.2 us window gave these refits of the gain
   on the I output (``measure.model_gain``):

   =============================  ========  ========  ========
   window                         order 1   order 2   order 3
   =============================  ========  ========  ========
   1 us from 0.2 us               22.258    22.263    22.258
   0.5 us from 0.2 us             22.250    22.270    22.222
   0.5 us from 0.4 us             22.278    22.261    22.320
   0.5 us from 0.7 us             22.235    22.246    22.236
   =============================  ========  ========  ========

   With a quadratic baseline the one-cycle fits stay within 0.02 dB of the
   1 us fit, a fiftieth of the row's 1 dB limit, so the bench uses one cycle and
   order 2, which saves about half a microsecond of running LO a corner
   (4.8 CPU-minutes for the run at tt). The offset that the running LO adds
   at mid code is still settling in that window: 3.27, 2.37 and 1.50 mV on
   I and -4.57, -3.20 and -1.94 mV on Q for the windows from 0.2, 0.4 and
   0.7 us, the coupling capacitors' tail after the LO starts. The residual
   offset of ``idle`` is read in the same window, so it carries the same
   part of that tail.

Refits of the fitted figures
   Runs at tt made 0.2 us longer (``--at t_extra=0.2e-6``, as ``make
   refit`` does), on the schematic core before it was drawn, were refitted
   with the baseline one order lower and higher and with the window 0.2 us
   later. Receiver (xtrtol 14 throughout): the gains moved by at most
   0.009 dB, the 40 MHz rejection by 0.006 dB, the I/Q error by 0.06 degree
   and the image rejection by 1.6 dB (a tenth of the margins: 0.25 dB,
   1.07 dB, none, 2.09 dB). Blocker (trtol 7, 0.2 us after the blocker): the drop moved by 0.004,
   0.058 and 0.039 dB, against a tenth of its margin of about 0.1 dB.
   Idle (trtol 7, straight-line baseline): the ripple figures moved by
   0.03 to 0.04 dB, the residual offsets by 0.03 mV. The pytest cases hold
   the same property on synthetic signals with a coupling-capacitor tail
   and LO residue. On the extracted core the idle and blocker figures
   scatter by more than this with the simulator's settings (see "The
   paired difference is noisy on the extracted core"); no refit of the
   extracted core's runs was made.

Blocked gain scattered at trtol 14
   With the running LO at xtrtol 14, the gain under the -3 dBm blocker
   moved by 0.1 to 0.2 dB from one 1 us window to the next, 0.1 us apart
   (tt, 0.8 us after the blocker starts), while the gain alone held within
   0.003 dB. At 7 the same windows moved smoothly, by 0.04 dB over 0.2 us
   (first-cut TIA). The blocker deck keeps the default trtol. With the
   common-mode feedback the blocked gain also drifted for about half a
   microsecond after the blocker started (trtol 14, so the figure is only
   indicative), so the blocked window starts 0.5 us after the blocker
   instead of 0.2 us, which adds 0.3 us of running LO to each blocker run.

Co-simulated logic cannot run twice in one ngspice
   The first version of the paired ``idle`` deck ran the ripple case after
   ``alterparam`` and ``reset`` in the same ngspice. Icarus then printed
   "This VVP simulation has already run and can not be reused", the
   logic's ports came up empty, and the second run simulated a receiver
   without its calibration. The two runs are now two ngspice processes
   started by ``benches/pair.py`` as a command bench, on the same header
   and netlist, which gives them the same mismatch draw (the initial
   offset and the codes agree to every printed digit). The script fails
   on an ngspice error, on that Icarus message and on a missing table.

Compiled logic under a path with capitals
   ngspice lowercases the whole deck, the path that d_cosim's sim_args
   gives Icarus included, so an idle run in a clone under a folder such as
   Projects/ failed with "Unable to open input file" and then
   "mismatched XSPICE/co-simulator input counts: 4/0". ``pair.py`` now
   copies ``build/rtl/gyrelle_cal.vvp`` into the calibration's run folder
   as ``gyrelle_cal.vvp`` and gives d_cosim that bare name, since ngspice
   runs in that folder; a pytest case checks the name it writes for a
   project path with capitals. A clone of commit 6223023 under
   /tmp/Gyrelle/Clone ran ``idle`` at tt (``signoff sim``, nominal draw,
   10 ps grid): trim codes 31 and 31, calibration time 5.5516 us,
   residual offsets 1.049 and 2.271 mV, power 15.54 mW and pin current
   ratio 1.226, with 17,291 iterations and 51.7 s for the calibration and
   225,154 iterations and 552 s for the quiet phase.

Simulation time
---------------

KLU stalled the start-up ramp at ff_hot
   The ``startup`` run at ff_hot did not finish in 30 minutes. From about
   5 us into the ramp it needed about 40 Newton iterations a timepoint, and
   only with the divider and the LO buffers on one supply node. Tighter or
   looser tolerances, gmin, rshunt, gear integration and on-chip decoupling
   did not help, and the sparse solver did: the first 10 us took 3.5 s
   instead of over 3 minutes. The start-up deck uses the sparse solver, and
   all three corners now finish in under a minute.

XSPICE devices cut the transient tolerance
   ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present.
   With the logic's bridges in the receiver this doubled the timepoints of
   the LO phase (145 a nanosecond against 57 with the logic tied off), and a
   first ``receiver`` run at tt did not finish within signoff's 30 minutes.
   The decks with the logic now set ``xtrtol=7``, which restores the default
   for the analog part.

Timed receiver run
   With xtrtol restored, one ``receiver`` run at tt took 16 minutes of wall
   time with a second long run beside it: 4,800 timepoints for the 6.1 us of
   reset and calibration and 85,700 for 1.5 us of running LO, about 10 ms a
   timepoint for about 320 MOSFETs. The LO-running window was then cut from
   1.5 to 1.3 us (0.3 us of settling and a 1 us window), which moved the
   tt figures by under 0.02 dB (refit of the same data).

Minutes of each bench
   Wall minutes of each run in the CI ``signoff run`` of commit ad3e1b0,
   eight runs sharing eight cores, each run on one thread (from the times
   of its files). Since every run is single-threaded and the cores were
   full, a run's wall time is close to its CPU time.

   ==========  ====  ===============  =============
   bench       runs  minutes per run  total minutes
   ==========  ====  ===============  =============
   idle        18    13.8 to 16.6     281
   receiver    8     14.1 to 16.1     122
   blocker     3     27.4 to 30.3     86
   comparator  9     0.5 to 0.6       4.7
   lo_hold     3     0.7 to 1.0       2.5
   dac         8     0.2 to 0.3       2.2
   lo_path     3     0.3 to 0.4       1.1
   cosim       1     0.4              0.4
   startup     3     0.1              0.3
   tia_loop    3     under 0.1        0.1
   noise       3     under 0.1        0.1
   ==========  ====  ===============  =============

   The spec check took 64 minutes of wall time, against an aim of 30. The
   29 whole-receiver runs carry nearly all of the 500 run minutes, and the
   idle runs alone, five mismatch seeds at three corners, 56% of them.
   Receiver runs took 14 to 16 minutes both before and after RST_N was held
   low for 5 us: while the LO is held nothing switches fast.

Profile of a receiver run
   ``rusage all`` on copies of the ``receiver`` deck at tt (ngspice run by
   hand on the deck that ``signoff sim`` writes, one thread, other runs on
   the machine). The short copy stops 0.3 us after the LO starts, the full
   one after 1.3 us, so their difference is one microsecond of running LO.

   ==============================  ==========  ==========
   figure                          0.3 us LO   1.3 us LO
   ==============================  ==========  ==========
   accepted timepoints             25,075      81,300
   rejected timepoints             4,990       21,443
   Newton iterations               112,584     419,148
   device load time                195 s       723 s
   matrix factor and solve         44 s        not kept
   user time                       248 s       909 s
   ==============================  ==========  ==========

   A microsecond of running LO took 306,600 iterations and 661 s (11 CPU
   minutes), 56 accepted timepoints a nanosecond with 21% rejected. The
   10.85 us of reset and calibration before the LO took about 21,000
   iterations and 50 s. Device evaluation is 70% of the time, at about
   1.7 ms an iteration for the 330 MOSFETs.

Trials to cut the cost of the running LO
   Each trial is the same short copy, with the count of Newton iterations
   as the measure of work (user time moved by up to a third with the load
   that the other runs put on the machine).

   ==================================  ==========  ========  =========
   trial                               iterations  rejected  user time
   ==================================  ==========  ========  =========
   as it was (xtrtol 7)                112,584     4,990     248 s
   ``.option bypass=1``                116,075     5,038     236 s
   bypass and ``method=gear``          159,788     9,277     336 s
   ``reltol=2e-3``                     81,733      2,065     167 s
   xtrtol 14                           82,658      2,050     165 s
   xtrtol 28                           67,770      385       168 s
   ==================================  ==========  ========  =========

   Bypass saved under 5%, because the 0.5 ohm supply moves every device's
   terminals at each LO edge. Gear integration was worse. A looser
   truncation tolerance cuts the timepoints and, with them, the
   rejections. ngspice sets trtol to 1 when XSPICE devices are present,
   so the project sets it through xtrtol in the configuration's spice
   init. Full receiver runs at tt (0.3 us settling, 1 us window, nominal
   draw) gave these figures:

   ======  ==========  ======  ======  ============  =============  ==========
   xtrtol  iterations  gain I  gain Q  40 MHz rej.   I/Q error      image rej.
   ======  ==========  ======  ======  ============  =============  ==========
   3.5     600,035     22.479  22.492  30.75 dB      0.44 deg       48.1 dB
   7       419,148     22.458  22.470  30.72 dB      0.32 deg       50.9 dB
   10      373,171     22.387  22.442  30.61 dB      0.83 deg       42.0 dB
   14      287,976     22.488  22.519  30.68 dB      0.41 deg       47.9 dB
   ======  ==========  ======  ======  ============  =============  ==========

   The I/Q phase of a nominal draw scatters by about half a degree from one
   tolerance to the next, so a tighter tolerance does not settle it either.
   Against the run at 3.5, xtrtol 14 moved the gains by 0.03 dB (a tenth of
   the margin is 0.25 dB), the rejection by 0.08 dB (1.07 dB) and the image
   rejection by 0.2 dB (1.8 dB), while 7 moved the image rejection by
   2.8 dB. It cuts the iterations of a microsecond of running LO by a
   third, to 205,000. xtrtol 28 went too far: the receiver's gains fell by
   0.25 dB and its I/Q error reached 1.3 degrees (a later netlist, so only
   roughly comparable).

   The receiver and idle decks raise xtrtol to 14 when the LO starts, with
   a ``stop``, ``set xtrtol=14`` and ``resume``: ngspice applies xtrtol
   whenever an analysis starts or resumes, so ``option trtol`` alone was
   undone at the resume (the iteration count did not move). A short copy
   then took 82,594 iterations against 82,658 with 14 throughout. The
   blocker deck keeps 7 (see "Blocked gain scattered at trtol 14").

Comparator decisions at the default reltol
   The ``cosim`` bench, whose stand-in plant has an exactly known ideal
   code, ended 2 codes off at ff_hot with xtrtol 14 and at tt with 7, and
   a stop and resume in the middle of a run at 7 moved both codes again.
   In its trajectory at ff_hot the first search decided -3.25 mV (with the
   stand-in's comparator offset) as positive. The latches decide on a
   millivolt while their nodes swing by volts, and at reltol 1e-3 the
   tolerance is about 1.8 mV. With reltol 1e-5 the codes were the ideal
   27 and 38 at both trtol values, at every locked corner and at every
   crossing; 1e-4 was still one code off at xtrtol 14. In a receiver copy
   at tt the calibration ended on codes 32 and 32 at 1e-3 and 31 and 31
   at 1e-4 and 1e-5. The whole-receiver decks therefore run until the LO
   starts at reltol 1e-5 (35,000 iterations against 25,000) and then
   return to 1e-3 (the LO's iteration rate was the same afterwards), and
   ``cosim`` runs at 1e-5 throughout. Residual offsets from runs before
   this change may carry a code of numerical error. The receiver and idle
   decks later moved their calibration to reltol 1e-4 with a 10 ns
   maximum step, which kept every code on the draws tried (see
   "Calibration at reltol 1e-4, second trial"); the blocker and ``cosim``
   keep 1e-5.

Minutes of each bench, second cut
   Wall minutes of each run in the CI ``signoff run`` of commit 729edc8 on
   a clean clone, eight runs sharing eight cores, each on one thread (from
   the times of its files). The whole check took 55.7 minutes; the two
   signoff runs used 365 CPU minutes (``gyrelle`` 48.2 wall and 357 CPU
   minutes, ``gyrelle_core`` 6.7 and 8.5), against the aim of 240.

   ==========  ====  ===============  =============
   bench       runs  minutes per run  total minutes
   ==========  ====  ===============  =============
   idle        18    10.1 to 11.8     199
   blocker     3     24.1 to 27.0     78
   receiver    8     7.3 to 9.6       67
   comparator  9     0.3              2.8
   lo_hold     3     0.8              2.4
   dac         8     0.3              2.2
   lo_path     3     0.4              1.1
   cosim       1     0.8              0.8
   startup     3     0.1              0.4
   tia_loop    3     0.1              0.2
   bias_loop   3     under 0.1        0.1
   tia_ac      3     under 0.1        0.1
   noise       3     under 0.1        0.1
   ==========  ====  ===============  =============

   A receiver run fell from 14 to 16 minutes to 7 to 10, with 0.1 us less
   running LO. Each idle sample is now two runs of 0.7 us of running LO
   instead of one of 1.3 us. The blocker runs stay at the default trtol
   and gained 0.3 us of settling, so they are the longest runs and set the
   tail of the check. ``make receiver`` took 569 CPU seconds at tt.
   Outside CI, one ``path_ripple`` pair took about 10 minutes at tt (four
   in ``make path-ripple``), a ``core`` run about 0.2 minutes a corner,
   the crossing runs of one corner about 3 minutes on three cores, and
   ``make refit`` three whole-receiver runs of about 10 to 27 minutes.

Block supply sense sources stalled a run
   To split the power by block, the model's receiver run got seven 0 V
   sources, one in each block's supply. The first run with them had not
   finished after 21 CPU-minutes at tt, where the same deck without them
   took 4.8, although a run of 70 ns of LO took 23,765 iterations with them
   and 22,171 without. Another full run with them, in a scratch copy with
   the DAC fault applied, had not finished after 16 CPU-minutes either and
   was stopped. The cause was not looked for. The sources are out again, and the datasheet takes
   the power by block from the block benches.

Minutes of each bench, third cut
   Wall minutes of each run in the CI ``signoff run`` of commit 851d9a3 on
   a clean clone, from the times of its files, with the two configurations
   running side by side (``gyrelle`` on eight workers, ``gyrelle_core``
   beside it). The whole ``.ci/run`` took 62.7 minutes, over the 60 allowed,
   and the signoff runs used 458 CPU-minutes (``gyrelle`` 61.7 wall and 447
   CPU minutes, ``gyrelle_core`` 9.7 and 10.9).

   ==========  ====  ===============  =============
   bench       runs  minutes per run  total minutes
   ==========  ====  ===============  =============
   idle        18    11.6 to 15.1     242
   blocker     3     28.4 to 31.6     91
   receiver    8     9.0 to 13.2      84
   model       3     6.6 to 6.8       20
   flow        1     3.8              3.8
   lo_hold     3     0.9 to 1.1       3.0
   comparator  9     0.3 to 0.4       2.8
   dac         8     0.3 to 0.4       2.6
   lo_path     3     0.4 to 0.5       1.3
   cosim       1     0.9              0.9
   others      16    under 0.2        1.3
   ==========  ====  ===============  =============

   The same idle, blocker and receiver runs took 15 to 35% longer than in
   the run of commit 729edc8 (idle 10.1 to 11.8 minutes a pair, receiver
   7.3 to 9.6). The sorted extraction is not the cause: a 70 ns LO run of
   ``model_gain`` took 22,171 iterations and 40.7 s with it and 22,172
   iterations and 42.0 s with the unsorted one, on an idle machine. The
   model bench, the flow and the two new faults add about 30 CPU-minutes.
   The rest is the machine: per-run times moved by a quarter between the
   two CI runs, and the core's DRC shared the eight cores for its first
   ten minutes. A 0.5 us window would cut the blocker's running LO by a
   third, but refits of this run's blocker data over one cycle moved the
   blocked gain by up to 1.2 dB (ff_hot, order 3), so the blocker keeps its
   1 us windows. The ripple run of the nominal draw at each corner is not
   judged (the supply rejection row is held on the seeds alone), and
   leaving it out would save about 20 CPU-minutes; that is not done yet.

Where an idle run's time goes
   An ``idle`` run at tt on an idle machine (``rusage`` added to a copy of
   the deck, nominal draw) took 68 s and 31,736 iterations for the 10.85 us
   of reset and calibration, 15 s of them in the 5 us of reset, and 225 s
   and 148,671 iterations for the 0.7 us of running LO. The running LO is
   three quarters of every whole-receiver run. A sampling profile of a
   blocker run showed no time outside the device models, the matrix
   solution and the maths library.

   In the running LO, half of the time points fell within 100 ps after an
   edge of CLK2X, and the source's ramps were much of the cause: ngspice
   takes each corner of a pulse source as a breakpoint and cuts the next
   step to a tenth of the gap between breakpoints, so every edge starts
   with steps of a few picoseconds. Copies of the deck run 150 ns past
   the LO start (iterations of the running LO alone):

   ====================================================  ==========  ===========
   CLK2X source                                          iterations  time points
   ====================================================  ==========  ===========
   pulse, 50 ps ramps, as it was                         31,740      6,802
   sine at 900 MHz, rail to rail                         23,536      4,360
   tanh edges, 37 ps from 10 to 90%, no corners          24,983      4,648
   sine squared by two kit inverters                     24,384      4,482
   ====================================================  ==========  ===========

   The sine is not the clock that the pin table gives, so the decks now
   drive CLK2X with the tanh clock at 40 ps from 10 to 90%, the same as a
   50 ps ramp, which cuts the running LO's iterations by a fifth. The same
   kind of source for CLKCAL cut the calibration's iterations by 13%, but
   its edges then reach the logic on whatever step crosses them (CAL_DONE
   moved by 0.95 ns), so CLKCAL stays a pulse. The block benches and the
   two decks outside CI (``path_ripple`` and ``recalibration``) keep the
   pulse clock with which their recorded runs were made. With the tanh
   CLK2X the nominal draw at tt gave: ``receiver`` gains 22.214 and
   22.235 dB (22.210 and 22.259 in the CI run of commit 851d9a3), 40 MHz
   rejection 31.58 dB (31.51), I/Q error 0.41 degree (0.79) and image
   rejection 48.5 dB (42.6), which is the scatter that the I/Q phase
   showed with the tolerances; ``model`` gain error +0.17 dB (+0.12). At
   ss_cold and ff_hot the gains read 22.280 and 22.213 dB (22.313 and
   22.273) and 22.101 and 21.914 dB (22.030 and 22.123), the I/Q error
   1.05 and 1.51 degrees (0.72 and 1.40) and the image rejection 40.1 and
   35.4 dB (43.5 and 37.5). With the blocker deck's changes below
   as well, the drop at tt read 0.031 dB (0.032), and the run's time
   points fell from 144,104 (pulse clock, 0.5 us wait) to 92,828.

   A smooth source sets no breakpoint, so the steps are left to the
   truncation error alone. In the running LO at xtrtol 14 the step across
   the clock's mid-rail crossing was 43 ps (median, at most 89 ps) in the
   ``receiver`` run at tt, so an edge is taken in one or two steps. The
   internal edges get the same treatment: with a rail-to-rail sine squared
   by two kit inverters on a quiet bench supply, the pin's edges read 60
   to 133 ps from 10 to 90% on the simulator's points, and the period
   between mid-rail crossings varied by 4.6 ps rms. That is the accuracy that
   the xtrtol 14 checks above were made at, which the pulse's breakpoints
   hid at the pin alone. With the LO held, the steps grow to the deck's
   1 ns and skip the edges altogether (``lo_hold`` showed the pin at 1.87 V
   on one point and 0.07 V on the next, 1 ns apart), so ``lo_hold`` keeps
   the pulse.

Shorter windows, checked on recorded runs
   Windows were moved over the CI run of commit 851d9a3 by refitting its
   recorded tables (``measure.py`` functions on edited window parameters).

   - ``idle``: a window starting 0.1 us after the LO instead of 0.2 us
     moved the residual offsets up by 0.0 to 0.3 mV (2.93 to 3.15 mV at
     worst, against 6 mV) and the supply rejection of each sample by as
     much as its baseline order moves it (32.8 dB at worst against 32.7,
     11 of 30 values under 40 dB against 12). The deck now settles 0.1 us.
   - ``receiver``: 0.5 us windows broke the image rejection (20 to 47 dB
     on the same draws with the baseline order), and a 1 us window 0.1 us
     earlier moved it by up to 7.5 dB at ss_cold, so the receiver keeps
     0.2 us and 1 us.
   - ``blocker``: the blocked window 0.2 us after the blocker instead of
     0.5 us moved the drop by 0.01 to 0.13 dB at the three corners, within
     the 0.3 dB that it scatters between runs, and no drift after the
     blocker start was seen at trtol 7. The deck now waits 0.2 us.

   The blocker deck also runs its LO at xtrtol 14 until the blocker starts
   and at 7 from there, since only the blocked gain scattered at 14. At tt
   (``signoff sim``, pulse CLK2X) the gain alone then read 22.216 dB
   against 22.129 dB at 7 in the CI run, the blocked gain 22.099 against
   22.097, so the drop reads 0.117 dB against 0.032: at 14 the gain reads
   0.08 dB higher, which makes the drop read larger, against a 1 dB limit.

   The nominal draw of ``idle`` now runs without ripple alone
   (``benches/pair.py``), because the rows served by the rippled run are
   held on the samples; ``make refit`` asks for the pair with
   ``--at paired=1``.

Minutes of each bench, fourth cut
   Wall minutes of each run in the CI ``signoff run`` of commit a05a4ff on
   a clean clone, from the times of its files, the two configurations side
   by side as before. The whole ``.ci/run`` took 66 minutes, over the 60
   allowed, and the signoff runs used 472 CPU-minutes (``gyrelle`` 64.5
   wall and 460 CPU minutes, ``gyrelle_core`` 10.3 and 11.9).

   ==========  ====  ===============  =============
   bench       runs  minutes per run  total minutes
   ==========  ====  ===============  =============
   idle        18    6.9 to 16.2      234
   receiver    8     10.6 to 13.4     99
   blocker     3     24.8 to 30.4     84
   model       3     7.8 to 9.4       27
   flow        1     5.3              5.3
   lo_hold     3     1.6 to 1.7       4.9
   comparator  9     0.4 to 0.6       4.5
   dac         8     0.4 to 0.5       3.8
   lo_path     3     0.7              2.1
   cosim       1     1.3              1.3
   others      16    under 0.2        1.5
   ==========  ====  ===============  =============

   The work fell and the minutes did not. The quiet ``idle`` run at tt
   took 180,407 iterations with the decks of commit 851d9a3 and 134,017
   with these (a quarter fewer, counted on copies of the decks), and the
   nominal draws lost three runs, but in CI that run took 497 s (3.7 ms an
   iteration) where the run of commit 851d9a3 took 416 s (2.3 ms). The
   seeds' first runs have a third to 40% fewer time points than then and
   took about as long.
   Run side by side eight at a time after CI, four copies of that deck
   with the pulse clock (159,120 iterations with the 0.1 us settling) and
   four with the smooth clock took 406 to 460 s and 337 to 367 s, both 2.6
   to 2.7 ms an iteration, so the clock did not change the cost of an
   iteration and the machine was slower per iteration that day. The small
   benches show the same:
   ``lo_hold``, ``lo_path`` and ``dac``, whose circuits and clocks did not
   change, took 25 to 80% longer than in the run of commit 851d9a3. The
   row order starts the receiver's five seeds last (44 to 49 minutes into
   the run), and from 53 minutes on little else ran beside them.

Refits of the fourth cut's windows
   The new windows were refitted on the recorded tables of the CI run of
   commit a05a4ff (``measure.py`` functions on edited window parameters;
   its runs end with their windows, so no later window was possible).
   ``blocker``: the drop moved from 0.031, 0.154 and 0.051 dB (tt,
   ss_cold, ff_hot) to between -0.092 and 0.192 dB over baseline orders 2
   to 4 and a blocked window 0.1 us earlier, against its 1 dB limit.
   ``idle``: a window 0.05 us earlier moved the residual offsets by 0.16 mV
   at most (3.13 to 3.20 mV at worst, against 6 mV); the supply rejection
   moved by up to 27 dB with the baseline order (ss_cold seed 2, I, 58.2 dB
   at order 1 and 31.1 at order 2), which is the numerical floor of the
   paired runs described under Supply rejection, not a property of the
   window. In the tt quiet run the I output's mean moves from -0.98 mV
   before the LO to -1.24 mV in its first 0.1 us and back to -0.93 mV by
   the window's end, so the shorter settling reads the residual offset
   about 0.1 mV high.

Trials after the fourth cut
   Copies of the CI run's decks, run by hand on its headers and netlists
   (iterations are ngspice's own count, the rest as the benches measure).

   - The running LO at reltol 2e-3 instead of 1e-3 (``receiver`` at tt):
     139,216 iterations against 235,198, but the gains read 21.54 and
     22.38 dB against 22.21 and 22.23, and the image rejection 26.1 dB
     against 48.5. Rejected.
   - The calibration at reltol 1e-4 instead of 1e-5 (``idle`` up to the
     LO start, at the three nominal draws and at tt seed 1, ss_cold seed 2
     and ff_hot seed 3): 24,339 to 26,172 iterations against 31,079 to
     33,221 (a fifth fewer), with the same trim codes, calibration times
     and initial offsets to five digits on all six draws. In ``cosim`` at
     xtrtol 14, 1e-4 had left a code off by one (see "Comparator decisions
     at the default reltol"); these decks calibrate at xtrtol 7. The saving
     is about 5% of every whole-receiver run, and it is not yet in the
     decks.

Blocker gain drop between two CI runs
   At ss_cold the gain drop under the -3 dBm blocker read 0.30 dB in the
   CI run of commit 729edc8 and 0.002 dB in that of 851d9a3, and at ff_hot
   0.15 and -0.10 dB. The circuits were the same, and the extraction
   differed only in the order of its capacitors. Refitted over the
   recorded 1 us windows of the later run, the figure holds within 0.035 dB
   for baseline orders 1 to 4 at every corner (order 5 moves ss_cold by
   0.2 dB), so it is the simulation, not the fit, that moves it:
   a blocker residue of about 110 mV beside a 64 mV tone at the output
   leaves the gain sensitive to the step control at the 0.3 dB level. The
   row holds by 0.7 dB in both runs.

Iterations that the benches print
   ``receiver``, ``blocker`` and ``idle`` write ngspice's count of Newton
   iterations (``rusage totiter``) at the LO start, at the blocker start and
   at the end, and ``measure.py`` prints the iterations before the LO
   (``iterations_before_lo``), those of the running LO (``lo_iterations``)
   and their rate a microsecond (``lo_iterations_per_us``), and for the
   blocker the rate of the blocked phase (``blocked_iterations_per_us``).
   Every CI run therefore prices its own whole-receiver runs. The first
   ``receiver`` run at tt with the reset levels at the operating point
   (calibration at reltol 1e-5, nominal draw) printed 31,069 iterations
   before the LO and 204,350 over the 1.2 us of running LO, or 170,292 a
   microsecond, 235,419 in all against 235,198 for the deck before.

LO offset shift and the divider's first state
   ``model_gain`` got the same stop and resume at the LO start, to split its
   count, and that turned over the divider's first state: both tones moved
   by 180 degrees, the gain by 0.007 dB (22.2071 to 22.2001 dB at tt), and
   the LO offset shift from -3.38 and +2.50 mV (I and Q, as in the CI run of
   commit a05a4ff) to +3.40 and -4.73 mV. The model adds the larger of the
   two to every draw, so its residual offset depends on which state the
   divider happens to start in. ``model_gain`` keeps its single run and
   prints the count of the whole run (``model.iterations``, 116,948 at tt,
   of which 7,860 fell before the LO in the copy with the stop).

Calibration at reltol 1e-4, second trial
   The trial after the fourth cut was made again with the reset levels at
   the operating point, on short copies of ``idle`` that stop at the LO
   start, at the nominal draws and on mismatch samples 1 and 2 at ss_cold.
   A maximum step of 10 ns instead of 2 ns was tried beside it: with the LO
   held the steps between CLKCAL edges grow to the maximum, and in reset
   and calibration 42% of the time points fall within 2 ns after a CLKCAL
   edge. Iterations to the LO start:

   ==============  =========  =========  ===========  ==================
   draw            1e-5, 2ns  1e-4, 2ns  1e-5, 10ns   1e-4, 10ns
   ==============  =========  =========  ===========  ==================
   tt              31,032     24,681     24,409       17,372
   ss_cold         31,628     25,142     24,796       17,657
   ff_hot          30,502     24,271     24,036       17,022
   ss_cold seed 1  32,557     25,396                  17,762
   ss_cold seed 2  32,020     25,527                  17,866
   ==============  =========  =========  ===========  ==================

   Every trim code (31 and 31 at the nominal draws, 32 and 31 on both
   seeds), calibration time (5.5516, 5.5520, 5.5515, 5.5520 and 5.5520 us)
   and initial offset held to the printed six digits in every column, but
   for one Q offset that moved by 1 nV. The receiver and idle decks now
   calibrate at 1e-4 with a 10 ns maximum step, which cuts the iterations
   before the LO by 44%. The blocker keeps 1e-5 and 2 ns (below), and
   ``cosim`` keeps 1e-5 throughout.

   ``receiver`` at tt, nominal draw, against the run with the chip's start
   at 1e-5 and 2 ns: 17,406 iterations before the LO (31,069), 204,264 of
   running LO (204,350) and 10.4 wall minutes (12.8). The gains read 22.257
   and 22.209 dB (22.231 and 22.204), a tenth of the margin being 0.22 dB,
   the 40 MHz rejection 31.68 dB (31.67), the I/Q error 1.04 degrees (0.95)
   and the image rejection 40.5 dB (41.5), a tenth of its margin being
   1.05 dB. ``idle`` at the three corners,
   nominal draw, against the CI run of commit a05a4ff: residual offsets
   1.058 and 2.331 mV at tt (1.050 and 2.336), 0.851 and 2.341 mV at
   ss_cold (0.922 and 2.309) and 1.195 and 2.251 mV at ff_hot (1.224 and
   2.270), power 15.66, 11.92 and 21.31 mW (15.69, 11.96 and 21.32), with
   17,375, 17,647 and 17,001 iterations before the LO and 164,552, 138,310
   and 186,043 a microsecond of running LO.

   Priced at 2.0 to 3.7 ms an iteration, the 14,000 iterations saved in
   each of the 41 receiver and idle runs of CI come to 19 to 35
   CPU-minutes.

Blocker with the cheaper calibration (not adopted)
   ``blocker`` at tt, nominal draw, with the chip's start, once as it was
   and once calibrated at 1e-4 with a 10 ns maximum step. The trim codes,
   the calibration and the gain alone agreed, but the blocked gain moved by
   0.29 dB, three times a tenth of the drop's margin. That is the
   sensitivity to the step sequence described under "Blocker gain drop
   between two CI runs", so the blocker keeps 1e-5 and 2 ns, at a cost of
   13,700 iterations (2.4%) a run.

   ================  ==========  ==========  ==========  ==========
   figure            1e-5, 2 ns  1e-4, 10ns  and xtrtol  CI, commit
                                             10 blocked  a05a4ff
   ================  ==========  ==========  ==========  ==========
   gain alone        22.250 dB   22.234 dB   22.234 dB   22.249 dB
   gain blocked      22.264 dB   21.972 dB   21.845 dB   22.217 dB
   drop              -0.014 dB   0.262 dB    0.389 dB    0.031 dB
   before the LO     31,069      17,406      17,406
   running LO        530,375     531,122     462,685
   blocked, a us     273,414     274,049     217,018
   wall minutes      37          29          27
   ================  ==========  ==========  ==========  ==========

   The CI run was made with the logic's outputs low at the operating
   point. The wall minutes are those of single-threaded runs on a loaded
   machine (3.1 to 4.0 ms an iteration).

xtrtol 10 after the blocker (not adopted)
   The third column above is the same run with the blocked phase at xtrtol
   10 instead of 7. It is the same run up to the blocker, then takes a
   fifth fewer iterations a microsecond (68,000 fewer a run, 12%), but the
   blocked gain moved by a further 0.13 dB, more than a tenth of the drop's
   margin, so the blocked phase keeps 7.

A shorter reset (not adopted)
   With the reset levels held at the operating point nothing settles in
   reset, and RST_N low for 1 us instead of 5 us (CLK2X at 6.85 us) cut the
   iterations to the LO by a fifth (24,567, 25,088 and 23,959 at tt,
   ss_cold and ff_hot) with the same codes, times and offsets. The
   datasheet asks for RST_N low for at least 5 us, so the benches keep it.

Cost of the decoupling, and bypass again
   Short copies of the ``receiver`` deck at tt (nominal draw, stopped
   0.3 us after the LO starts, ``rusage all`` at the LO start and at the
   end, so the table holds the running LO alone), before the decoupling
   (netlists of commit 8625985) and after it (commit f39257c), each with
   and without ``.option bypass=1``. The two runs of a pair ran side by
   side, and the load times are comparable within a pair only, because
   the same deck took 281 s alone and 326 s beside another run.

   ======================  ==========  ==========  ==========  ==========
   0.3 us of running LO    before      bypass      after       bypass
   ======================  ==========  ==========  ==========  ==========
   Newton iterations       50,113      50,634      49,355      50,665
   accepted time points    6,913       6,989       6,762       6,958
   rejected time points    2,398       2,486       2,368       2,495
   device load time        116.5 s     96.3 s      148.8 s     113.6 s
   load per iteration      2.32 ms     1.90 ms     3.02 ms     2.24 ms
   ======================  ==========  ==========  ==========  ==========

   The decoupling leaves the work of the running LO as it was, about
   165,000 iterations a microsecond against 167,000. Bypass costs 1 to 3%
   more iterations and cuts the load time of an iteration by 18% before
   the decoupling and by 26% after it, so with the quiet supply it saves
   19% of the running LO's analysis time (14% before). In the calibration
   before the LO it takes 5% more iterations (33,452 against 31,746 after
   the decoupling) for 17% less load time.
   The whole short copy took 265 s of user time with bypass against 314 s
   without.

   Full runs at tt (nominal draw, decks of commit f39257c, with and
   without ``.option bypass=1``): ``receiver``, ``blocker`` and ``model``
   through ``signoff sim``, and the quiet ``idle`` run as hand copies of
   the deck that ``signoff sim`` wrote, since the idle deck is being
   rewritten. The limit of each figure, and a tenth of its distance from
   it without bypass, are:

   ==========================  ========  ========  ========  ===============
   figure                      limit     without   bypass    tenth of margin
   ==========================  ========  ========  ========  ===============
   receiver gain, I            20 dB     22.206    22.197    0.22
   receiver gain, Q            20 dB     22.271    22.129    0.23
   40 MHz rejection            20 dB     31.581    31.500    1.16
   image rejection (stretch)   30 dB     44.108    40.865    1.41
   blocker gain drop           1 dB      -0.021    0.374     0.10
   model gain error            1 dB      0.069     0.183     0.093
   residual offset, I          6 mV      1.120     1.215     0.49
   residual offset, Q          6 mV      2.354     2.189     0.36
   power                       24 mW     15.727    16.244    0.83
   pin current peak ratio      2         1.258     1.353     0.074
   calibration time            8 us      5.5516    5.5516    0.24
   calibration margin          0.25 us   0.29839   0.29839   0.005
   ==========================  ========  ========  ========  ===============

   Bypass moved the blocker's gain drop by 0.395 dB, the model's gain
   error by 0.113 dB, the pin current's ratio by 0.094 and the image
   rejection by 3.2 dB, each more than a tenth of its margin, and the LO's
   offset shift in ``model_gain`` from -2.97 to -5.24 mV. It is therefore
   not in the decks, and it was not run at another corner. Its time saving
   in these runs was a quarter of the blocker (27.0 against 36.5 minutes)
   and 3% of the receiver (12.9 against 13.3), beside other runs on the
   machine, and the idle copy took 133,766 iterations against 130,189.
   Bypass decides for each device from how far its terminals moved, so in
   a quiet and rippled pair it can skip different evaluations in the two
   runs. The pair was not run with it.

Minutes of each bench, fifth cut
   Wall minutes of each run in the CI ``signoff run`` of commit dbb6d3a
   on a clean clone with an empty HOME (``idle`` on the 14 ps grid, the
   decoupling drawn), from the times of its files, the two configurations
   side by side as before. The whole ``.ci/run`` took 87.6 minutes, over
   the 60 allowed, and the signoff runs used 578 CPU-minutes (``gyrelle``
   82.9 wall and 548.5 CPU minutes, ``gyrelle_core`` 20.9 and 29.7),
   against the aim of 240. The iterations are the counts that the benches
   print, for ``idle`` those of one LO phase.

   ==========  ====  ===============  =============  ============================
   bench       runs  minutes per run  total minutes  iterations a us of LO
   ==========  ====  ===============  =============  ============================
   idle        18    9.5 to 20.6      318            276,700 to 285,000 a phase
   blocker     3     29.1 to 35.2     97             190,200 to 236,000, and
                                                     237,600 to 287,600 blocked
   receiver    8     9.6 to 15.6      94             143,700 to 187,300
   model       3     7.5 to 8.7       25             whole run 95,781 to 129,211
   flow        1     4.7              4.7
   lo_hold     3     1.2 to 1.4       4.0
   dac         8     0.3 to 0.4       2.9
   comparator  9     0.3 to 0.4       2.9
   lo_path     3     0.5              1.6
   cosim       1     0.9              0.9
   others      16    under 0.2        1.4
   ==========  ====  ===============  =============  ============================

   A seeded ``idle`` run is a calibration (16,983 to 18,413 iterations,
   61 to 89 s) and two LO phases of 166,015 to 171,085 iterations each;
   the nominal draws run the quiet phase alone. The fixed grid takes
   277,000 to 285,000 iterations a microsecond, against 138,000 to 186,000
   for the adaptive quiet run that it replaced, and each seed runs two
   phases, so ``idle`` is 58% of the bench minutes. An iteration took 3.0
   to 3.8 ms in the quiet phases and 2.5 to 3.2 ms in the rippled ones
   with the eight cores full, against 2.2 to 2.9 ms with six LO phases
   side by side (the ``exp`` copies under Supply rejection); no LO phase
   was timed alone. The CI run of commit 6223023 on the
   10 ps grid (the project's own CI) took 101 wall minutes for the signoff
   runs and 701 CPU-minutes.

   The rest is serial: signoff extracted the drawn core for simulation
   for 5.1 minutes before the first bench, and again for the planted
   faults (5.9 minutes after the last bench), the Makefile's extraction
   took 2.4 minutes and pytest about 1.5. With the decoupling the core's
   GDS is 33 MB and the flattened copy that signoff extracts 176 MB; the
   extraction was not timed before the decoupling. The receiver's five
   seeds started last, 58 to 62 minutes into the benches, and ran their 9.6
   to 11.0 minutes with little beside them.

   Every whole-receiver run here is priced in the table above. To reach
   60 minutes the check needs about a third less work. Bypass (which
   broke the pair's cancellation and moved the receiver, blocker and
   model figures, above), a looser Newton tolerance (reltol 1e-2 saved 7%
   of a phase's iterations) and half-cycle windows (under Supply
   rejection) did not give it without moving a figure, so the budget
   stays open.

Minutes of each bench, sixth cut
   Wall minutes of each run in the CI ``signoff run`` of commit 0301480,
   the first with ``powerup``, on a clean clone with an empty HOME, taken
   as before. The whole ``.ci/run`` took 30.6 minutes and the signoff runs
   185 CPU-minutes (``gyrelle`` 28.8 wall and 171.8 CPU minutes,
   ``gyrelle_core`` 8.6 and 12.8).

   ==========  ====  ===============  =============
   bench       runs  minutes per run  total minutes
   ==========  ====  ===============  =============
   idle        18    2.8 to 5.8       88.1
   receiver    8     3.2 to 4.3       28.4
   blocker     3     8.3 to 10.2      28.0
   model       3     2.8 to 3.2       8.9
   powerup     3     2.6 to 3.0       8.5
   flow        1     1.8              1.8
   others      40    0.5 or less      7.5
   ==========  ====  ===============  =============

   The work did not fall. The idle phases took 166,000 to 171,000
   iterations as in the fifth cut, and ``powerup`` adds 179,000 to 208,000
   (about 78,000 up to its LO start). This machine took 0.74 to 0.96 ms an
   iteration in the idle phases with the eight cores full, against 2.5 to
   3.8 ms in the fifth cut, so the budget is met here by the machine alone
   and would be missed again at the earlier rate.

   The CI run of commit a057303, after the settling runs of ``startup``
   moved to a 10 ns step, took 37.7 minutes and 230 CPU-minutes for the
   signoff runs, with the same iteration counts at 0.90 to 1.29 ms an
   iteration in the idle phases. Its figures are the datasheet's.

Crossed corners
---------------

Each block's shortest bench was run once at the crossings that the
specification's ranges allow and the locked corners do not reach, with
``make crossings`` (``benches/crossings.toml``, nominal draw, the drawn core
extracted). The crossings are slow hot (ss, 1.62 V, 85 C, high R and C),
fast hot at low supply (ff, 1.62 V, 85 C, low), fast cold at high supply
(ff, 1.98 V, -40 C, low), slow transistors with low passives (ss, 1.62 V,
-40 C, low), fast transistors with high passives (ff, 1.98 V, 85 C, high),
and sf and fs at 1.8 V and 27 C. The first run of that table found the
gate-line falls at 84.2 ps when slow and hot, which was mended in the
pre-driver (see "Gate-line falls slow when slow and hot"); the table is the
run after the fix, and ``cosim`` was run again after the change of reltol
(see "Comparator decisions at the default reltol").

==============================  ======  ======  ======  ======  ======  ======  ======  ===========
figure                          ss hot  ff hot  ff      ss      ff      sf      fs      budget
                                        1.62 V  cold    low RC  hi RC
==============================  ======  ======  ======  ======  ======  ======  ======  ===========
core: slowest edge (ps)         75.0    66.0    47.4    71.1    57.2    62.0    57.9    80
core: line crossing (V)         0.06    0.14    0.10    0.00    0.26    0.04    0.12    below 1.0
core: pair resistance (ohm)     23.0    17.4    9.5     15.4    13.8    13.6    15.8    25
core: path pole (MHz)           6.87    9.28    10.44   9.55    7.80    8.72    8.45    10.5 ff_hot
lo_path: I/Q error (deg)        1.57    0.72    0.39    0.28    0.88    0.31    1.22    2
lo_path: LO power (mW)          9.31    9.60    14.36   9.04    15.43   11.53   11.72
tia_loop: phase margin (deg)    98.7    101.5   99.7    99.4    100.2   99.4    99.5    45
tia_loop: loop gain (dB)        41.84   40.39   42.13   42.41   40.40   42.02   41.32   40
tia_loop: CMFB margin (deg)     68.2    70.8    67.9    71.6    67.7    67.4    68.8    45
tia_loop: self-bias (deg)       110.4   123.4   111.1   112.0   111.4   110.9   111.6   45
tia_ac: pole (MHz)              5.41    8.61    9.33    9.52    5.30    7.02    6.97
tia_ac: CM ripple (mV)          0.39    0.32    0.34    0.79    0.36    0.36    0.32    1
tia_ac: tail margin (V)         0.37    0.52    0.59    0.065   0.90    0.39    0.58    0.05
bias_loop: bandgap (deg)        76.5    76.5    69.6    69.2    76.2    72.5    74.4    45
bias_loop: references (deg)     82.7    85.3    75.9    79.3    81.2    80.5    82.1    45
dac: step (mV)                  1.500   1.493   1.485   1.487   1.506   1.495   1.501   1.35-1.65
dac: mid-code DNL (LSB)         -0.02   -0.01   -0.02   -0.03   -0.02   -0.02   -0.02   0.5
dac: ripple (mV)                0.010   0.004   0.004   0.005   0.006   0.008   0.006   0.03
comparator: decision (ns)       1.44    0.86    1.14    2.64    0.79    0.93    1.70    20
startup: current ratio, worst   1.019   1.001   1.003   1.021   1.004   1.007   1.005   0.9-1.1
cosim: codes (ideal 27, 38)     27 38   27 38   27 38   27 38   27 38   27 38   27 38
==============================  ======  ======  ======  ======  ======  ======  ======  ===========

Every block works and meets its budgets at every crossing, so no crossing
case is kept as a row. The thinnest margins are the TIA tail's saturation
with slow transistors and low passives (65 mV against 50 mV), the pair
resistance when slow and hot (23.0 against 25 ohm) and the TIA loop gain at
the fast crossings (40.4 against 40 dB). The line crossing is the highest
voltage at which complementary gate lines cross; near 0 V they cross with a
few picoseconds between the windows.
