# cuadamp

cuadamp is a SKY130 distributed amplifier for the photodiode receiver of a time-of-flight lidar chip. It gives at least 8 dB of gain from 0.1 to 1.5 GHz into 50 ohms from a 1.71 to 1.89 V supply, over -40 to 85 C. At start-up it calibrates the transconductance of its four gain cells against an off-chip resistor, so that pulse gain holds across process, supply and temperature at the temperature and supply at which the calibration ran.

Four cascode common-source cells (nfet_01v8, 96 x 3.75 um at L = 0.15 um, about 2.5 mA each) load an artificial gate line and an artificial drain line. Each line is four constant-k sections of 3.98 nH and 1.59 pF, about 50 ohms with a cutoff near 4 GHz, matched at both ends by m-derived bisected pi half-sections at m = 0.6. The inductors, the drain choke and the port DC blocks (470 pF) are lumped models with a stated Q, placed outside the drawn core. The drawn core holds the four cells, their line MIMs and the replica pair, and is drawn in Magic from a Tcl script (`doc/core_layout.png`).

The calibration loop is an eighth-size replica pair beside the cells. A gate step of about 55 mV, centred on the cells' bias, is set by a copy of the reference current through poly resistors, and the threshold by four times as much current through four parallel strings of nine units of the same poly, so the ratio of the two is 4.5 at every corner and the threshold settles from each strobe's kickback within a few tens of ns. The threshold and step sources are long devices (L = 4 um), because their current ratio sets the loop's target. The pair's current difference is mirrored onto the R_EXT pin (1 kohm, off chip), and a StrongARM comparator compares it with the threshold. A successive-approximation calibrator sets the 6-bit bias DAC, MSB first. It searches twice, with the step swapped between the halves of the pair for the second search, and holds the mean of the two codes less split^2 / 171 codes, rounded half to even, which cancels the pair's own offset. The pair's offset cancels in the mean of 1/gm rather than of the codes, and the correction takes off the lean that a split between the searches would give. The swap also exchanges the comparator's inputs, and the calibrator reads its decision inverted in the second search, so the comparator's own offset cancels in the mean as well. The swap steers the two drain currents through a crossbar into fixed mirror diodes, so no switch sits in a diode loop. Each trial's code is up for 150 ns before its strobe, and the first trial after the swap for 250 ns. During the search the bias node `vg_cal` is kept apart from the gate line's node `vg_line` by a hold switch. The switch closes when the code is held, and `cal_done` rises four cycles later, when `vg_line` has settled.

Below about 0.5 GHz both terminations sit across the ports, so the pulse gain goes with R_T as well as gm. Both terminations are therefore trimmed against R_EXT / 20 in the same calibration, inside the four cycles in which `vg_line` settles. Each is three fixed poly sections, an always-on half-step leg and five switched legs that step in conductance. A replica at four times R_T, built of the same sections, carries five times the current put into R_EXT, and a continuous-time comparator of its own, sampled on both clock edges, keeps each of the five bits. The half-step leg sits in the terminations and not in the replica, so the search rounds.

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
  rf_in --DC block--+-- gate line: m-derived end, 4 taps, m-derived end --R_TG(trim)-- vg_line
                    |        |      |      |      |
                    |      cell1  cell2  cell3  cell4    (cascode units, vcas = 0.7 vdd)
                    |        |      |      |      |  \
                    |        |      |      |      |   dump units --> vdump
  rf_out --DC block-+-- drain line: m-derived end, 4 taps, m-derived end --R_TD(trim)-- vdd
                                                         drain choke to vdd
  att1, att0 --> decode (kit gates) --> cut6, cut12 --> unit gate switches in every cell

  IREF copy --> 1 : 5 mirror --> rext pin (R_EXT)  and  replica (4 R_T(trim)) --> trim comparator --> trim[4:0]
