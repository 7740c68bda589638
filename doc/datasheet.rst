Gyrelle receiver front end
==========================

Gyrelle is a self-calibrating mixer-first receiver front end for a sub-GHz
microcontroller radio on SKY130. The RF port drives a double-balanced 4-path
filter whose switches are AND gates: each path capacitor reaches the RF node
through two series nfet_01v8_lvt devices driven by quadrature 50% clocks, so
a path conducts only while both gates are high and the four paths sample in
non-overlapping 25% windows. Two AC-coupled inverter TIAs amplify the I and
Q path voltages. At every reset, synthesisable logic trims each TIA's output
offset with a 6-bit current DAC by two successive-approximation searches, the
second with the comparator inputs swapped. The receiver runs from the 1.8 V
supply that the digital core also uses, and holds a 1 dB blocking point of
-3 dBm or better 40 MHz away from the LO.

Features:

- 450 MHz LO (300 to 450 MHz), 22 dB conversion gain to each baseband output
- passive 4-path filtering ahead of the TIAs, with 28.7 dB or more of
  rejection 40 MHz from the LO
- 0.3 dB or less of gain drop for a -3 dBm blocker 40 MHz away
- offset calibration at every reset in 5.55 us, to within 2.7 mV
- 51 dB or more of rejection of supply ripple at 2 MHz
- 15.6 mW from one 1.62 to 1.98 V supply at tt

.. code-block:: text

               CLK2X ──► divider ──► LO pre-drivers ──┐ (lo_en gates both)
                                                      ▼
    RFP ─┤├─┬──────────────────► drawn core: last LO stage, AND-gate switches, path caps
    RFN ─┤├─┤ VRF (0.4 V)                 │ BB_IP BB_QP BB_IN BB_QN, shorted to VRF by short_bb
            bias ── VRF, bandgap IREF     ├─ Rin ─┤├─ TIA I + CMFB ──┬──► OUTIP OUTIN
                                          └─ Rin ─┤├─ TIA Q + CMFB ──┼──► OUTQP OUTQN
                           DAC I, DAC Q ──► TIA summing nodes       │
                    swap ─► comparators ◄───────────────────────────┘
    CLKCAL RST_N ──► calibration logic ──► dac_i dac_q swap strobe short_bb lo_en ──► CAL_DONE

Pins
----

==========================  =======  =========  =========================================  =======================================================
Pin                         Type     Direction  Allowed range                              Function
==========================  =======  =========  =========================================  =======================================================
VDD                         supply   input      1.62 to 1.98 V                             shared with the digital core
VSS                         ground   input      0 V
RFP, RFN                    analog   input      100 ohm differential source, up to -3 dBm  RF port, AC-coupled on chip (51 pF each), biased to VRF
CLK2X                       clock    input      CMOS, 0 to VDD, 600 to 900 MHz             twice the LO, into an AC-coupled self-biased inverter
CLKCAL                      clock    input      CMOS, 0 to VDD, 10 MHz                     calibration clock
RST_N                       digital  input      CMOS, low for at least 5 us                active-low reset, whose release starts a calibration
OUTIP, OUTIN, OUTQP, OUTQN  analog   output     1 pF load each, common mode about 0.55 V   baseband outputs, I and Q
CAL_DONE                    digital  output     CMOS, 50 fF load                           high once the trim codes are applied and the LO runs
==========================  =======  =========  =========================================  =======================================================

Operating conditions
--------------------

==========================  =========  =========  =========  ====================================================
Condition                   Min        Typ        Max        Note
==========================  =========  =========  =========  ====================================================
Supply voltage VDD          1.62 V     1.8 V      1.98 V     10 mV of ripple at 2 MHz in the supply rejection row
Temperature                 -40 C      27 C       85 C
LO frequency                300 MHz               450 MHz    characterised at 450 MHz
CLK2X frequency             600 MHz               900 MHz    40 ps edges (10 to 90%) through 50 ohm in every testbench
CLKCAL frequency                       10 MHz                CAL_DONE on the 56th edge
RST_N low time              5 us
RF source impedance                    100 ohm               differential
==========================  =========  =========  =========  ====================================================

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C)
and ff_hot (1.98 V, 85 C, low R and C). Mismatch uses five fixed seeds at
every corner for the offset and the supply rejection and five at tt for the
image rejection.

Electrical characteristics
--------------------------

All receiver figures are at a 450 MHz LO with a 100 ohm differential
source. Extracted core means a whole-receiver testbench in ngspice with the
drawn switch bank simulated from its extracted capacitance and every other
block as its transistor schematic with estimated wire loads. Schematic
means a block testbench with its real neighbours as loads. Model means the
Python model with its parameters taken from block testbenches at the same
corner in the same run.

