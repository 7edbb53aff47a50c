# cuadamp

cuadamp is a SKY130 distributed amplifier for the photodiode receiver of a time-of-flight lidar chip. It gives at least 8 dB of gain from 0.1 to 1.5 GHz into 50 ohms from a 1.71 to 1.89 V supply, over -40 to 85 C. At start-up it calibrates the transconductance of its four gain cells against an off-chip resistor, so that pulse gain holds across process and temperature.

Four cascode common-source cells (nfet_01v8, 96 x 3.75 um at L = 0.15 um, about 2.5 mA each) load an artificial gate line and an artificial drain line. Each line is four constant-k sections of 3.98 nH and 1.59 pF, about 50 ohms with a cutoff near 4 GHz, matched at both ends by m-derived bisected pi half-sections at m = 0.6. The inductors, the drain choke and the port DC blocks (470 pF) are lumped models with a stated Q, placed outside the drawn core. The drawn core holds the four cells, their line MIMs and the replica pair, and is drawn in Magic from a Tcl script (`doc/core_layout.png`).

The calibration loop is an eighth-size replica pair beside the cells. A gate step of about 55 mV, centred on the cells' bias, is set by the reference current through poly resistors, and the threshold by the same current through nine units of the same poly, so the ratio of the two is 4.5 at every corner. The pair's current difference is mirrored onto the R_EXT pin (1 kohm, off chip), and a StrongARM comparator compares it with the threshold. A successive-approximation calibrator sets the 6-bit bias DAC, MSB first. It searches twice, with the step swapped between the halves of the pair for the second search, and holds the mean code, which cancels the pair's own offset. The swap also exchanges the comparator's inputs, and the calibrator reads its decision inverted in the second search, so the comparator's own offset cancels in the mean as well. The swap steers the two drain currents through a crossbar into fixed mirror diodes, so no switch sits in a diode loop. Each trial's code is up for 150 ns before its strobe, and the first trial after the swap for 250 ns. During the search the bias node `vg_cal` is kept apart from the gate line's node `vg_line` by a hold switch. The switch closes when the code is held, and `cal_done` rises four cycles later, when `vg_line` has settled.

```
                 IREF                                   R_EXT (1 kohm, off chip)
                  |                                          |
           +--------------+    vg_cal     +-----------+  +--------+  rext   +------------+ cmp
           | bias, 6-bit  |-------------->| replica   |->| sense  |-------->| StrongARM  |-----+
           | DAC, step    |--- step ----->| pair      |  | mirror |  vth -->| comparator |     |
           +--------------+               +-----------+  +--------+         +------------+     |
                  ^ code[5:0]                  ^ swap         ^ swap              ^ strobe      |
                  |                            |              |                   |             v
                  +----------------------------+--------------+-------------------+--- cuadamp_cal (RTL)
                  |                                                                    clk, rst_n
              vg_cal --[hold switch]-- vg_line                                         cal_done, cal_fault
                                          |
  rf_in --DC block--+-- gate line: m-derived end, 4 taps, m-derived end --R_TG-- vg_line
                    |        |      |      |      |
                    |      cell1  cell2  cell3  cell4    (cascode, vcas = 0.7 vdd)
                    |        |      |      |      |
  rf_out --DC block-+-- drain line: m-derived end, 4 taps, m-derived end --R_TD-- vdd
                                                         drain choke to vdd
```

The project needs `signoff`, the sign-off command installed on this machine, which runs every bench at every corner and judges each figure against the specification's limits. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off.

The datasheet, with ports, start-up, calibration and the results at every corner and crossing, is `doc/datasheet.md`.

## Results

