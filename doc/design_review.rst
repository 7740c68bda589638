Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand (headroom,
range, stability and start-up at the worst corner, the logic's sequence, the
CPU time of the longest run) and reported only faults they could show. Each
finding below changed the plan. No limit was eased. A second reading of the
plan, also without simulation, added the cases S1 to S3. The first whole
receiver was then reviewed as it landed, by reading its netlists and benches
and refitting its waveforms (R9 to R15), and the second version of the plan
was read against the measured results (R16 to R20). The receiver as it stood
after the model and the logic's flow was reviewed the same way, with the LO
path also run at the band-2 clock, and the third version of the plan
(decoupling, bandwidth trim, noise in the model and a second LO band) was read
against it (R21 to R30). A calibration after a power-up, found later, is
R31.

The last column names the bench and corner that covers each finding, or its
key in ``signoff/pending`` where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both poles were first placed near 10 MHz at ss_cold. At ff_hot
       res_high_po is 0.88 and MIM 0.89 of typical, so the poles move to about
       13 and 16 MHz and the 40 MHz rejection falls to about 19 dB, against
       20 dB. The blocker at the TIA output doubles to about 0.6 V peak.
     - serious
     - Both poles are budgeted at ff_hot: 125 pF path capacitors, and a TIA
       pole near 7 MHz at tt (Cf 1.1 pF with Rf 20 kohm).
     - ``out_of_band_rejection`` (receiver) and ``blocker_gain_drop``
       (blocker) at ff_hot
   * - R2
     - The switch width assumed too low a threshold. The short-channel lvt
       nfet reaches about 0.79 V at ss_cold with body effect, so 80 um
       switches give about 40 ohm per series pair instead of 25.
     - serious
     - Switches of about 130 um each. The LO buffers then drive about 1.3 pF
       a phase, and LO power rises to about 11 mW.
     - ``lo_path`` prints ``switch_pair_ohm`` at every corner,
       ``blocker_gain_drop`` at ss_cold, ``power`` at tt
   * - R3
     - Standard-Vt devices do not fit the TIA stack at ss_cold. With a tail
       from VDD the thresholds alone sum to 1.59 to 1.81 V against 1.62 V of
       supply, so the tail leaves saturation and supply ripple enters
       directly.
     - moderate
     - lvt core and tail, one tail device, VGS,n + VSG,p under 1.5 V at
       ss_cold, common mode referred to a replica half.
     - ``tia_stability``, ``tia_common_mode_stability``, ``startup`` and
       ``supply_rejection`` at ss_cold, and ``tia_tail_saturation``
       (``tia_ac``, the tail's VDS less VDSAT) at every corner
   * - R4
     - The residual budget left out the DAC's mid-code DNL. With a 1.5 LSB
       heavy MSB, a -2.25 mV TIA offset and a -0.2 mV comparator offset,
       both searches reject code 32 and the residual reaches 6.7 mV with the
       running LO. The Cc tail after each DAC step adds up to 0.35 mV.
     - moderate
     - Each bit is one device of 2^k unit widths, mid-code DNL under
       0.5 LSB, a 1.5 mV step, and a budget of (1 + DNL) LSB plus the tail.
     - ``residual_offset`` with five seeds at every corner; ``dac`` prints
       ``dac_dnl_mid_lsb``; the model's residual histogram over DNL and
       comparator offset draws (``model``, ``make plots``)
   * - R5
     - A constant-gm reference makes the DAC step follow 1/(mu R), 0.59x at
       ss_cold and 1.55x at ff_hot, which cannot meet both the range and the
       6 mV residual.
     - moderate
     - The unit current is a filtered fraction of VDD forced across a
       res_high_po of Rf's width, so the step is a resistor ratio times that
       voltage. The forcing amplifier gets its own stability row.
     - ``dac_step`` (``dac``) at every corner; ``residual_offset`` at
       ss_cold and ff_hot; ``reference_stability`` (``bias_loop``) at every
       corner. The fraction of VDD was replaced by a bandgap (R10).
   * - R6
     - The DAC's supply sensitivity did not close the ripple budget (0.13 mV,
       37.7 dB).
     - moderate
     - The DAC may put at most 0.03 mV of differential ripple at full-scale
       code for 10 mV at 2 MHz, which brings the total to 0.088 mV (41 dB).
     - ``supply_rejection`` with five seeds at every corner; ``dac`` prints
       ``dac_ripple_mv``
   * - R7
     - The I/Q phase follows the CLK2X duty cycle. A plain input inverter
       skews 12 to 27 ps at ss_cold, 2 to 4.4 degrees at 900 MHz, which
       limits image rejection to about 29 dB.
     - moderate
     - CLK2X enters through an AC-coupled inverter self-biased by a feedback
       resistor, so its duty follows the input's 50%.
     - ``receiver`` prints ``iq_phase_error_deg`` at every corner, and
       ``image_rejection`` under mismatch
   * - R8
     - The CPU time of a whole-receiver transient was a guess. A 512-MOSFET
       probe measured 15 to 19 us per device per timepoint.
     - moderate
     - The receiver is held near 350 MOSFETs, the step near 100 ps with KLU,
       CLK2X starts only after calibration, and the LO runs about 1.5 us a
       bench.
     - the CPU minutes of each bench in ``doc/notes.rst``
   * - S1
     - A short reset during operation gives a wrong trim. With a carrier at
       the LO frequency near -28 dBm, Cc holds about 30 mV of DC. A 100 ns
       RST_N pulse shorts the path nodes and steps the TIA output by about
       300 mV, which decays with 0.55 us. The first strobes come after
       0.4 us and see 70, 34 and 16 mV, so the first search ends about 16
       codes off and the residual reaches about 12 mV with CAL_DONE high.
     - moderate
     - RST_N must stay low for at least 5 us (port table), during which the
       path nodes are shorted and the transient decays.
     - ``make recalibration`` (``benches/recalibration.sp``), outside CI,
       with its figures in ``doc/notes.rst``
   * - S2
     - No configuration checks the drawn core, so a layout fault such as two
       swapped LO phases on one switch row, or a spacing error, would pass,
       and the gain and rejection rows could be released on schematic
       figures.
     - serious
     - A second configuration of kind analog for the switch bank, the path
       capacitors and the last buffer stage, with zero DRC errors, an LVS
       match and the gain and rejection rows on the extracted netlist at
       every corner.
     - ``signoff/gyrelle_core.toml`` (DRC, LVS and ``core_edges``), and
       the main configuration simulates the extracted core in every bench
   * - S3
     - The bias reference loop's stability was never measured. With 15
       degrees of margin at ff_hot it would ring on every supply step of the
       digital core, and every row would still pass.
     - moderate
     - The reference loops' loop gains are measured with their real mirror
       loads at every corner, against 45 degrees.
     - ``reference_stability`` (``bias_loop``) at every corner
   * - R9
     - Supply rejection missed in one draw (35.7 dB at ss_cold, I), and
       where the ripple entered was never isolated. The I channel carried
       four to six times the output common-mode ripple of the Q channel.
     - serious
     - ``path_ripple`` splits the supplies and reads the ripple at the path
       and RF nodes: with the LO path quiet the path-node common mode falls
       from 0.56 to 0.20 mV (I) at tt, and the RF nodes carry the same
       common mode as the path nodes. The halves' Rf to Rin ratio now
       matches about five times better by the kit's mismatch model (2p85
       segments, Rin of nine).
     - ``supply_rejection`` with the paired measurement (30 draws, open in
       ``signoff/pending``), ``make path-ripple``, and the worst draws run
       again at a tighter tolerance (design notes)
   * - R10
     - The DAC step followed VDD (1.32 mV at ss_cold, 1.67 mV at ff_hot).
     - moderate
     - Current-mode bandgap on pnp_05v5 devices with an nmos-input
       amplifier, forced across 20 segments of Rf's resistor.
     - ``dac_step`` at every corner, ``bandgap_stability`` (``bias_loop``),
       a bandgap current ratio in ``startup``
   * - R11
     - The signoff run took 64 minutes on eight cores, about 500 CPU
       minutes.
     - serious
     - A receiver run was profiled, xtrtol 14 cuts a microsecond of running
       LO by a third, CLK2X has smooth edges (a fifth fewer iterations),
       the idle window starts 0.1 us after the LO and runs one ripple cycle,
       and the nominal idle draw runs its quiet run alone.
     - the CPU minutes that ``.ci/run`` prints, the profile in the design
       notes
   * - R12
     - The last LO stage sat in the pre-driver cell, so the drawn core
       would have left it schematic.
     - moderate
     - The last inverter of each phase is in ``gyrelle_switch_bank``, one
       leaf cell.
     - LVS of the core in ``signoff/gyrelle_core.toml``
   * - R13
     - ``lo_path`` loads the switch bank with an ideal 0.55 V source and an
       ideal VRF.
     - moderate
     - The core's own bench, ``core``, loads it with the real TIAs and the
       bias block.
     - ``core_edges`` (``core``) at every corner
   * - R14
     - The initial offset was read 10 ns before reset release, on a common
       mode 55 mV (tt) to 113 mV (ss_cold) short of its settled value.
     - minor
     - ``idle`` reads the initial offset at mid code just before the first
       strobe, and prints how far the common mode stands there from its
       value at the end of calibration.
     - ``strobe_common_mode_error_mv`` (``idle``) at every corner
   * - R15
     - The ripple figure moved by 6.6 dB with the fit's baseline order.
     - serious
     - The ripple is fitted on the difference of two runs of one draw; every
       fitted figure is refitted with the baseline one order either side
       and with the window 0.2 us later.
     - pytest cases of the measurement, ``make refit``
   * - R16
     - The CPU budget did not close at 11 CPU minutes a microsecond of
       running LO.
     - serious
     - As R11, with the budget stated from the measured rate.
     - the CPU minutes that ``.ci/run`` prints
   * - R17
     - Common-mode feedback on the tail cannot remove the path nodes'
       common mode, which the halves' ratio mismatch turns differential.
     - serious
     - Confirmed by an AC run at tt: with the feedback, 1.5% more Rf on one
       side turns 0.116 of the path common mode into differential output,
       against 0.092 in the first-cut TIA. The ratio mismatch is cut instead
       (Rin of nine segments, Rf of ten).
     - ``supply_rejection``, ``tia_common_mode_ripple``
   * - R18
     - The supply-rejection terms added to exactly 40 dB with no margin.
     - serious
     - Every term is budgeted at the output. The path-node common mode
       stays over its 0.1 mV budget (0.48 mV at tt), which the matching
       was to absorb; on the drawn core the path nodes' differential ripple
       is also over its budget (6.6 uV against 1.6 uV).
     - ``supply_rejection``, open in ``signoff/pending``, and the terms in
       ``make path-ripple``
   * - R19
     - With a common-mode feedback loop inside, the old common-mode break
       no longer measured that loop.
     - moderate
     - ``tia_loop`` breaks the feedback loop at its own point and keeps the
       self-bias loop's break at the gates; ``tia_ac`` runs a supply step.
     - ``tia_common_mode_stability``, ``tia_self_bias_stability``
   * - R20
     - The calibration table added to 57 clocks while the logic raises
       CAL_DONE on the 56th edge.
     - minor
     - The design notes give the schedule by clock edge (56), and the
       margin to the first CLK2X edge is printed and held.
     - ``calibration_margin`` (``idle``) at every corner
   * - R21
     - Every whole-receiver run started from an operating point with the
       logic's outputs low, so short_bb was low and the path nodes sat at
       0.07 V. The first event raised short_bb, a 0.33 V step reached the TIA
       inputs through Cc, and the output common mode was still 4.6 mV from
       its settled value at the first strobe at ss_cold.
     - moderate
     - The co-simulation wrapper sends the three lines that reset high
       (short_bb and both DAC MSBs) inverted and the logic's subcircuit
       inverts them back, so the operating point has the logic's reset
       levels. Each whole-receiver bench prints the common mode at release.
     - ``strobe_common_mode_error_mv`` (``idle``) and
       ``release_common_mode_error_mv`` (``receiver``, ``blocker``,
       ``idle``) at every corner
   * - R22
     - The supply-rejection figure in CI was the paired runs' numerical
       floor. Ten of 30 values read 33 to 38 dB, and each read 49.7 dB or
       more at reltol 1e-4 and xtrtol 7. A pair with no ripple in either run
       reads zero on any grid, so it cannot accept a method.
     - serious
     - The idle bench calibrates once, writes every node at the LO start,
       and runs the quiet and the rippled LO phase from that state in one
       process on one fixed 14 ps grid, failing if their time points
       differ. The grid was judged by halving and quartering the step on
       the three worst draws and by 5, 10 and 20 mV of ripple: it passes
       the step tests and misses the 10% linearity, and the design notes
       give the floor that is left (about 10 uV for 10 mV, against a
       100 uV limit).
     - ``supply_rejection`` (``idle``) on 30 values (51.3 to 60.8 dB in
       the CI run of commit dbb6d3a), ``make grid-evidence`` with its runs
       in the design notes, pytest cases of the pair
   * - R23
     - The receiver had no decoupling. The LO edges drew 4.9 to 33.6 mA from
       the pin (quiet idle run at tt) and moved the shared supply by 19 mV
       peak to peak through the 0.5 ohm package.
     - moderate
     - About 1 nF of thin-oxide MOS decoupling beside the last LO stage (in
       the drawn core) and the pre-drivers.
     - ``pin_current_peak`` (``idle``) at every corner, the core's DRC and
       LVS, ``core_edges``
   * - R24
     - CI's budget did not close: 66 minutes and 472 CPU-minutes in the run
       of commit a05a4ff, and a two-core machine finishes only 240
       CPU-minutes in CI's 120.
     - serious
     - Every whole-receiver run is priced in Newton iterations a
       microsecond of running LO, the pair calibrates once, the calibration
       runs at reltol 1e-4 with a 10 ns maximum step, and the band-2 and
       trim runs that the plan lists outside CI stay outside it. Not
       closed: the CI run of commit dbb6d3a took 87.6 minutes and 578
       CPU-minutes, since the fixed-grid pair costs more than the adaptive
       run it replaced and bypass moves the figures.
     - the CPU minutes that ``.ci/run`` prints, the minutes of each bench
       in the design notes
   * - R25
     - The model carries no noise, although the specification asks for a
       model of errors and noise.
     - moderate
     - Source, switch, Rin, Rf, amplifier and DAC noise with the folding of
       the 25% windows, beside the transistor estimate at every corner.
     - the noise work that follows the bandwidth trim, ``model_noise`` in
       ``signoff/pending``
   * - R26
     - A lower Rin cannot bring the noise figure to the 12 dB stretch row in
       this baseband: even a fourfold fall of all excess noise leaves 12.3 dB
       at tt and 12.7 dB at ss_cold, and 500 ohm costs gain at ff_hot.
     - serious
     - The model records the trade and its bound, and only a current-mode
       baseband input, a later change of architecture, can reach 12 dB.
     - the model's noise figure against Rin, with the noise work
   * - R27
     - A linear trim bank that reaches 0.7 times the pole at code 15 has an
       11.5% first step, and tia_ac's pole is the upper edge of a band-pass,
       so the corrections needed are 0.83 at ss_cold and 1.23 at ff_hot.
     - moderate
     - A fixed part of about 14 units and four binary units, steps of 3 to
       7%, switches sized for the unit they carry.
     - the bandwidth trim, ``bandwidth_trim`` in ``signoff/pending``
   * - R28
     - The LO path cannot serve band 2. At a 1856 MHz CLK2X lo_path gives a
       75% duty and 45 degrees of I/Q error at tt and ss_cold, and 24 mW of
       LO power at tt.
     - serious
     - A faster divider and pre-drivers for band 2, band 1's power held
       within 1 mW, and the band-2 rows priced before they enter CI.
     - the second LO band, ``second_lo_band`` in ``signoff/pending``
   * - R29
     - The datasheet's OOB B1dB comes from the model, which was never held
       against transistors near its own B1dB.
     - moderate
     - Transistor blocker runs at the model's B1dB and 3 dB either side at
       every corner, outside CI and recorded, and the model mended where
       they differ by more than 1 dB.
     - the bracket runs that come with the noise work
   * - R30
     - The idle bench failed whenever the project's path held a capital
       letter, since ngspice lowercases d_cosim's sim_args and Icarus could
       not open the compiled logic.
     - moderate
     - The command bench copies the compiled logic into its run folder
       under a lowercase name and gives d_cosim that bare name.
     - pytest of the deck for a project path with capitals, one idle run
       from a clone under such a path (design notes)
   * - R31
     - After a 20 us ramp from 0 V and the reset, the DAC unit line sat near
       VDD: code 51, 29 mV at ss_cold.
     - serious
     - Reset bypasses the copy filter and pulls both DAC lines to a
       replica's trip.
     - ``dac_bias_settling``, ``powerup_residual_offset``
