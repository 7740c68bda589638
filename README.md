# Gyrelle

Gyrelle is a self-calibrating mixer-first receiver front end for a sub-GHz
microcontroller radio on SkyWater SKY130. A differential 4-path filter with
AND-gate switching replaces the LNA, the active mixer and the off-chip filter.
Each path capacitor reaches the RF node through two series lvt switches driven
by quadrature 50% clocks, so a path conducts only while both gates are high.
Two AC-coupled inverter TIAs amplify the I and Q path voltages, and at reset
SystemVerilog logic trims each TIA's output offset with a 6-bit current DAC.
The receiver shares its 1.8 V supply with the digital core.

```
            CLK2X ──► divider ──► LO pre-drivers ──┐ (lo_en gates both)
                                                   ▼
 RFP ─┤├─┬──────────────────► drawn core: last LO stage, AND-gate switches, path caps
 RFN ─┤├─┤ VRF (0.4 V)                 │ BB_IP BB_QP BB_IN BB_QN, shorted to VRF by short_bb
         bias ── VRF, bandgap IREF     ├─ Rin ─┤├─ TIA I + CMFB ──┬──► OUTIP OUTIN
                                       └─ Rin ─┤├─ TIA Q + CMFB ──┼──► OUTQP OUTQN
                        DAC I, DAC Q ──► TIA summing nodes       │
                 swap ─► comparators ◄───────────────────────────┘
 CLKCAL RST_N ──► calibration logic ──► dac_i dac_q swap strobe short_bb lo_en ──► CAL_DONE
```

The switch bank, with its path capacitors and the last LO stage, is drawn in
Magic (`layout/`) and every bench simulates its extracted capacitance. The
other blocks are schematic, simulated with junction areas and estimated wire
loads.

## Results

Every figure below comes from the CI `signoff run` of commit a057303 (a clean
clone, `.ci/run` with an empty HOME, 37.7 minutes on eight cores and 230
CPU-minutes for the two signoff runs), at
the three corners of the specification (tt 1.8 V 27 C, ss_cold 1.62 V -40 C,
ff_hot 1.98 V 85 C) and, where the row asks, five mismatch seeds. Both
configurations ended SIGNOFF PASS. The whole-receiver benches simulate the
drawn core from its extracted capacitance and every other block from its
schematic, so each figure is marked extracted core, schematic or model. The
datasheet (`doc/datasheet.rst`) gives the same run's figures with min, typ
and max.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| conversion gain after calibration, I and Q | at least 20 dB | 21.98 dB (21.98 to 22.37) | ff_hot | extracted core | met |
| 40 MHz rejection, I output | at least 20 dB | 28.7 dB (28.7 to 34.9) | ff_hot | extracted core | met |
| gain drop under a -3 dBm blocker at 40 MHz | at most 1 dB | 0.18 dB (0.10 to 0.18) | ss_cold | extracted core | met |
| residual offset, LO running | at most 6 mV | 2.62 mV | ss_cold, seed 3 | extracted core | met |
| residual offset after a 20 us supply ramp from 0 V and the 5 us reset | at most 6 mV | 2.14 mV (0.76 to 2.14) | ss_cold | extracted core | met |
| calibration time | at most 8 us | 5.55 us | ss_cold | extracted core | met |
| supply rejection, 10 mV at 2 MHz | at least 40 dB | 51.3 dB (51.3 to 60.7, all 30 met) | ss_cold, seed 4 | extracted core | met |
| power at tt | at most 24 mW | 15.6 mW | tt | extracted core | met |
| model gain less transistor gain | -1 to 1 dB | 0.42 dB (-0.04 to 0.42) | ff_hot | model and extracted core | met |
| logic testbench and reset test, failures | 0 | 0 (92 calibrations, 16 reset tests) | | RTL in Icarus | met |
| routed logic: violations, setup and hold slack | 0, at least 0 ns | 0, 77.6 ns, 0.131 ns | slow and fast | OpenROAD on sky130hd | met |
| TIA phase margin, differential and common-mode feedback | at least 45 deg | 98.1 and 68.0 deg | ss_cold, tt | schematic | met |
| TIA self-bias loop phase margin | at least 45 deg | 105.2 deg | ss_cold | schematic | met |
| bias loops: references and bandgap | at least 45 deg | 80.1 and 68.0 deg | tt, ss_cold | schematic | met |
| start-up current ratio | 0.9 to 1.1 | 1.079 (0.989 to 1.079) | ss_cold | extracted core | met |
| DAC current at the end of the 5 us reset after ramps of 50 ns to 100 us from 0 V and a 2 us dip, over its settled value | 0.99 to 1.01 | 1.0011 (0.9999 to 1.0011) | tt | extracted core | met |
| noise figure, an estimate from .noise (stretch) | at most 12 dB | 18.5 dB | ss_cold | extracted core | missed |
| image rejection under mismatch (stretch) | at least 30 dB | 40.3 dB | tt, seed 1 | extracted core | met |
| switch pair resistance | at most 25 ohm | 15.3 ohm | ss_cold | extracted core | met |
| slowest gate-line edge (lo_path, core_edges) | at most 80 ps | 70.4 and 71.0 ps | ss_cold | extracted core | met |
| supply pin current peak over its mean, LO running | at most 2 | 1.25 (1.19 to 1.25) | ff_hot | extracted core | met |
| DAC step | 1.35 to 1.65 mV | 1.489 mV (1.489 to 1.509) | ss_cold | schematic | met |
| DAC mid-code DNL under mismatch | within 0.5 LSB | -0.24 LSB | tt, seed 4 | schematic | met |
| comparator offset sigma | at most 6 mV | 1.94 mV | tt, 6 seeds | schematic | met |
| TIA output common-mode ripple for 10 mV | at most 1 mV | 0.60 mV | ss_cold | schematic | met |
| calibration margin to the first CLK2X edge | at least 0.25 us | 0.298 us | ss_cold | extracted core | met |