Every figure below was made by `.ci/run` (`make test`) in a fresh clone of commit 2cda871 on 2026-12-22, unless its paragraph names another run. The process corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, high R and C) and ff_hot (1.89 V, 85 C, low R and C). Every figure is taken after calibration. The netlist column says what was simulated: "extracted" is the drawn core as signoff extracts it (capacitance only) with every other block from its schematic, and "schematic" is the schematic throughout. signoff's own table marks the rf and model benches' figures as schematic, because those benches are commands of the project's, but their S-parameter, calibration and block runs take the core from signoff's netlist, which holds the extracted core. "Model" is the real-number model, with its parameters from block testbenches at the same corner. Noise comes from `.noise` on the schematic core at the held code, and is an estimate, since the clocked parts are static there.

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| S21, least from 0.1 to 1.5 GHz | at least 8 dB | extracted | 10.30 dB | 9.98 dB | 9.73 dB |
| S21 at 0.8 GHz (mid-band) | within 1 dB of tt | extracted | 10.38 dB | 10.13 dB | 10.63 dB |
| S11, greatest in band | at most -10 dB | extracted | -14.6 dB | -13.6 dB | -15.4 dB |
| S22, greatest in band | at most -10 dB | extracted | -18.7 dB | -16.2 dB | -19.7 dB |
| Noise figure at 1 GHz | at most 6 dB | schematic | 4.01 dB | 3.30 dB | 4.52 dB |
| Rollett K, least from 10 MHz to 10 GHz | above 1 | extracted | 5.09 | 6.93 | 3.75 |
| \|delta\|, greatest from 10 MHz to 10 GHz | below 1 | extracted | 0.78 | 0.81 | 0.75 |
| Sensed difference across R_EXT at the held code | at least 150 mV | extracted | 247 mV | 279 mV | 219 mV |
| Pulse gain (1 ns pulse, plateau) | at least 8 dB | extracted | 11.35 dB | 12.24 dB | 10.31 dB |
| Supply power after calibration | at most 52 mW at tt | extracted | 31.7 mW | 29.8 mW | 35.6 mW |
| Clock cycles from reset release to `cal_done` | at most 32 | extracted | 32 | 32 | 32 |
| `vg_line` from its held value at `cal_done` | at most 1 mV (project row) | extracted | 0.002 mV | 0.61 mV | 0.03 mV |
| Held code (first search, second search) | inside 1 to 62 | extracted | 26 (26, 26) | 30 (28, 32) | 25 (25, 25) |
| Comparator input offset, from 13.1 kohm and 1 kohm sources | within 2.5 mV (project row) | schematic | -1.25 mV | -1.00 mV | -1.75 mV |
| Model's mid-band S21 less the transistors' | at most 0.5 dB | model, extracted | 0.12 dB | 0.06 dB | 0.19 dB |
| Model's held code less the transistors' | at most 2 codes (project row) | model, extracted | 0 | 2 | 0 |
| Model's mid-band S21 | at least 8 dB (project row) | model | 10.26 dB | 10.07 dB | 10.43 dB |
| Calibrator testbench, failed checks | none | model | 0 of 553 | | |
| Calibrator outputs unknown after reset, Icarus | none | RTL | 0 of 55 samples | | |
| Calibrator layout, routing and DRC violations | none | flow | 0 | | |
| Calibrator, worst slack at the slow corner, 5% derate | at least 0 ns | flow | 0.83 ns | | |
| Calibrator, worst slack at the fast corner, 5% derate | at least 0 ns | flow | 0.25 ns | | |
| Flatness, S21 peak to peak in band (stretch) | at most 1 dB | extracted | 0.87 dB | 2.34 dB (missed) | 1.16 dB (missed) |
| Noise figure at 1 GHz, tt (stretch) | at most 5 dB | schematic | 4.01 dB | | |

The calibrator's rows run once, with no SPICE corner, and are shown under tt. The flow times the slow corner with sky130_fd_sc_hd's ss, -40 C, 1.60 V Liberty and the fast corner with its ff, 100 C, 1.95 V Liberty.

Across the corners mid-band S21 lies 0.25 dB below and 0.25 dB above tt. Over the ten fixed-seed mismatch samples at tt, comparator offset included, it lies from 9.55 to 10.71 dB (0.83 dB below and 0.34 dB above tt). The held codes of the samples lie from 20 to 28, while the two searches alone range from 19 to 30 and from 16 to 33, which is the replica pair's offset that the mean cancels.

### Drawn core

