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

Every figure below comes from the CI `signoff run` of commit e9e224d on the
schematic, at the three corners of the specification (tt 1.8 V 27 C, ss_cold
1.62 V -40 C, ff_hot 1.98 V 85 C) and, where the row asks, five mismatch
seeds. None is from a layout.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| conversion gain after calibration, I and Q | at least 20 dB | 22.29 dB (22.29 to 22.55) | ff_hot | met |
| 40 MHz rejection, I output | at least 20 dB | 27.9 dB (27.9 to 33.6) | ff_hot | met |
| gain drop under a -3 dBm blocker at 40 MHz | at most 1 dB | 0.12 dB | ss_cold | met |
| residual offset, LO running | at most 6 mV | 1.73 mV | ss_cold, seed 1 | met |
| calibration time | at most 8 us | 5.55 us | ss_cold | met |
| supply rejection, 10 mV at 2 MHz | at least 40 dB | 35.7 dB (35.7 to 63.6; 29 of 30 met) | ss_cold, seed 5 | missed, open |
| power at tt | at most 24 mW | 13.2 mW | tt | met |
| TIA phase margin, differential and common mode | at least 45 deg | 97.5 and 106.3 deg | ss_cold | met |
| bias reference loop phase margin | at least 45 deg | 78.3 deg | tt | met |
| start-up current ratio | 0.9 to 1.1 | 0.981 | ss_cold | met |
| noise figure, an estimate from .noise (stretch) | at most 12 dB | 18.4 dB | ss_cold | missed |
| image rejection under mismatch (stretch) | at least 30 dB | 40.8 dB | tt, seed 4 | met |
| I/Q phase error of the outputs | reported | 0.57, 0.64, 0.77 deg | tt, ss_cold, ff_hot | reported |
| switch pair resistance | at most 25 ohm | 15.3 ohm | ss_cold | met |
| DAC step | 1.35 to 1.65 mV | 1.32 mV (1.32 to 1.67) | ss_cold | missed, open |
| comparator offset sigma | at most 6 mV | 1.94 mV | tt, 6 seeds | met |

Not built yet: the Python model and its agreement row, the self-checking
logic bench, the OpenROAD flow of the logic, the drawn core, the four planted
faults and the recalibration run with a carrier present.

The rows that are not met yet, and the parts not built yet, are listed with
their reasons in `signoff/pending`.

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

`make sim BENCH=idle CORNER=ss_cold` runs one bench at one corner.

`make receiver` takes about ten minutes of one core at tt (569 s of CPU
in a clean clone of commit 93560d6, with other runs on the machine). Longer runs
that CI does not make, with their results in `doc/notes.rst`:

```
make refit           # every fitted figure again with other baseline orders and a later window
make path-ripple     # supply ripple at the path and RF nodes, each supply group left quiet in turn
make crossings       # block benches at the corner crossings
make picture         # doc/gyrelle_switch_bank.png from the built layout
```

The project needs these tools on the PATH: ngspice 45 (with XSPICE and
d_cosim), Icarus Verilog, Yosys, Magic, Netgen, Python 3.11, GNU make, GNU
time, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
(KLayout's Python module only for the picture). Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block, gyrelle_rx.spice on top, gyrelle_cal.spice for the logic's co-simulation and its output buffers |
| rtl/ | calibration logic and its d_cosim wrapper |
| layout/ | the Magic script of the drawn core, its extraction for simulation, the picture's script |
| benches/ | ngspice testbenches, the measurement script, the script that runs a deck twice on one draw, the crossings configuration |
| signoff/ | gyrelle.toml (the receiver), gyrelle_core.toml (the drawn core), the copied limits file, the pending list |
| tests/ | pytest for the measurement code, with its hand-written cases, and the planted faults |
| doc/ | design review, design notes, the layout picture |