```

Two static pins, `att1` and `att0`, cut the gain by 6 or 12 dB for short-range returns. Each cell's cascode is split into 24-finger units of a quarter of the common-source device, four signal units on the drain line and three dump units that drain to a supply pin of their own (`vdump`). Four units are on in every step, so the common-source devices, the held code, the trim and the input match stay where the calibration left them. The step protects the stages after cuadamp; the input's own nonlinearity is the same in every step.

The project needs `signoff`, the sign-off command installed on this machine, which runs every bench at every corner and judges each figure against the specification's limits. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off.

The datasheet, with ports, start-up, calibration and the results at every corner and crossing, is `doc/datasheet.md`.

## Results

Every figure below comes from the `.ci/run` of 2026-12-24 in a fresh clone of commit 0d9b929 with an empty HOME, in which `signoff run` ended SIGNOFF PASS on the whole circuit's configuration, unless its paragraph names another run. The process corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, high R and C) and ff_hot (1.89 V, 85 C, low R and C). Every figure is taken after calibration. The RF rows are taken with vss as the ground of both RF ports and with vdd and vdump each fed through 0.1 ohm and 1 nH. Inductance between vss and the ports' ground lowers K. With 0.3 nH it falls below 1 at every corner, so vss must reach the RF ground through well under that (least K 0.98, 0.97 and 0.83 at tt, ss_cold and ff_hot with 0.3 nH, and 1.25, 1.20 and 1.27 with 0.2 nH, from the rf testbench's S-parameter deck at each corner's held code and trim with the inductance added, run outside CI on 2026-12-24 on commit a41be4f). The netlist column says what was simulated: "extracted" is the drawn core as extracted (capacitance only, with each device's fingers merged, in the whole circuit, and resistance and capacitance finger by finger in the core's own configuration) with every other block from its schematic, and "schematic" is the schematic throughout. signoff's own table marks the rf, decision and model benches' figures as schematic, because those benches are commands of the project's, but their calibration, S-parameter and block runs take the core from signoff's netlist, which holds the extracted core. "Model" is the real-number model, with its parameters from block testbenches at the same corner. Noise comes from `.noise` on the schematic core at the held code, and is an estimate, since the clocked parts are static there.

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| S21, least from 0.1 to 1.5 GHz | at least 8 dB | extracted | 10.36 dB | 10.04 dB | 10.66 dB |
| S21 at 0.8 GHz (mid-band) | within 1 dB of tt | extracted | 10.43 dB | 10.19 dB | 10.66 dB |
| S21 at 0.8 GHz over 10 mismatch samples at tt | within 1 dB of tt | extracted | 10.26 to 10.92 dB | | |
| S11, greatest in band | at most -10 dB | extracted | -14.7 dB | -14.9 dB | -14.3 dB |
| S22, greatest in band | at most -10 dB | extracted | -18.7 dB | -18.3 dB | -19.0 dB |
| Noise figure at 1 GHz | at most 6 dB | schematic | 3.78 dB | 3.12 dB | 4.24 dB |
| Rollett K, least from 10 MHz to 10 GHz | above 1 | extracted | 2.36 | 2.19 | 2.25 |
| \|delta\|, greatest from 10 MHz to 10 GHz | below 1 | extracted | 0.78 | 0.80 | 0.75 |
| S11 / S22 with the trim tied at code 0 or 31, worse of the two | at most -10 dB (project rows) | extracted | -11.6 / -13.4 dB | -10.6 / -11.7 dB | -12.7 / -16.2 dB |
| K / \|delta\| with the trim tied at code 0 or 31, worse of the two | above 1 / below 1 (project rows) | extracted | 2.24 / 0.78 | 2.15 / 0.80 | 2.08 / 0.75 |
| Noise figure at 1 GHz with the trim tied at code 0 or 31, worse of the two | at most 6 dB (project row) | schematic | 3.85 dB | 3.23 dB | 4.25 dB |
| Sensed difference across R_EXT at the held code | at least 150 mV | extracted | 253 mV | 283 mV | 224 mV |
| Headroom, V(rext) over vth at code 63, lesser swap state | at least 1.25 (project row) | extracted | 1.59 | 1.56 | 1.60 |
| `cal_fault` after calibration, rf bench and its 10 samples, pulse bench | low (project rows) | extracted | 0 | 0 | 0 |
| Both searches' codes, rf bench and its 10 samples (19 to 31), pulse bench | 1 to 62 (project rows) | extracted | 24, 24 | 26, 26 | 23, 23 |
| Trim code, rf and pulse benches (10 samples at tt: 16 to 17) | 1 to 30 (project rows) | extracted | 16 | 24 | 8 |
| Gate termination in place less R_EXT / 20 | within 1.56%, one step (project row) | extracted | -0.13% | -0.21% | +0.14% |
| The same over 10 mismatch samples at tt | within 2.5% (project row) | extracted | -1.58 to +0.40% | | |
| Pulse gain (1 ns pulse, plateau) | at least 8 dB, and within 0.5 dB of tt (project goals) | extracted | 11.80 dB | 11.88 dB | 11.68 dB |
| Supply power after calibration, full gain | at most 52 mW at tt | extracted | 23.0 mW | 19.4 mW | 27.8 mW |
| Clock cycles from reset release to `cal_done` | at most 32 | extracted | 31 | 31 | 31 |
| `vg_line` from its held value at `cal_done` | at most 1 mV (project row) | extracted | 0.05 mV | 0.02 mV | 0.07 mV |
| Largest decision error, V(rext) - vth at a strobe less the same trial held | at most 0.9 mV (project row) | extracted | 0.28 mV | 0.23 mV | 0.24 mV |
| Movement of V(rext) - vth in the 20 ns before any strobe | at most 1 mV (project row) | extracted | 0.17 mV | 0.17 mV | 0.14 mV |
| Held code, pulse bench (first search, second search) | searches at most one code apart (project row) | extracted | 24 (24, 24) | 26 (26, 26) | 23 (23, 23) |
| Comparator input offset, swap low, from its 3.4 kohm and 1 kohm sources | within 2.5 mV (project row) | schematic | -0.75 mV | -0.25 mV | -0.75 mV |
| Trim comparator's offset (10 samples at tt: -1.49 to +1.21 mV) | within 3 mV (project rows) | schematic | -0.09 mV | -0.09 mV | -0.12 mV |
| Trim copy ratio error (10 samples at tt: -0.08 to +0.14%) | within 0.5% (project rows) | schematic | 0.00% | 0.00% | 0.00% |
| Trim comparator's decision after 150 mV the other way | at most 45 ns (project row) | schematic | 27.2 ns | 28.0 ns | 24.8 ns |
| Worst trim step against the mean step, both terminations | at most 0.5 step (project row) | schematic | 0.006 | 0.001 | 0.008 |
| Step error, -6 dB / -12 dB, largest from 0.1 to 1.5 GHz | at most 0.5 dB (project rows) | extracted | 0.11 / 0.14 dB | 0.21 / 0.30 dB | 0.17 / 0.10 dB |
| S21 at 0.8 GHz at -6 dB / -12 dB (printed) | | extracted | 4.36 / -1.61 dB | 4.08 / -1.94 dB | 4.54 / -1.38 dB |
| S11 / S22 in the steps, worse of the two steps | at most -10 dB (project rows) | extracted | -14.7 / -20.3 dB | -14.9 / -19.7 dB | -14.3 / -20.8 dB |
| K / \|delta\| in the steps, worse of the two steps | above 1 / below 1 (project rows) | extracted | 9.13 / 0.78 | 10.6 / 0.80 | 7.90 / 0.75 |
| Pulse gain at -6 dB / -12 dB, 280 ns after the change | within 0.5 dB of tt (project goals) | extracted | 5.52 / -0.36 dB | 5.64 / -0.27 dB | 5.30 / -0.51 dB |
| Settling of `rf_out` to 1 mV after a change of step | at most 200 ns (project row) | extracted | 189 ns | 186 ns | 199.5 ns |
| One cell's gm at -6 dB / -12 dB over full gain, 100 MHz | -6.0 to -5.6 / -12.0 to -11.6 dB (project rows) | schematic | -5.83 / -11.83 dB | -5.82 / -11.83 dB | -5.85 / -11.84 dB |
| Largest source rise of a cell or replica device above the vss pin | at most 2 mV at tt (project row) | extracted with R | 1.82 mV | | |
| Model's mid-band S21 less the transistors' | at most 0.5 dB | model, extracted | 0.14 dB | 0.20 dB | 0.15 dB |
| The same at -6 dB / -12 dB | at most 0.5 dB (project rows) | model, extracted | 0.01 / 0.04 dB | 0.04 / 0.04 dB | 0.03 / 0.05 dB |
| Model's held code less the transistors' | at most 2 codes (project row) | model, extracted | 0 | 0 | 1 |
| Model's trim code less the transistors' | at most 2 codes (project row) | model, extracted | 0 | 0 | 0 |
| Model's mid-band S21 | at least 8 dB (project row) | model | 10.30 dB | 9.99 dB | 10.51 dB |
| Calibrator testbench, failed checks | none | model | 0 of 37,064 | | |
| Calibrator outputs unknown after reset, Icarus | none | RTL | 0 of 55 samples | | |
| Calibrator layout, routing and DRC violations | none | flow | 0 | | |
| Calibrator, worst slack at the slow corner, 5% derate | at least 0 ns | flow | 0.79 ns | | |
| Calibrator, worst slack at the fast corner, 5% derate | at least 0 ns | flow | 0.23 ns | | |
| Flatness, S21 peak to peak in band (stretch) | at most 1 dB | extracted | 0.81 dB | 1.15 dB (missed) | 0.51 dB |
| Group delay at 0.8 GHz, largest change from full gain to a step (stretch) | at most 10 ps | extracted | 8.8 ps | 9.7 ps | 10.1 ps (missed) |
| Input 1 dB compression point at 1 GHz, full / -6 dB / -12 dB (stretch) | at least -12 dBm | extracted | +0.9 / +5.0 / +7.2 dBm | | |
| Noise figure at 1 GHz, tt (stretch) | at most 5 dB | schematic | 3.78 dB | | |

The calibrator's rows run once, with no SPICE corner, and are shown under tt. The flow times the slow corner with sky130_fd_sc_hd's ss, -40 C, 1.60 V Liberty and the fast corner with its ff, 100 C, 1.95 V Liberty. The source rise is held at tt only, where its aim was set, and comes from the core's sign-off run named under Drawn core. At ff_hot the decision at code 23 lies within a fraction of a mV of the threshold, and the transistors hold 23 where the model holds 22.

The trim holds the pulse gain within 0.12 dB of tt at the corners, where the untrimmed terminations left it 0.72 dB above and 0.93 dB below (the CI run of commit e8be591). Across the corners mid-band S21 lies 0.24 dB below and 0.23 dB above tt, most of it the MIM corner on the lines' Z0, which the loop can't see (design notes). The flatness stretch row is now missed at ss_cold alone, where that MIM corner lowers mid-band S21. The ten mismatch samples of the rows are drawn and judged by CI, and none raised `cal_fault`. The sample row of the trimmed termination allows half a step for the rounding and three sigma of the mismatch between a termination and its replica (design notes, "The trimmed termination under mismatch").

In the gain steps the largest step error over the band is 0.30 dB (-12 dB at ss_cold, near 1.5 GHz), and the pulse gain in each step lies within 0.22 dB of its value at tt. A change of step settles at `rf_out` to 1 mV within 189, 186 and 199.5 ns at tt, ss_cold and ff_hot (row 200 ns), a time set by the 1 uH drain choke and the 470 pF output DC block rather than by the circuit, so the margin at ff_hot is 0.5 ns (design notes, Gain step). The group delay at 0.8 GHz moves by up to 10.1 ps between steps, 0.1 ps over the stretch aim at ff_hot. The compression bench at tt gives the input and output 1 dB compression points at 1 GHz as +0.9 and +10.1 dBm at full gain, +5.0 and +8.1 dBm at -6 dB and +7.2 and +4.3 dBm at -12 dB. The common-source devices' gain begins to expand (+0.5 dB) at -8.5, -6.5 and -7.9 dBm in, about the same input level in every step, so the step protects the stages after cuadamp and not its input.

### Drawn core

The core (four cells, their line MIMs and the replica pair) measures 302.5 by 90.8 um, 27,467 um2. It passes the kit's DRC with no error and matches its schematic in LVS (88 devices after parallel fingers are merged, and 22 ports). Its ground is a fifth-metal plane over the gate MIMs and the devices with a vss pin at each cell and at the middle, its supply a fifth-metal plane over the drain MIMs, and the replica sits between cells 2 and 3 under the same plane. Its own configuration extracts it with resistance (4.29 pF of wiring over the whole core). The core testbench biases cell 1 for 35 mS (2.49 mA at 0.755 V on the gate) and reads a gate tap of 1.586 pF and a drain tap of 1.575 pF at 1 GHz, and the source-rise testbench reads 1.82 mV as the largest rise above the vss pin (a replica finger at +30 mV). These come from `signoff run signoff/cuadamp_core.toml` in a fresh clone of commit 54a53d3 with an empty HOME on 2026-12-25, which ended SIGNOFF PASS. `doc/core_layout.png` shows it (`make layout-plot` on the same commit).

### Merged extraction

The whole circuit's benches take the drawn core from Magic's capacitance-only extraction with each device's fingers merged into one instance (`make layout`, `tools/merge_fingers.py`), which signoff simulates through the `extracted` key of `signoff/cuadamp.toml` after matching it against the schematic. A merged device is one finger with m and mult equal to the finger count, because the kit scales a device's corner threshold shift and its mismatch with the width that the instance is given. The core's own configuration still extracts it finger by finger with resistance.

The two netlists were compared once, outside CI, with the rf bench on 2026-12-23 (circuits of commit c9bb24e, benches of commits 8da8bfa to af86eee), the per-finger runs on a copy of `signoff/cuadamp.toml` without the `extracted` key.

| Run | Per-finger core | Merged core |
|---|---|---|
| tt, held code (first, second) | 24 (24, 24) | 24 (24, 24) |
| tt, mid-band S21, least S21 | 10.378, 10.275 dB | 10.378, 10.275 dB |
| tt, S11, S22 | -14.589, -18.727 dB | -14.589, -18.727 dB |
| tt, K, \|delta\|, NF | 2.4704, 0.7806, 3.7705 dB | 2.4703, 0.7806, 3.7705 dB |
| ss_cold, held code, mid-band S21 | 26, 9.8225 dB | 26, 9.8225 dB |
| 24 samples at tt (seed 1), sigma of mid-band S21 | 0.259 dB | 0.268 dB |
| 24 samples, sigma of the held code | 1.71 | 1.89 |
| 24 samples, sigma of the second search less the first | 6.94 | 5.94 |
| Wall time of one rf run, 8 cores shared by 9 to 13 runs | 430 to 500 s | 60 to 75 s |

Every figure of the nominal runs agrees, K to 1e-4. A merged device draws its mismatch once where each finger drew before, so the samples are compared by their spread, and the three sigmas agree within the scatter of a sigma over 24 samples (about 15%). A first merge that gave each device its summed width with nf fingers, as the schematics write it, held code 24 at ss_cold against 26, which the design notes explain.

### Mismatch, 100 samples

`make mc` on 2026-12-24 ran 100 fixed-seed samples (seed 1) of the rf bench at tt on the merged extracted core, on the design of commit 84158c0, before the gain step split the cascode; it was not rerun on the present design, whose 10 CI samples are in the table above. No sample raised `cal_fault`, the held code lay between 22 and 27, and the trim held 16 or 17.

| Figure | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|
| Mid-band S21 | 10.444 dB | 0.164 dB | 9.962 dB | 10.811 dB |
| Held code | 24.3 | 1.2 | 22 | 27 |
| Second search less first | 0.1 | 6.3 | -16 | 18 |
| Trim code | 16.3 | 0.5 | 16 | 17 |
| Gate termination less R_EXT / 20 | -0.48% | 0.83% | -2.32% | +0.80% |

Mean less and plus three sigma lie 0.45 dB below and 0.53 dB above the tt run (10.406 dB), inside the 1 dB of the specification and our aim of 0.6 dB, and every sample lies within 0.45 dB of tt. The held code less the nominal one has a slope of 0.0041 codes a code squared against the split squared (standard error 0.0022). Every trimmed termination lies within the 2.5% of the sample row, and the mean sits half a step low because the nominal part lies near the boundary of codes 16 and 17. On the design of commit fd019b9, before the trim, the same run gave a sigma of 0.172 dB and 0.48 and 0.55 dB, and on that of commit c9bb24e 0.255 dB and 0.74 and 0.79 dB. The design notes give the terms of the spread measured over the samples and each attempt with its run.

`make mc MC_CORNER=ss_hot_low_rc MC_SAMPLES=24 MC_DIR=build/mc_ss_hot` on 2026-12-24 (design of commit 84158c0, before the gain step, seed 1, not rerun) ran 24 samples at ss, 1.71 V, 85 C with low R and C. None raised `cal_fault`. Mid-band S21 had a mean of 10.707 dB and a sigma of 0.131 dB, from 10.476 to 11.079 dB, so every sample lies within 0.68 dB of the tt run (0.79 dB on the design of commit fd019b9 and 1.018 dB on that of commit c9bb24e). The trim held 8 or 9, with the gate termination -1.82 to +1.13% from R_EXT / 20. The least headroom of a sample was 1.29, above the 1.25 that the project row holds at the three corners. On the design of commit fd019b9 one sample of that run read 1.20. The trim draws its own mismatch, so the samples of the two designs are not the same draws, and nothing was changed for the headroom.

![Mid-band S21 over the 100 samples at tt](doc/s21_spread.png)

### Crossings

`make crossings` on 2026-12-24 (design of commit 84158c0, before the gain step, not rerun on the present design) ran the cell, comparator, rf, pulse, decision and model benches once at six crossing corners, outside CI. Every binding row holds there. The pulse gain lies within 0.35 dB of tt (11.77 dB) at every crossing, where the untrimmed design spread from 0.80 dB below to 0.78 dB above it, and the largest mid-band departure from tt (10.41 dB) is 0.36 dB below it, at ff, 85 C with high R and C.

| Crossing | Held code (first, second) | Trim code | Gate termination less R_EXT / 20 | Pulse gain | S21 mid | S21 least | S11 | S11, trim at 0 or 31 | K | NF | Headroom | Decision error | Model S21 mid (less transistors; model's code, trim code) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, R and C typical | 26 (26, 26) | 15 | +0.08% | 12.04 dB | 10.54 dB | 10.46 dB | -14.5 dB | -11.8 dB | 2.40 | 3.12 dB | 1.56 | 0.15 mV | 10.33 dB (0.21 dB; 26, 15) |
| ff, 1.71 V, 85 C, R and C typical | 30 (30, 30) | 18 | -0.56% | 11.54 dB | 10.42 dB | 10.34 dB | -14.7 dB | -11.3 dB | 2.05 | 4.21 dB | 1.42 | 0.32 mV | 10.31 dB (0.11 dB; 30, 18) |
| ss, 1.71 V, -40 C, R and C low | 26 (26, 26) | 6 | -0.49% | 12.09 dB | 10.82 dB | 10.82 dB | -14.2 dB | -13.1 dB | 2.13 | 3.18 dB | 1.57 | 0.12 mV | 10.73 dB (0.09 dB; 26, 6) |
| ss, 1.71 V, 85 C, R and C low | 30 (30, 30) | 8 | +0.25% | 11.80 dB | 10.73 dB | 10.73 dB | -14.2 dB | -12.7 dB | 2.18 | 4.42 dB | 1.45 | 0.13 mV | 10.52 dB (0.21 dB; 29, 8) |
| ff, 1.89 V, -40 C, R and C high | 16 (16, 16) | 24 | -1.27% | 11.90 dB | 10.28 dB | 10.15 dB | -15.1 dB | -10.5 dB | 2.31 | 2.95 dB | 1.75 | 0.48 mV | 10.10 dB (0.18 dB; 16, 23) |
| ff, 1.89 V, 85 C, R and C high | 23 (23, 23) | 27 | -0.73% | 11.42 dB | 10.04 dB | 9.85 dB | -15.1 dB | -10.1 dB | 2.38 | 4.12 dB | 1.56 | 0.57 mV | 9.87 dB (0.17 dB; 23, 27) |

Every crossing takes 31 cycles with `cal_fault` low, both searches end on the same code, and `vg_line` lies within 0.18 mV of its held value at `cal_done`. The trim code spans 6 to 27 of 0 to 31. Flatness is missed at two crossings (1.10 and 1.14 dB, both with high R and C) and met at the other four. The model is within 0.21 dB of the transistors' mid-band S21, within one code of their held code and within one code of their trim code. The comparator is a schematic leaf, and its offset at the crossings (swap low) is from its own bench. `doc/pulse_gain_trim.png` (`make trim-plot`) draws the pulse gain at the corners and the crossings before and after the trim.

### Real-number model

`model/cuadamp_model.sv` calibrates through the RTL calibrator and gives the gain and noise at the held code from block figures that the model bench simulates at the same corner (the design notes list them). The comparator's own offset reverses with the swap in the model as in the circuit, and the shift that the two sources' kickback leaves on V(rext) - vth does not. The model also trims its terminations: R_T follows the code from the fixed legs, the half-step leg and the step that the term and trim decks give at the same corner, with the terminations' own switches, the copy ratio and the trim comparator's offset, and it gives the low-frequency gain with one factor 2 R_T / (R_T + 50) for each termination. In the model bench of the CI run above its held code equals the transistors' at tt and ss_cold and lies one code below at ff_hot (22 against 23), its trim code equals theirs at every corner (16, 24 and 8), its gate termination is 49.94, 49.50 and 50.09 ohm, its mid-band S21 lies within 0.20 dB of theirs (within 0.05 dB in the gain steps), and its noise figure at 1 GHz is 3.61, 3.09 and 3.94 dB against 3.78, 3.12 and 4.24 dB from `.noise` at tt, ss_cold and ff_hot. In the gain steps (input `att`, coded as the pins) the model takes the signal units' share of gm and the step's drain tap from the model bench's AC run in each step.

`make model-records` on 2026-12-23, on the design of commit fd019b9, before the trim, ran the model at each corner's own block figures from that model bench run. A figure below 8 dB or a raised `cal_fault` would be marked in the last column of each corner. None was. The temperature sweep keeps each process corner's supply and R and C corner, and the model's tables are fitted between the corner's temperature and the other end of -40 to 85 C, so tt below 27 C is extrapolated.

#### Gain against R_EXT

| R_EXT (ohm) | tt code | tt S21 (dB) | tt | ss_cold code | ss_cold S21 (dB) | ss_cold | ff_hot code | ff_hot S21 (dB) | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| 900 | 30 | 11.20 | met | 32 | 10.89 | met | 29 | 11.54 | met |
| 925 | 28 | 10.90 | met | 31 | 10.75 | met | 27 | 11.26 | met |
| 950 | 27 | 10.75 | met | 29 | 10.44 | met | 25 | 10.96 | met |
| 975 | 25 | 10.43 | met | 28 | 10.28 | met | 24 | 10.80 | met |
| 1000 | 24 | 10.26 | met | 26 | 9.95 | met | 22 | 10.48 | met |
| 1025 | 23 | 10.09 | met | 25 | 9.78 | met | 21 | 10.31 | met |
| 1050 | 21 | 9.72 | met | 24 | 9.60 | met | 20 | 10.13 | met |
| 1075 | 20 | 9.53 | met | 23 | 9.42 | met | 19 | 9.95 | met |
| 1100 | 19 | 9.33 | met | 21 | 9.03 | met | 18 | 9.76 | met |

#### Gain against temperature

| Temperature (C) | tt code | tt S21 (dB) | tt | ss_cold code | ss_cold S21 (dB) | ss_cold | ff_hot code | ff_hot S21 (dB) | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| -40 | 21 | 10.45 | met | 26 | 9.95 | met | 15 | 10.67 | met |
| -20 | 22 | 10.39 | met | 27 | 9.99 | met | 16 | 10.58 | met |
| 0 | 23 | 10.35 | met | 27 | 9.86 | met | 18 | 10.70 | met |
| 27 | 24 | 10.26 | met | 28 | 9.87 | met | 19 | 10.56 | met |
| 50 | 25 | 10.22 | met | 29 | 9.90 | met | 20 | 10.49 | met |
| 70 | 26 | 10.22 | met | 30 | 9.95 | met | 21 | 10.46 | met |
| 85 | 27 | 10.26 | met | 30 | 9.88 | met | 22 | 10.48 | met |

#### Transfer

| Code | tt S21 (dB) | ss_cold S21 (dB) | ff_hot S21 (dB) |
|---|---|---|---|
| 0 | 3.24 | 2.16 | 4.34 |
| 8 | 6.55 | 5.66 | 7.39 |
| 16 | 8.69 | 7.94 | 9.37 |
| 24 | 10.26 | 9.60 | 10.80 |
| 32 | 11.48 | 10.89 | 11.93 |
| 40 | 12.46 | 11.93 | 12.84 |
| 48 | 13.28 | 12.79 | 13.60 |
| 56 | 13.97 | 13.51 | 14.25 |
| 63 | 14.49 | 14.06 | 14.75 |

#### Seeded calibrations

1000 calibrations at each corner, seed 1, with a comparator offset drawn from a normal distribution of sigma 4.54 mV about the corner's own offset, which reverses with the swap as the devices' offset does, so the two searches cancel it. The sigma is that of the offset with the swap low over 30 mismatch samples of the comparator testbench at tt, whose +/-20 mV ramp found every sample's crossing. The offset left after the two searches (the mean of the offsets with the swap low and high) has a sigma of 0.29 mV over the same samples, which is not drawn. Comparator noise is 0.5 mV rms at each decision, an estimate, because ngspice's devices are silent in transient.

| Corner | Codes | S21 mean (dB) | S21 sigma (dB) | S21 lowest (dB) | S21 highest (dB) | cal_fault | Below 8 dB |
|---|---|---|---|---|---|---|---|
| tt | 23 to 24 | 10.258 | 0.005 | 10.09 | 10.26 | 0 | 0 |
| ss_cold | 26 to 26 | 9.953 | 0.000 | 9.95 | 9.95 | 0 | 0 |
| ff_hot | 22 to 22 | 10.481 | 0.000 | 10.48 | 10.48 | 0 | 0 |

### Calibrator

The calibrator has a self-checking testbench around the model (`benches/logic_tb.sv`). It puts the comparator's flip at every code from 0 to 63 in turn by the choice of R_EXT, and checks the held code, the reset code with `cal_fault` at both rails, the 32-cycle bound with `rst_n` released at twelve phases of `clk` (one 0.5 ns before an edge, where the first flop may lose that edge), the decision at every strobe in both swap states, each trial's settling time before its strobe, the hold switch, a comparator offset of 8 mV each way cancelled by the chop, a recalibration, a reset in the middle of a search, and an open and a shorted R_EXT. For the trim it checks every trial and the edge that samples it (each at least 40 ns after its code), the rounding code for poly factors from 0.78 to 1.22 at three trim offsets, a poly factor off the range ending on a rail with `cal_fault`, the trim skipped and held at 16 after a search fault, and the windows of `trim_on` and `trim_bias`. A reset test (`benches/reset_tb.sv`) samples every output of the RTL in reset before any clock edge, through a calibration with random comparator levels, and in a second reset. The calibrator's planted faults fail the testbench on a patched copy in the CI run: the bit kept on the wrong comparator level fails 6,284 checks, and a trim on a rail that does not raise `cal_fault` fails 4 of 37,064. The first also raises `cal_fault` on the transistors (fault `cal_wrong_level_transistors`, rf bench).

The trim's bits 4, 2 and 0 are decided in rising-edge flops and bits 3 and 1 in falling-edge flops, and the trim code is built from them without gating a clock. The stock OpenROAD flow (`flow/run.sh`) places and routes the calibrator on sky130_fd_sc_hd at 10 MHz in 201 s: 491 standard cells (fill and tap cells not counted) in a core of 11,418 um2 (CI run above). Both slack figures are hold slack, since setup has more than 18 ns. The strobe and the falling-edge trim flops make half-cycle paths, and they are timed like the rest. `doc/calibrator_layout.png` shows the routed block, drawn by `tools/plot_layout.py` from that run's GDS.

`doc/calibration.png` shows `vg_cal`, `vg_line` and the code through one calibration at tt, drawn by `tools/plot_calibration.py` (as `make plot` does) from the pulse bench run at tt of `make plot` on 2026-12-24 (commit 0d9b929).

Open items are listed in `signoff/pending`, which CI prints. The flatness stretch row is missed at ss_cold and the group delay stretch row at ff_hot (10.1 ps against 10), and neither gates anything. The comparator, still a schematic leaf, needs a layout that holds its two integration nodes matched to well under 1 fF. The design notes keep each failure met with its cause and fix, among them the mid-band spread, whose largest part is the MIM corner on the lines' Z0 (about 0.6 dB each way), the flatness tilt, which the trimmed terminations reduced to the MIM corner, and the schematics' summed-width form of a multi-finger device, which gives a smaller corner threshold shift than the drawn fingers (about 0.03 dB of noise figure at ss_cold).

## Ports

| Pin | Direction | Description |
|---|---|---|
| rf_in | in | RF input, 50 ohms, AC coupled on chip |
| rf_out | out | RF output, 50 ohms, AC coupled on chip |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | ground of the part and of both RF ports, which must reach the RF ground through well under 0.3 nH (Results) |
| vdump | supply | return of the dumped cascode current in the gain steps (up to 8 mA), 1.71 to 1.89 V, on its own pin |
| att1, att0 | in | static gain step: 00 full gain, 01 -6 dB, 10 and 11 -12 dB; must be driven or tied |
| iref | in | 20 uA reference current, drawn from the pin to vss (a PMOS diode to vdd inside) |
| rext | analog | 1 kohm precision resistor to vss, off chip |
| clk | in | calibration clock, 10 MHz |
| rst_n | in | active-low reset; starts a calibration on release |
| cal_done | out | high when the code is held |
| cal_fault | out | high with cal_done when either search ended at code 0 or 63, or the trim at 0 or 31; on a search fault the reset code (26) and trim code 16 are held |
| code5 to code0 | out | held DAC code, for test |
| trim4 to trim0 | out | held termination trim code, for test |

## Operation

`rst_n` must be held low for at least 4 us after the supply is within range. While it is low the hold switch is closed at the reset code (26), and the DAC pre-charges the gate line's node, which carries 570 pF (the line's decoupling and the input DC block). At ss_cold it is within 0.2 mV of its final value 2.5 us after the supply ramp starts (pulse testbench in CI). `rst_n` asserts reset at once, and its release is taken by one flop on `clk` that the sequencer waits for, so it may be released at any time. After release the calibration takes 31 clock cycles (32 when the release falls in that flop's recovery window), and `cal_done` rises when `vg_line` is within 1 mV of its held value. Every release of `rst_n` starts a new calibration, and while `rst_n` is low the gain moves to that of the reset code until the new code is held. `doc/datasheet.md` describes start-up, calibration and `cal_fault` in full.

## Building and testing

On a fresh machine with the tools below:

    make sim     # whole circuit at tt: pulse, rf and comparator benches side by side, no mismatch samples
    make test    # what CI runs (.ci/run calls it)

`make sim` runs its three benches side by side and took 1 min 59 s of wall time (3 min 43 s of user time) on 8 cores on 2026-12-23, design of commit fd019b9.

`make test` netlists the xschem cells, draws the core, merges its extraction, compiles the calibrator, runs the project's own tests, runs `signoff run` whole on both configurations (`signoff/cuadamp.toml`, the whole circuit, and `signoff/cuadamp_core.toml`, the drawn core), prints the time of each bench run and prints `signoff/pending`. It fails when either `signoff run` fails or cannot read its configuration.

    make layout         # the drawn core and its merged extraction, under build/layout
    make crossings      # the shortest bench of each block at the six crossings, build/crossings/table.md
    make mc             # 100 fixed-seed samples of the rf bench at tt, build/mc/summary.md
                        # (MC_CORNER=ss_hot_low_rc MC_SAMPLES=24 MC_DIR=build/mc_ss_hot for a crossing)
    make pin-faults     # the pulse bench at tt with R_EXT open and shorted, build/pins/table.md
    make model-records  # the model's sweeps and 1,000 seeded calibrations, build/model/records.md
    make logic          # the calibrator's testbench and reset test in Icarus
    make flow           # the calibrator through the OpenROAD flow, under build/flow
    make plot           # doc/calibration.png
    make rf-plots       # doc/s_parameters.png and doc/noise_figure.png, from the rf bench at each corner
    make step-plot      # doc/s21_steps.png, S21 and group delay in each gain step, from the runs of make rf-plots
    make spread-plot    # doc/s21_spread.png, from the samples of make mc
    make trim-plot      # doc/pulse_gain_trim.png, pulse bench at the corners and the last make crossings
    make layout-plot    # doc/core_layout.png, needs Python with the klayout module ($PYTHON_EXE)
    make flow-plot      # doc/calibrator_layout.png, from the flow's GDS

The plots need matplotlib. The plot generators' tests draw with it, so `.ci/run` installs it with `python3 -m pip` for the `python3` on PATH, which is not Debian's interpreter, and checks the import after the install.

The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. Both configurations ended SIGNOFF PASS in the `.ci/run` of 2026-12-25 on commit 7408b38 (Bench times, below). The stretch rows that are missed gate nothing and are listed in `signoff/pending`.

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

Each ngspice run has one thread. The times are wall times of each run in the `.ci/run` of 2026-12-25 in a fresh clone of commit 7408b38 with an empty HOME (`make test` prints them), which bound core time from above. Both configurations ended SIGNOFF PASS there, and the whole `.ci/run` took 41 min of wall time (162 min of user time) on 8 cores.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| rf | 13 (3 corners, 10 mismatch samples) | 276 s | 54.1 min |
| pulse | 3 | 517 s | 23.7 min |
| decision | 3 | 434 s | 21.2 min |
| model | 3 | 331 s | 14.9 min |
| flow | 1 | 192 s | 3.2 min |
| trim | 13 (3 corners, 10 mismatch samples) | 18 s | 3.0 min |
| comparator | 3 | 31 s | 1.5 min |
| compression | 1 | 70 s | 1.2 min |
| step | 3 | 10 s | 0.5 min |
| term, cell, logic | 3, 3, 1 | 1.3 s | 0.1 min |
| core (taps) | 1 | 316 s | 5.3 min |
| rise (core with resistance) | 1 | 23 s | 0.4 min |

The whole-circuit configuration's spec took 1146 s and its eight planted faults 927 s of wall time, and the core's spec 347 s. The run is over the 30-minute aim. Its largest term is the rf bench, whose whole-circuit runs take about twice as long as in the CI run of commit e0253e0 (rf 142 s, pulse 193 s), from the gain step's seven units and switches a cell in the drawn core and two more S-parameter runs a calibration. The core testbench's gate sweep needs gmin stepping at every point, and its time moves with the extraction's node order, from 32 s in the CI run of commit 0d9b929 to 316 s in this one (design notes, Rise bench time-out).

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: cell, replica, sense, bias, DAC, hold switch, comparator, the two trimmed terminations and the trim (reference, replica, comparator) |
| `spice/` | lumped passives, core, lines, the top level and the logic's d_cosim wrapper |
| `rtl/` | the calibrator |
| `model/` | the real-number model |
| `flow/` | the calibrator's OpenROAD flow script, configuration and constraints |
| `layout/` | the drawn core, a Magic Tcl script, and the configuration that extracts it finger by finger for the merge |
| `crossings/` | configurations kept out of CI: the crossing corners and the R_EXT pin faults |
| `benches/` | plain ngspice decks (cell, core, comparator, pulse, gain-step settling, compression, termination, trim) and the SystemVerilog testbenches of the model and the calibrator |
| `tools/` | the rf, decision, model and logic benches, measurements (among them the compression points), the finger merge, the crossing, mismatch and model summaries, plots |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, plots |