The core (four cells, their line MIMs and the replica pair) passes the kit's DRC with no error, matches its schematic in LVS (36 devices and 17 ports), and covers 19,514 um2. Its own testbench biases cell 1 of the extracted core for 35 mS (3.29 mA at 0.830 V on the gate) and reads a gate tap of 1.591 pF and a drain tap of 1.591 pF at 1 GHz, with 1.41 pF of extracted wiring over the whole core. `doc/core_layout.png` shows it (`make layout-plot`).

### Mismatch, 100 samples

`make mc` on 2026-12-22 ran 100 fixed-seed samples (seed 1) of the rf bench at tt on the extracted core, on the design of commit 2cda871. A run before the reset synchroniser gave the same figures to the last digit.

| Figure | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|
| Mid-band S21 | 10.436 dB | 0.278 dB | 9.625 dB | 11.122 dB |
| Held code | 26.6 | 2.3 | 22 | 33 |
| Second search less first | 0.3 | 9.3 | -24 | 22 |

Mean less and plus three sigma lie 0.78 dB below and 0.89 dB above the tt run (10.378 dB), so the mid-band spread holds at three sigma against the 1 dB of the specification, and every sample lies within 0.75 dB of tt.

### Crossings

`make crossings` on 2026-12-22 (design of commit 2cda871) ran the cell, comparator, rf, pulse and model benches once at six crossing corners, outside CI. Every binding row holds there, and the largest mid-band departure from tt (10.38 dB) is 0.89 dB below it, at ff, 85 C with high R and C.

| Crossing | Held code (first, second) | S21 mid | S21 least | S11 | S22 | K | NF | Sense | Pulse gain | Comparator offset | Model S21 mid (less transistors) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, R and C typical | 30 (28, 32) | 10.91 dB | 10.86 dB | -14.7 dB | -19.0 dB | 5.33 | 3.26 dB | 246 mV | 11.70 dB | -1.00 mV | 10.39 dB (0.52 dB) |
| ff, 1.71 V, 85 C, R and C typical | 32 (32, 32) | 10.20 dB | 10.09 dB | -14.3 dB | -19.0 dB | 4.80 | 4.52 dB | 257 mV | 11.27 dB | -1.50 mV | 10.18 dB (0.02 dB) |
| ss, 1.71 V, -40 C, R and C low | 27 (27, 27) | 11.12 dB | 9.83 dB | -15.2 dB | -19.1 dB | 4.26 | 3.34 dB | 203 mV | 10.52 dB | -1.00 mV | 10.86 dB (0.26 dB) |
| ss, 1.71 V, 85 C, R and C low | 35 (35, 35) | 10.87 dB | 9.93 dB | -15.2 dB | -19.3 dB | 4.52 | 4.55 dB | 217 mV | 10.33 dB | -1.25 mV | 10.66 dB (0.21 dB) |
| ff, 1.89 V, -40 C, R and C high | 21 (21, 21) | 9.82 dB | 9.67 dB | -13.5 dB | -16.5 dB | 6.00 | 3.37 dB | 275 mV | 12.08 dB | -1.50 mV | 10.02 dB (0.20 dB) |
| ff, 1.89 V, 85 C, R and C high | 27 (27, 27) | 9.49 dB | 9.31 dB | -13.0 dB | -15.8 dB | 5.89 | 4.53 dB | 294 mV | 11.91 dB | -1.75 mV | 9.80 dB (0.30 dB) |