.. include:: characteristics.rst

One row is not met: the noise figure, a stretch row, is an estimate of
17.7 to 18.5 dB from ``.noise`` against 12 dB, set by Rin's thermal noise.
The supply rejection is measured on the difference of a quiet and a
rippled LO phase of one draw, both restarted from the state at the end of
its calibration and taken on one fixed 14 ps time grid, so that the
simulator's errors cancel. On the draws where the grid was checked against
finer grids and other ripple levels (design notes, Supply rejection), what
is left of them is up to about 10 uV at the outputs for 10 mV of ripple,
so a figure near 51 dB is good to about 3 to 4 dB, and every one of the
30 draws is at least 11 dB inside the limit. The blocker's gain drop is a
small difference of two fitted gains, and it moved by 0.3 dB between two
CI runs that differed only in the order of the extracted capacitors (0.30
dB at ss_cold in the run of commit 729edc8 and 0.002 dB in that of
851d9a3; 0.18 dB in the recorded run), so its figures are good to about
0.3 dB.

Calibration
-----------

The logic runs the sequence below on both channels in parallel, each step
starting on the CLKCAL rising edge given (counted from RST_N's release).
Each decision sets the trial bit, allows two clocks to settle and strobes
the comparator on the fourth. The final code is the rounded mean of the two
searches, which cancels the comparator's own offset.

======  =====================================================
Edges   Step
======  =====================================================
1-3     settle at mid code, LO held, path nodes shorted to VRF
4-27    first search, six decisions of four clocks
28-29   swap the comparator inputs, invert the decision
30-53   second search
54-55   resolve the last bit, apply (first + second + 1) / 2
56      short_bb off, lo_en on, CAL_DONE high
======  =====================================================

CAL_DONE rises on the 56th CLKCAL edge after RST_N is released, 5.55 us with
a 10 MHz clock. RST_N must stay low for at least 5 us, so that a carrier
present before the reset has decayed from the coupling capacitors before the
first comparison. The reset also settles the DAC bias after a power-up.
While RST_N is low the DAC reference's filters are bypassed and its unit and
cascode lines are pulled down until a replica of each line's diode conducts
part of its share, so at the end of a 5 us reset that follows a supply ramp
from 0 V of 50 ns to 100 us, or a 2 us dip to 0 V, the DAC current is within
0.11% of its settled value at the three corners (``startup``). After a 20 us
ramp the receiver calibrates to the codes it finds from rest, and the offset
it leaves is in the table above. In a whole-receiver run with a -28 dBm
carrier at the LO frequency, held through a 5 us reset, the second
calibration left 0.86 to 2.20 mV over the three corners on the nominal draw,
within 0.3 mV of the first (``make recalibration``, deck of commit 9434770).

Typical curves
--------------

The curves are drawn by ``make plots`` from the model parameters that the
recorded sign-off run measured at tt, with the transistor points of recorded
runs drawn on the same axes and labelled with their source. The model holds
the transistor gain within 0.5 dB at every corner, but it under-predicts
the cost of a blocker: at 40 MHz the transistor runs lose more gain than
the model (0.25 dB against about 0.05 dB at +6 dBm and tt), so the model's
OOB B1dB at 40 MHz is an upper bound, and the transistor points are the
figures to design with. The residual-offset histogram draws the DAC's
mid-code DNL and the comparator offset from their measured spreads and adds
the offset that the running LO leaves in the first microsecond, taken from
the channel that moves more (-3.1 mV at tt in the recorded run). Its
99.9% point is 4.4 mV at tt (5.5 mV at ff_hot, where the shift is -4.2 mV),
above the 2.6 mV worst of the transistor runs, so the histogram is a
conservative bound.

.. image:: model_gain.png

.. image:: model_blocker.png

.. image:: model_offset.png

Layout
------

The drawn core, gyrelle_switch_bank, holds the last LO inverter of each
phase, the 16 AND-gate switches, the four 145 pF path capacitors as an
interleaved common-centroid array, the RF coupling capacitors and bias
resistors, the four short_bb switches and 515 pF of MOS decoupling beside
the last stage. It is drawn by one Magic script from the PDK's device
generators, measures 557,470 um2 (about 546 by 1021 um), passes the PDK's
KLayout DRC deck and Magic's full rules with no error, and matches its
schematic in netgen LVS.

.. image:: gyrelle_switch_bank.png