The drawn core (`signoff/gyrelle_core.toml`, same run) passes the kit's
KLayout DRC deck and Magic's full rules with no error, matches its schematic
in LVS, and is 557,470 um2 (about 546 by 1021 um), 515 pF of MOS decoupling
beside the last LO stage included. Its picture is
`doc/gyrelle_switch_bank.png`. All four planted faults are caught: a
pre-driver enable tied high (`lo_held_in_reset`), a switch gate on the wrong
line (LVS), the DAC's MSB drawn at bit 4's width (`dac_mid_code_dnl`, which
also moves the model's DNL parameter) and the calibration's decision left
uninverted after the swap (`logic_bench`).

The supply rejection is measured on the difference of a quiet and a rippled
LO phase of one draw, restarted from one state and taken on one fixed 14 ps
time grid, so that the simulator's errors cancel. Against finer grids,
what is left of them is up to about 10 uV at the outputs for 10 mV, against
the 100 uV that the limit allows; the tones do not scale within 10% with
5 and 20 mV of ripple, one of the grid's acceptance tests (the design
notes, Supply rejection, give the runs). CI met its budget in this run
only because the machine was faster: the two runs of each of the 15
seeded idle draws took 166,000 to 171,000 Newton iterations each, as
before, and the idle bench was still half of the bench minutes, but each
iteration took 0.90 to 1.29 ms with the eight cores full, against 2.5 to
3.8 ms in the run of commit dbb6d3a (87.6 minutes, 578 CPU-minutes). The
design notes give each bench's minutes and what was tried.

Outside CI, `make recalibration` runs the receiver with a -28 dBm carrier at
the LO frequency, holds RST_N low for 5 us with the carrier still on and
calibrates again. On the nominal draw the second calibration left 0.86 to
2.20 mV over the three corners, within 0.3 mV of the first, against the
specification's 6 mV (deck of commit 9434770, recorded in the design notes).

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the digital core |
| RFP, RFN | input | 100 ohm differential RF port, AC-coupled on chip and biased to VRF |
| CLK2X | input | CMOS clock at twice the LO (600 to 900 MHz) |
| CLKCAL | input | 10 MHz calibration clock |
| RST_N | input | active-low reset, which starts a calibration when released; it must stay low for at least 5 us |
| OUTIP, OUTIN, OUTQP, OUTQN | output | baseband outputs, each loaded by 1 pF |
| CAL_DONE | output | high once the trim codes are applied and the LO runs |

RST_N must be held low for at least 5 us. While it is low the path nodes are
shorted to VRF, so a carrier that was present before the reset decays from
the coupling capacitors (250 pF with about 2.2 kohm, 0.55 us) before the
first comparison. A shorter pulse can leave tens of millivolts at the first
strobes and a wrong trim.

## Running it

Both commands set up everything they need on a fresh machine (a Python
virtual environment with numpy, scipy, matplotlib and pytest in `.venv`, and
the compiled calibration logic in `build/`).

```
make receiver        # the main job: the whole receiver at tt, calibrated by its logic, with its figures
make check           # unit tests, then signoff run on every configuration in signoff/, then the open items
```

`make sim BENCH=idle CORNER=ss_cold` runs one bench at one corner. A bare
`signoff sim` needs `.venv/bin` at the front of the PATH, as the Makefile puts
it, since the command benches (`idle`, `model`) import numpy and scipy.

`make receiver` takes about ten minutes of one core at tt (569 s of CPU
in a clean clone of commit 93560d6, with other runs on the machine). Longer runs
that CI does not make, with their results in `doc/notes.rst`:

```
make refit           # every fitted figure again with other baseline orders and a later window
make path-ripple     # supply ripple at the path and RF nodes, each supply group left quiet in turn
make crossings       # block benches at the corner crossings
make points          # blocker runs at 20 and 80 MHz and at +3 and +6 dBm, for the datasheet
make recalibration   # operation with a -28 dBm carrier, 5 us of reset and a second calibration
make grid-evidence   # the idle bench's time grid at half and a quarter of its step, and at 5 and 20 mV of ripple
make picture         # doc/gyrelle_switch_bank.png from the built layout
make datasheet       # the datasheet's tables and curves from the recorded run, model parameters and transistor points
```

`make logic` runs the calibration logic's testbench in Icarus and `make flow`
takes the logic through the OpenROAD flow; both also run in CI.

The project needs these tools on the PATH: ngspice 45 (with XSPICE and
d_cosim), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Magic, Netgen, Python 3.11, GNU make, GNU time, the SKY130 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command (KLayout's Python
module only for the picture). Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block, gyrelle_rx.spice on top, gyrelle_cal.spice for the logic's co-simulation and its output buffers |
| rtl/ | calibration logic and its d_cosim wrapper |
| layout/ | the Magic script of the drawn core, its extraction for simulation, the picture's script |
| benches/ | ngspice testbenches, the measurement script, the command benches (paired idle runs, the model), the logic's Icarus testbench and plant, the configurations of the crossings and of the long runs |
| model/ | the Python model of the receiver, its plots, and the recorded parameters and transistor points they are drawn from |
| flow/ | OpenROAD configuration, SDC and flow script of the calibration logic |
| signoff/ | gyrelle.toml (the receiver), gyrelle_core.toml (the drawn core), the copied limits file, the pending list |
| tests/ | pytest for the measurement, model and flow code, with its hand-written cases, and the planted faults |
| doc/ | datasheet, design review, design notes, the plots and the layout picture, the recorded sign-off run and the scripts that write them |