Every crossing takes 32 cycles with `cal_fault` low, and `vg_line` lies within 0.77 mV of its held value at `cal_done` (worst at ss, 85 C with low R and C). Flatness is missed at five crossings (up to 2.79 dB). The model misses its 0.5 dB at ss, -40 C with typical R and C (0.52 dB, and 3 codes against the project's 2), where the transistors' second search ends four codes above their first and the model's do not split. The comparator is a schematic leaf, and its offset at the crossings is from its own bench.

### Real-number model

`model/cuadamp_model.sv` calibrates through the RTL calibrator and gives the gain and noise at the held code from block figures that the model bench simulates at the same corner (the design notes list them). In the CI run above its mid-band S21 lies within 0.2 dB of the transistors at every corner, and its noise figure at 1 GHz is 3.84, 3.22 and 4.27 dB against 4.01, 3.30 and 4.52 dB from `.noise` at tt, ss_cold and ff_hot. The bench takes 251 s at its longest, most of it the transistors' calibration.

`make model-records` on 2026-12-22, on the design of commit 2cda871, ran the model at each corner's own block figures. A figure below 8 dB or a raised `cal_fault` would be marked in the last column of each corner. None was. The temperature sweep keeps each process corner's supply and R and C corner, and the model's tables are fitted between the corner's temperature and the other end of -40 to 85 C, so tt below 27 C is extrapolated.

#### Gain against R_EXT

| R_EXT (ohm) | tt code | tt S21 (dB) | tt | ss_cold code | ss_cold S21 (dB) | ss_cold | ff_hot code | ff_hot S21 (dB) | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| 900 | 33 | 11.13 | met | 37 | 11.04 | met | 32 | 11.35 | met |
| 925 | 31 | 10.91 | met | 34 | 10.76 | met | 30 | 11.11 | met |
| 950 | 29 | 10.67 | met | 32 | 10.55 | met | 28 | 10.86 | met |
| 975 | 27 | 10.40 | met | 29 | 10.20 | met | 27 | 10.72 | met |
| 1000 | 26 | 10.26 | met | 28 | 10.07 | met | 25 | 10.43 | met |
| 1025 | 24 | 9.96 | met | 26 | 9.79 | met | 24 | 10.28 | met |
| 1050 | 23 | 9.80 | met | 25 | 9.64 | met | 22 | 9.95 | met |
| 1075 | 22 | 9.63 | met | 23 | 9.32 | met | 21 | 9.78 | met |
| 1100 | 21 | 9.45 | met | 22 | 9.15 | met | 20 | 9.60 | met |

#### Gain against temperature

| Temperature (C) | tt code | tt S21 (dB) | tt | ss_cold code | ss_cold S21 (dB) | ss_cold | ff_hot code | ff_hot S21 (dB) | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| -40 | 23 | 10.37 | met | 28 | 10.07 | met | 20 | 10.78 | met |
| -20 | 24 | 10.34 | met | 29 | 10.00 | met | 21 | 10.73 | met |
| 0 | 25 | 10.32 | met | 30 | 9.93 | met | 22 | 10.69 | met |
| 27 | 26 | 10.26 | met | 33 | 10.01 | met | 23 | 10.60 | met |
| 50 | 27 | 10.24 | met | 35 | 10.00 | met | 24 | 10.56 | met |
| 70 | 27 | 10.11 | met | 37 | 9.99 | met | 24 | 10.39 | met |
| 85 | 28 | 10.15 | met | 39 | 10.00 | met | 25 | 10.43 | met |

#### Transfer

| Code | tt S21 (dB) | ss_cold S21 (dB) | ff_hot S21 (dB) |
|---|---|---|---|
| 0 | 0.86 | -0.06 | 1.76 |
| 8 | 5.90 | 5.27 | 6.41 |
| 16 | 8.40 | 7.89 | 8.77 |
| 24 | 9.96 | 9.49 | 10.28 |
| 32 | 11.02 | 10.55 | 11.35 |
| 40 | 11.79 | 11.29 | 12.14 |
| 48 | 12.35 | 11.80 | 12.74 |
| 56 | 12.77 | 12.15 | 13.21 |
| 63 | 13.05 | 12.35 | 13.54 |

#### Seeded calibrations

1000 calibrations at each corner, seed 1, with a comparator offset drawn from a normal distribution of sigma 5.40 mV about the corner's own offset. The sigma is from 30 mismatch samples of the comparator testbench at tt, 8 of which lay beyond its 6 mV range and were counted as such. Comparator noise is 0.5 mV rms at each decision, an estimate, because ngspice's devices are silent in transient.

| Corner | Codes | S21 mean (dB) | S21 sigma (dB) | S21 lowest (dB) | S21 highest (dB) | cal_fault | Below 8 dB |
|---|---|---|---|---|---|---|---|
| tt | 21 to 30 | 10.246 | 0.194 | 9.45 | 10.79 | 0 | 0 |
| ss_cold | 23 to 33 | 10.026 | 0.186 | 9.32 | 10.66 | 0 | 0 |
| ff_hot | 20 to 30 | 10.444 | 0.210 | 9.60 | 11.11 | 0 | 0 |

### Calibrator

The calibrator has a self-checking testbench around the model (`benches/logic_tb.sv`). It puts the comparator's flip at every code from 0 to 63 in turn by the choice of R_EXT, and checks the held code, `cal_fault` at both rails, the 32-cycle bound, the hold switch, a recalibration, a reset in the middle of a search, and an open and a shorted R_EXT. A reset test (`benches/reset_tb.sv`) samples every output of the RTL in reset before any clock edge, through a calibration with random comparator levels, and in a second reset. The calibrator's own planted fault, which keeps a bit on the wrong comparator level, fails 203 of the 553 checks.

The stock OpenROAD flow (`flow/run.sh`) places and routes it on sky130_fd_sc_hd at 10 MHz in 130 s: 214 standard cells (fill and tap cells not counted) in a core of 5,172 um2, with a die of 6,023 um2. Both slack figures are hold slack, since setup has more than 19 ns. `doc/calibrator_layout.png` shows the routed block (`make flow-plot`).

`doc/calibration.png` shows `vg_cal`, `vg_line` and the code through one calibration at tt, drawn by `tools/plot_calibration.py` from the pulse bench that `make plot` ran on 2026-12-22 (design of commit 2cda871).

Open items are listed in `signoff/pending`, which CI prints. The flatness stretch row is missed at ss_cold and ff_hot and gates nothing, and the comparator, still a schematic leaf, needs a layout that holds its two integration nodes matched to well under 1 fF. The design notes keep each failure met with its cause and fix, among them the mid-band spread, whose largest part is the MIM corner on the lines' Z0 (about 0.6 dB each way), and the flatness tilt, which comes from the poly corner on the terminations.

## Ports

| Pin | Direction | Description |
|---|---|---|
| rf_in | in | RF input, 50 ohms, AC coupled on chip |
| rf_out | out | RF output, 50 ohms, AC coupled on chip |
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | in | 20 uA reference current, drawn from the pin to vss (a PMOS diode to vdd inside) |
| rext | analog | 1 kohm precision resistor to vss, off chip |
| clk | in | calibration clock, 10 MHz |
| rst_n | in | active-low reset; starts a calibration on release |
| cal_done | out | high when the code is held |
| cal_fault | out | high with cal_done when either search ended at code 0 or 63; the reset code (26) is then held |
| code5 to code0 | out | held DAC code, for test |

## Operation

`rst_n` must be held low for at least 4 us after the supply is within range. While it is low the hold switch is closed at the reset code (26), and the DAC pre-charges the gate line's node, which carries 570 pF (the line's decoupling and the input DC block). At ss_cold it is within 0.2 mV of its final value 2.5 us after the supply ramp starts (pulse testbench in CI). `rst_n` asserts reset at once, and its release is taken by one flop on `clk` that the sequencer waits for, so it may be released at any time. After release the calibration takes 31 clock cycles (32 when the release falls in that flop's recovery window), and `cal_done` rises when `vg_line` is within 1 mV of its held value. Every release of `rst_n` starts a new calibration, and while `rst_n` is low the gain moves to that of the reset code until the new code is held. `doc/datasheet.md` describes start-up, calibration and `cal_fault` in full.

## Building and testing

On a fresh machine with the tools below:

    make sim     # whole circuit at tt: pulse, rf and comparator benches, figures printed
    make test    # what CI runs (.ci/run calls it)

`make test` netlists the xschem cells, draws the core, compiles the calibrator, runs the project's own tests, runs `signoff run` whole on both configurations (`signoff/cuadamp.toml`, the whole circuit, and `signoff/cuadamp_core.toml`, the drawn core), prints the time of each bench run and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR.

    make layout         # the drawn core, under build/layout
    make crossings      # the shortest bench of each block at the six crossings, build/crossings/table.md
    make mc             # 100 fixed-seed samples of the rf bench at tt, build/mc/summary.md
                        # (MC_CORNER=ss_hot_low_rc MC_SAMPLES=24 MC_DIR=build/mc_ss_hot for a crossing)
    make pin-faults     # the pulse bench at tt with R_EXT open and shorted, build/pins/table.md
    make model-records  # the model's sweeps and 1,000 seeded calibrations, build/model/records.md
    make logic          # the calibrator's testbench and reset test in Icarus
    make flow           # the calibrator through the OpenROAD flow, under build/flow
    make plot           # doc/calibration.png
    make rf-plots       # doc/s_parameters.png and doc/noise_figure.png, from the rf bench at each corner
    make spread-plot    # doc/s21_spread.png, from the samples of make mc
    make layout-plot    # doc/core_layout.png, needs Python with the klayout module ($PYTHON_EXE)
    make flow-plot      # doc/calibrator_layout.png, from the flow's GDS

The plots need matplotlib. The plot generators' tests draw with it, so `.ci/run` installs it with `python3 -m pip` for the `python3` on PATH, which is not Debian's interpreter, and checks the import after the install.

The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS in the CI run above. The stretch row that is missed gates nothing and is listed in `signoff/pending`.

### Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: corners, mismatch, limits and the lock |
| ngspice 45, with d_cosim and the Icarus shim (ivlng.so) | every bench, with the calibrator in the loop |
| Icarus Verilog | compiles `rtl/cuadamp_cal.sv` for d_cosim |
| xschem | netlists the leaf cells |
| Magic | draws the core from `layout/cuadamp_core.tcl` |
| OpenROAD flow scripts (`$FLOW_HOME`), OpenROAD, Yosys, KLayout | the calibrator's place and route on sky130_fd_sc_hd |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | devices, models and sky130_fd_sc_hd cells |
| Python 3, GNU make, matplotlib | measurements, the command benches, the plots and the build |

### Bench times

Each ngspice run has one thread. The times are wall times of each run in the CI log of commit 2cda871 (`make test` prints them), which bound core time from above.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| rf | 13 (3 corners, 10 mismatch samples) | 181 s | 35.5 min |
| pulse | 3 | 272 s | 12.3 min |
| model | 3 | 251 s | 11.4 min |
| flow | 1 | 129 s | 2.2 min |
| comparator | 3 | 3.9 s | 0.17 min |
| logic | 1 | 0.3 s | 0.00 min |
| core | 1 | 3.7 s | 0.06 min |

The planted faults rerun their rows on top of these (502 s of wall time in that run), most of it the model bench at three corners and the rf bench at tt under the replica fault. The rf and pulse runs miss the budget of 1 and 2 core-minutes a run, because the extracted core holds every finger as a device of its own (444 devices where the schematic core has 12), and each runs about three times longer than on the schematic. The whole CI run (`.ci/run` in a fresh clone with an empty HOME) took 18 min 13 s of wall time on an 8-core machine. Its user time was not measured. The bench runs alone add up to 62 minutes, so on 2 cores CI would take well over 30 minutes (an estimate, not run).

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: cell, replica, sense, bias, DAC, hold switch, comparator |
| `spice/` | lumped passives, core, lines, the top level and the logic's d_cosim wrapper |
| `rtl/` | the calibrator |
| `model/` | the real-number model |
| `flow/` | the calibrator's OpenROAD flow script, configuration and constraints |
| `layout/` | the drawn core, a Magic Tcl script |
| `crossings/` | configurations kept out of CI: the crossing corners and the R_EXT pin faults |
| `benches/` | plain ngspice decks (cell, core, comparator, pulse) and the SystemVerilog testbenches of the model and the calibrator |
| `tools/` | the rf, model, logic benches, measurements, the crossing, mismatch and model summaries, plots |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, plots |
