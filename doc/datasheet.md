# cuadamp datasheet

cuadamp is a distributed amplifier in SKY130 for the photodiode receiver of a time-of-flight lidar. It gives about 10 dB of gain from 0.1 to 1.5 GHz between 50 ohm ports, from a 1.8 V supply, and draws about 23 mW. Four cascode common-source cells load an artificial gate line and an artificial drain line. At start-up a successive-approximation loop sets the cells' bias so that their transconductance matches an off-chip 1 kohm resistor, which holds the gain across process, supply and temperature at the temperature and supply at which it ran. In the same calibration both line terminations are trimmed against the same resistor, which holds the pulse gain as well.

## Block diagram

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

The lines are four constant-k sections of 3.98 nH and 1.59 pF (about 50 ohms, cutoff near 4 GHz) with an m-derived bisected pi half-section (m = 0.6) at each end. The inductors, the drain choke and the port DC blocks are lumped models outside the drawn core. The drawn core holds the four cells, their line capacitors and the replica pair.

## Ports

| Pin | Direction | Description |
|---|---|---|
| rf_in | in | RF input, 50 ohms, AC coupled on chip |
| rf_out | out | RF output, 50 ohms, AC coupled on chip |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | ground of the part and of both RF ports, which must reach the RF ground through well under 0.3 nH (Results) |
| vdump | supply | return of the dumped cascode current in the gain steps, 1.71 to 1.89 V; its own pin and bond wire, not joined to vdd on the chip (up to 8 mA in the -12 dB step) |
| att1, att0 | in | static gain step, CMOS levels: 00 full gain, 01 -6 dB, 10 -12 dB, 11 -12 dB (repeats 10); no internal pull, so both must be driven or tied |
| iref | in | 20 uA reference current, drawn from the pin to vss |
| rext | analog | 1 kohm precision resistor to vss, off chip |
| clk | in | calibration clock, 10 MHz |
| rst_n | in | active-low reset; its release starts a calibration |
| cal_done | out | high when the code is held |
| cal_fault | out | high with `cal_done` when either search ended at code 0 or 63, or the trim at code 0 or 31; on a search fault the reset code (26) and the trim code 16 are held |
| code5 to code0 | out | held DAC code, for test |
| trim4 to trim0 | out | held termination trim code, for test |

## Operation

### Start-up

`rst_n` must be held low for at least 4 us after the supply is within range. While it is low the hold switch is closed at the reset code (26) and the DAC pre-charges `vg_line`, which carries the line's decoupling and the input DC block. `rst_n` is asserted asynchronously. Its release is taken by one flop on `clk`, and the sequencer holds its reset state until that flop is set, so `rst_n` may be released at any time.

### Calibration

The replica pair is an eighth of a cell. Its two halves get gate voltages about 55 mV apart, centred on the cells' bias. The step and the comparator's threshold come from copies of the same reference current through the same poly units, so their ratio is fixed at 4.5. The threshold is four parallel strings of nine units at four times the current, so it recovers from each strobe's kickback within a few tens of ns. The pair's current difference is mirrored onto R_EXT, and the comparator decides at each strobe whether V(rext) is above the threshold, that is whether gm is above target.

The calibrator searches the 6-bit DAC code MSB first, twice. The second search swaps the step between the two halves of the pair and exchanges the comparator's two inputs, and the calibrator reads the comparator's decision inverted there. The held code is the mean of the two results less split^2 / 171 codes, rounded half to even, which cancels both the pair's own offset and the comparator's. The pair's offset scales the step, so it cancels in the mean of 1/gm, and the correction takes off the lean that the mean of two split codes would have. Each trial's code is up for 1.5 clock periods before its strobe, which comes from the falling clock edge, and the swap gets one more period before the second search's first strobe. The hold switch closes on the held code, and `cal_done` rises four cycles later, when `vg_line` has settled to within 1 mV. A calibration takes 31 cycles of `clk` from the release of `rst_n`, or 32 when the release falls in the first flop's recovery window.

![vg_cal, vg_line and the code through one calibration at tt](calibration.png)

`calibration.png` is drawn by `tools/plot_calibration.py` from the pulse testbench at tt (`signoff sim signoff/cuadamp.toml pulse` in `make plot` on 2026-12-24, commit 0d9b929). The code is read at each falling clock edge. The first search tries 32, 16, 24, 28, 26 and 25 and ends at 24, the step and the comparator's inputs swap near 5.35 us, the second search ends at 24 as well, and `cal_done` rises four cycles after the hold switch closes.

### Termination trim

Both terminations are trimmed to R_EXT / 20 in the same calibration, so the pulse gain, which below about 0.5 GHz goes with both terminations, rests on R_EXT like gm. Each termination is three fixed poly sections in parallel, an always-on half-step leg and five legs switched by the trim code, which step in conductance.

| Property | Value |
|---|---|
| Code | 5 bits, `trim4` to `trim0`, a leg on for each 1 |
| Range | poly factor 0.76 to 1.25 of typical (R_T from about 66 ohm at code 0 to about 41 ohm at code 31 at tt) |
| Step | 1.3 to 1.8% of R_T over the code and the corners (0.27 to 0.35 mS) |
| Rounding | the half-step leg is in the terminations and not in the replica, so the search keeps the nearest code |
| Reference | R_EXT, through a replica at four times R_T carrying five times the current put into R_EXT, both about 0.48 V |
| Code after a search fault, or in reset | 16 |

After the second search the sense output is parked, the trim's current is steered into R_EXT and a continuous-time comparator of its own compares the replica with the rext pin. The calibrator samples it 50 ns after each trial code on both clock edges, at edges 28 to 30, inside the four cycles in which `vg_line` settles, so `cal_done` still rises at edge 31. The trim's mirror and comparator are biased from reset until edge 30 and draw about 3 mA then, and nothing after. A trim that ends at code 0 or 31 raises `cal_fault`, because the terminations' poly would then lie outside the range.

The trim code at each corner, from the `.ci/run` (Results, below), and at each crossing, from `make crossings`:

| Corner or crossing | Trim code | Gate termination less R_EXT / 20 | Pulse gain | Pulse gain, untrimmed | Source |
|---|---|---|---|---|---|
| tt | 16 | -0.13% | 11.80 dB | 11.80 dB | extracted |
| ss_cold | 24 | -0.21% | 11.88 dB | 12.52 dB | extracted |
| ff_hot | 8 | +0.14% | 11.68 dB | 10.87 dB | extracted |
| ss, 1.71 V, -40 C, R and C typical | 15 | +0.08% | 12.04 dB | 11.92 dB | extracted |
| ff, 1.71 V, 85 C, R and C typical | 18 | -0.56% | 11.54 dB | 11.74 dB | extracted |
| ss, 1.71 V, -40 C, R and C low | 6 | -0.49% | 12.09 dB | 11.03 dB | extracted |
| ss, 1.71 V, 85 C, R and C low | 8 | +0.25% | 11.80 dB | 11.00 dB | extracted |
| ff, 1.89 V, -40 C, R and C high | 24 | -1.27% | 11.90 dB | 12.58 dB | extracted |
| ff, 1.89 V, 85 C, R and C high | 27 | -0.73% | 11.42 dB | 12.30 dB | extracted |

The corners are from the `.ci/run` of 2026-12-24 on commit 0d9b929 and the crossings from `make crossings` on 2026-12-24 (design of commit 84158c0, before the gain step, outside CI, not rerun). The untrimmed figures are the records of the design of commit fd019b9 (the CI run of commit e8be591 and `make crossings`). Every pulse gain lies within 0.35 dB of tt, against 0.80 dB before the trim. The gate termination is measured in place with a test current between its two ends. Over 10 mismatch samples at tt it lies -1.58 to +0.40% from R_EXT / 20 (the `.ci/run` of 2026-12-24 on commit 0d9b929), because a termination of three or four sections differs from its replica by about 0.6% a sigma. `make pin-faults` (2026-12-24, design of commit 84158c0) holds the trim at 16 with R_EXT open or shorted.

![pulse gain over the corners and crossings before and after the trim](pulse_gain_trim.png)

`pulse_gain_trim.png` is drawn by `tools/plot_trim.py` (`make trim-plot`) from the pulse testbench at the corners and the last `make crossings`, on the design of commit 84158c0 before the gain step (not redrawn), against the untrimmed design's records (the corners from the CI run of commit e8be591, the crossings from `make crossings` on commit fd019b9). The numbers beside the points are the trim codes.

### Gain step

`att1` and `att0` cut the gain by 6 or 12 dB (nominal) for short-range returns, without touching the calibration. Each cell's cascode is split into 24-finger units of a quarter of the common-source device: four signal units, whose drains are on the drain line, and three dump units, whose drains go to `vdump`. Four are on at full gain (all signal units), and in the steps two signal units and the dump pair (-6 dB) or one signal unit, the dump pair and the third dump unit (-12 dB). Each unit's gate reaches the cell's cascode bias through its own PMOS switch and is held at vss by an NMOS when off. Kit gates decode the pins. The common-source devices, the gate line, the terminations and the replica pair keep their bias in every step, so the held code, the trim code and the input match are the same in every step, and a change of step needs no recalibration.

The dump pair is drawn with 45 fingers instead of 48, so that the steps come out near their nominal values once the signal units' output conductance is counted (-5.75 dB and -11.76 dB from the sizes alone). The dumped current must return through its own pin. Returned through `vdd`, which the drain termination shares, it reached the output and read the -12 dB step about 1 dB short near 0.5 GHz.

After a change of step the cells' DC current in the drain line changes by up to three quarters, and the drain choke (1 uH) with the output DC block (470 pF) sets how fast `rf_out` returns to its baseline. The step protects the stages after cuadamp. It lowers the output's swing, but the common-source devices see the same input in every step, and their own nonlinearity begins at the same input level in every step (compression table, below).

### Recalibration

Every release of `rst_n` starts a new calibration. While `rst_n` is low the gain moves to that of the reset code, and it returns to a calibrated value when the new code is held.

The held code does not follow a later change of temperature or supply. A part calibrated at ff_hot and then cooled to -40 C at 1.89 V holds mid-band S21 more than 1 dB above typical, so `rst_n` is pulsed again once the die temperature has moved.

| Calibrated at | Held code, trim | Then at | Mid-band S21 less that calibrated at tt (10.43 dB) |
|---|---|---|---|
| ff_hot | 23, 8 | ff, 1.89 V, -40 C, low R and C | +1.77 dB |
| ss_cold | 26, 24 | ss, 1.71 V, 85 C, high R and C | -1.02 dB |
| tt | 24, 16 | tt, 1.80 V, 85 C / -40 C | -0.54 / +0.41 dB |

These come from the rf testbench's S-parameter deck on the extracted core with each corner's held code and trim tied and only the temperature changed, run outside CI on 2026-12-24 on commit a41be4f. The least S21 from 0.1 to 1.5 GHz stays above 9.2 dB and K above 1.4 in every case.

### cal_fault

`cal_fault` rises with `cal_done` when either search ended at code 0 or 63, so the loop could not reach its target. An open R_EXT pin drives both searches to 0, and a shorted one to 63. The calibrator then holds the reset code (26) and skips the trim, which holds code 16, so the part still amplifies near its typical gain at typical power, but its gain is not calibrated. `cal_fault` also rises when the trim ends at code 0 or 31.

| R_EXT pin | Held code | Trim code | `cal_fault` | Power | Pulse gain | Source |
|---|---|---|---|---|---|---|
| open (1 Gohm left on the pin) | 26 | 16 | 1 | 23.6 mW | 12.11 dB | extracted |
| shorted (0.1 ohm) | 26 | 16 | 1 | 24.0 mW | 12.10 dB | extracted |

These come from `make pin-faults` on 2026-12-24 (commit 0d9b929), the pulse testbench at tt with the board resistor open and shorted. Both searches end on a rail (0 with the pin open, 63 with it shorted), the trim is skipped and holds code 16, and the calibration still takes 31 cycles.

## Results

Every figure is taken after calibration, at the corners tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high R and C) and ff_hot (ff, 1.89 V, 85 C, low R and C). The source column says what was simulated. "Extracted" is the drawn core as extracted (capacitance only) with every other block from its schematic, "schematic" is the schematic throughout, and "model" is the real-number model with its parameters from block testbenches at the same corner. The noise figure comes from `.noise` on the schematic core at the held code. ngspice has no periodic noise analysis and its devices are silent in transient, so with the clocked parts present the noise figure is an estimate.

The figures below come from the `.ci/run` of 2026-12-24 on commit 0d9b929, in which `signoff run signoff/cuadamp.toml` ended SIGNOFF PASS.

The RF rows are taken with vss as the ground of both RF ports and with vdd and vdump each fed through 0.1 ohm and 1 nH. Inductance between vss and the ports' ground lowers K. With 0.3 nH it falls below 1 at every corner, so vss must reach the RF ground through well under that (least K 0.98, 0.97 and 0.83 at tt, ss_cold and ff_hot with 0.3 nH, and 1.25, 1.20 and 1.27 with 0.2 nH, from the rf testbench's S-parameter deck at each corner's held code and trim with the inductance added, run outside CI on 2026-12-24 on commit a41be4f).

| Parameter | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| S21, least from 0.1 to 1.5 GHz | at least 8 dB | extracted | 10.36 dB | 10.04 dB | 10.66 dB |
| S21 at 0.8 GHz (mid-band) | within 1 dB of tt | extracted | 10.43 dB | 10.19 dB | 10.66 dB |
| S11, greatest from 0.1 to 1.5 GHz | at most -10 dB | extracted | -14.7 dB | -14.9 dB | -14.3 dB |
| S22, greatest from 0.1 to 1.5 GHz | at most -10 dB | extracted | -18.7 dB | -18.3 dB | -19.0 dB |
| S11 and S22 with the trim at code 0 or 31 | at most -10 dB | extracted | -11.6, -13.4 dB | -10.6, -11.7 dB | -12.7, -16.2 dB |
| Noise figure at 1 GHz | at most 6 dB | schematic | 3.78 dB | 3.12 dB | 4.24 dB |
| Rollett K, least from 10 MHz to 10 GHz | above 1 | extracted | 2.36 | 2.19 | 2.25 |
| Rollett K with the trim at code 0 or 31 | above 1 | extracted | 2.24 | 2.15 | 2.08 |
| Sensed difference across R_EXT at the held code | at least 150 mV | extracted | 253 mV | 283 mV | 224 mV |
| Calibration headroom (gm at code 63 over target) | at least 1.25 | extracted | 1.59 | 1.56 | 1.60 |
| `cal_fault` after calibration | low | extracted | 0 | 0 | 0 |
| Trim code | 1 to 30 | extracted | 16 | 24 | 8 |
| Gate termination less R_EXT / 20 | within 1.56% | extracted | -0.13% | -0.21% | +0.14% |
| Pulse gain, 1 ns pulse | at least 8 dB, within 0.5 dB of tt | extracted | 11.80 dB | 11.88 dB | 11.68 dB |
| Supply power after calibration, full gain | at most 52 mW at tt | extracted | 23.0 mW | 19.4 mW | 27.8 mW |
| Clock cycles from reset release to `cal_done` | at most 32 | extracted | 31 | 31 | 31 |
| `vg_line` from its held value at `cal_done` | at most 1 mV | extracted | 0.05 mV | 0.02 mV | 0.07 mV |
| Largest decision error at a strobe | at most 0.9 mV | extracted | 0.28 mV | 0.23 mV | 0.24 mV |
| Movement of V(rext) - vth in the 20 ns before a strobe | at most 1 mV | extracted | 0.17 mV | 0.17 mV | 0.14 mV |
| Held code (first search, second search) | searches within one code, off both rails | extracted | 24 (24, 24) | 26 (26, 26) | 23 (23, 23) |
| Comparator input offset, swap low | within 2.5 mV | schematic | -0.75 mV | -0.25 mV | -0.75 mV |
| Trim comparator's offset | within 3 mV | schematic | -0.09 mV | -0.09 mV | -0.12 mV |
| Trim comparator's decision after 150 mV the other way | at most 45 ns | schematic | 27.2 ns | 28.0 ns | 24.8 ns |
| Flatness, S21 peak to peak from 0.1 to 1.5 GHz (stretch) | at most 1 dB | extracted | 0.81 dB | 1.15 dB (missed) | 0.51 dB |
| Mid-band S21, model | at least 8 dB | model | 10.30 dB | 9.99 dB | 10.51 dB |
| Mid-band S21, model less transistors | at most 0.5 dB | model, extracted | 0.14 dB | 0.20 dB | 0.15 dB |
| Trim code, model less transistors | at most 2 codes | model, extracted | 0 | 0 | 0 |

Mid-band S21 lies 0.24 dB below tt at ss_cold and 0.23 dB above it at ff_hot. The pulse gain lies within 0.12 dB of tt, where the untrimmed terminations left it 0.72 dB above and 0.93 dB below. The flatness stretch row is missed at ss_cold alone, where the MIM corner lowers mid-band S21 through the lines' Z0. Over 10 mismatch samples at tt the trim code is 16 or 17, the gate termination lies -1.58 to +0.40% from R_EXT / 20 (row 2.5%), the trim comparator's offset is -1.49 to +1.21 mV and mid-band S21 is 10.26 to 10.92 dB. The decision error is each decision's V(rext) - vth less that of the same trial held for six more strobes at the same cadence. The comparator's offset that is left after the two searches is the kickback settling differently on its two sources, which the input exchange does not reverse. It is a fifth of a code or less.

### Gain step

The same CI run gives the step's figures. The step error is the S21 step less its nominal 6 or 12 dB, the largest from 0.1 to 1.5 GHz. The pulse gain in a step is taken 280 ns after the change of step, and the settling time after a change at the code and trim that the calibration holds at tt (step bench).

| Parameter | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Step error at -6 dB | at most 0.5 dB | extracted | 0.11 dB | 0.21 dB | 0.17 dB |
| Step error at -12 dB | at most 0.5 dB | extracted | 0.14 dB | 0.30 dB | 0.10 dB |
| S21 at 0.8 GHz, full gain / -6 dB / -12 dB | | extracted | 10.43 / 4.36 / -1.61 dB | 10.19 / 4.08 / -1.94 dB | 10.66 / 4.54 / -1.38 dB |
| S11 at -6 dB / -12 dB, greatest in band | at most -10 dB | extracted | -14.7 / -14.7 dB | -14.9 / -14.9 dB | -14.3 / -14.3 dB |
| S22 at -6 dB / -12 dB, greatest in band | at most -10 dB | extracted | -21.4 / -20.3 dB | -20.3 / -19.7 dB | -22.2 / -20.8 dB |
| Rollett K at -6 dB / -12 dB, least from 10 MHz to 10 GHz | above 1 | extracted | 9.13 / 23.0 | 10.6 / 27.6 | 7.90 / 19.6 |
| \|delta\| at -6 dB / -12 dB, greatest from 10 MHz to 10 GHz | below 1 | extracted | 0.78 / 0.78 | 0.80 / 0.80 | 0.75 / 0.75 |
| Pulse gain at -6 dB | within 0.5 dB of tt | extracted | 5.52 dB | 5.64 dB | 5.30 dB |
| Pulse gain at -12 dB | within 0.5 dB of tt | extracted | -0.36 dB | -0.27 dB | -0.51 dB |
| Settling of `rf_out` to 1 mV after a change of step | at most 200 ns | extracted | 189 ns | 186 ns | 199.5 ns |
| Group delay at 0.8 GHz, full gain / -6 dB / -12 dB | | extracted | 396 / 393 / 388 ps | 413 / 410 / 403 ps | 377 / 373 / 367 ps |
| Group delay, largest change from full gain to a step (stretch) | at most 10 ps | extracted | 8.8 ps | 9.7 ps | 10.1 ps (missed) |
| Group delay, spread from 0.1 to 1.5 GHz at full gain | | extracted | 46 ps | 47 ps | 65 ps |
| One cell's gm at -6 dB / -12 dB over full gain, 100 MHz | -6.0 to -5.6 / -12.0 to -11.6 dB | schematic | -5.83 / -11.83 dB | -5.82 / -11.83 dB | -5.85 / -11.84 dB |
| Mid-band S21 at -6 dB / -12 dB, model less transistors | at most 0.5 dB | model, extracted | 0.01 / 0.04 dB | 0.04 / 0.04 dB | 0.03 / 0.05 dB |

The settling time is set by the board's drain choke (1 uH) and the output DC block (470 pF), which ring at 3.7 MHz and decay with about 42 ns after the drain line's DC current changes by up to three quarters, so a part with a smaller choke settles sooner. The margin at ff_hot is 0.5 ns. The held code and the trim code are the same in every step: a calibration with `att1` high holds the same codes as one at full gain (design notes). Power rises by nothing in the steps, since four units are on in every step, but the dumped current (up to 8 mA) flows from `vdump` instead of through the drain choke.

The compression bench at tt steps a 1 GHz tone from -30 to +10 dBm of available power at `rf_in`, on the extracted core with code 23 and trim 16 tied.

| Step | Gain at 1 GHz | Input 1 dB compression | Output 1 dB compression | Input where the gain has risen 0.5 dB |
|---|---|---|---|---|
| full gain | 10.20 dB | +0.9 dBm | +10.1 dBm | -8.5 dBm |
| -6 dB | 4.15 dB | +5.0 dBm | +8.1 dBm | -6.5 dBm |
| -12 dB | -1.85 dB | +7.2 dBm | +4.3 dBm | -7.9 dBm |

At full gain the drain swing compresses first, so the input compression point rises in the steps. The common-source devices' own square law makes the gain expand before it compresses, and that begins at about the same input level in every step. The step therefore protects the stages after cuadamp, whose drive falls by 6 or 12 dB, and not cuadamp's input.

![S21 and group delay in each gain step at the three corners](s21_steps.png)

`s21_steps.png` is drawn by `tools/plot_steps.py` (`make step-plot`) from the rf bench runs of `make rf-plots` on 2026-12-24 (commit 0d9b929).

### Crossings

`make crossings` on 2026-12-24 (design of commit 84158c0, before the gain step, outside CI, not rerun since) ran the cell, rf, pulse, decision, comparator and model testbenches once at six crossings of process, supply, temperature and the R and C corner. The RF and pulse figures are on the extracted core, noise on the schematic core, and the last column is the model.

| Crossing | Held code (first, second) | Trim code | S21 mid | S21 least | S11 | S22 | NF | Headroom | Pulse gain | Decision error | Model S21 mid (less transistors) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss, 1.71 V, -40 C, R and C typical | 26 (26, 26) | 15 | 10.54 dB | 10.46 dB | -14.5 dB | -18.5 dB | 3.12 dB | 1.56 | 12.04 dB | 0.15 mV | 10.33 dB (0.21 dB) |
| ff, 1.71 V, 85 C, R and C typical | 30 (30, 30) | 18 | 10.42 dB | 10.34 dB | -14.7 dB | -19.6 dB | 4.21 dB | 1.42 | 11.54 dB | 0.32 mV | 10.31 dB (0.11 dB) |
| ss, 1.71 V, -40 C, R and C low | 26 (26, 26) | 6 | 10.82 dB | 10.82 dB | -14.2 dB | -18.4 dB | 3.18 dB | 1.57 | 12.09 dB | 0.12 mV | 10.73 dB (0.09 dB) |
| ss, 1.71 V, 85 C, R and C low | 30 (30, 30) | 8 | 10.73 dB | 10.73 dB | -14.2 dB | -18.4 dB | 4.42 dB | 1.45 | 11.80 dB | 0.13 mV | 10.52 dB (0.21 dB) |
| ff, 1.89 V, -40 C, R and C high | 16 (16, 16) | 24 | 10.28 dB | 10.15 dB | -15.1 dB | -18.8 dB | 2.95 dB | 1.75 | 11.90 dB | 0.48 mV | 10.10 dB (0.18 dB) |
| ff, 1.89 V, 85 C, R and C high | 23 (23, 23) | 27 | 10.04 dB | 9.85 dB | -15.1 dB | -18.9 dB | 4.12 dB | 1.56 | 11.42 dB | 0.57 mV | 9.87 dB (0.17 dB) |

Every binding row holds at every crossing. Each calibration takes 31 cycles with `cal_fault` low, both searches end on the same code, the largest decision error is 0.57 mV, `vg_line` lies within 0.18 mV of its held value at `cal_done`, and the pulse gain lies within 0.35 dB of tt. S11 with the trim tied at code 0 or 31 is -10.1 dB at worst (ff, 85 C, high R and C, at code 0). Flatness is missed at the two crossings with high R and C (1.10 and 1.14 dB). The trim codes at the crossings are in the trim's table (Termination trim, above).

### Mismatch

`make mc` on 2026-12-24 ran 100 fixed-seed mismatch samples (seed 1) of the rf testbench at tt on the extracted core, on the design of commit 84158c0, before the gain step split the cascode; it was not rerun on the present design, whose 10 samples in CI gave mid-band S21 from 10.26 to 10.92 dB. No sample raised `cal_fault`.

| Figure | Source | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|---|
| Mid-band S21 | extracted | 10.444 dB | 0.164 dB | 9.962 dB | 10.811 dB |
| Held code | extracted | 24.3 | 1.2 | 22 | 27 |
| Second search less first | extracted | 0.1 | 6.3 | -16 | 18 |
| Trim code | extracted | 16.3 | 0.5 | 16 | 17 |
| Gate termination less R_EXT / 20 | extracted | -0.48% | 0.83% | -2.32% | +0.80% |

The mean less and plus three sigma lie 0.45 dB below and 0.53 dB above the tt run (10.406 dB), inside the 1 dB of mid-band spread. The split between the two searches is the replica pair's own offset, which the swap reverses so that the held code cancels it. Of what is left, the replica against the cells is the largest term (design notes). The trimmed termination's spread is the mismatch between a termination and its replica with the trim's rounding.

At ss, 1.71 V, 85 C with low R and C, 24 samples (`make mc MC_CORNER=ss_hot_low_rc MC_SAMPLES=24` on 2026-12-24, seed 1, design of commit 84158c0, before the gain step, not rerun) raised no `cal_fault`. Mid-band S21 had a mean of 10.707 dB and a sigma of 0.131 dB, from 10.476 to 11.079 dB, so every sample lay within 0.68 dB of the tt run. The trim held 8 or 9, and the least headroom of a sample was 1.29.

![Mid-band S21 over the mismatch samples at tt](s21_spread.png)

`s21_spread.png` is drawn by `tools/plot_spread.py` from the 100 samples of `make mc` on 2026-12-24 (`make spread-plot`), on the design before the gain step.

### Frequency response

![S21, S11 and S22 at the three corners](s_parameters.png)

![Noise figure at the three corners, from .noise](noise_figure.png)

Both are drawn by `tools/plot_rf.py` (as `make rf-plots` does) from the rf testbench runs at the three corners in `make rf-plots` on 2026-12-24 (commit 0d9b929), with the trim at its held code. The noise figure rises below 0.5 GHz, where the gate termination's noise is no longer cancelled along the line.

## Model

The real-number model (`model/cuadamp_model.sv`) runs the RTL calibrator against a comparator, a sense pin and a replica pair whose figures come from block testbenches at the same corner. It computes the cells' gm at the held code and temperature, each line's Z0 = sqrt(L/C), cutoff 1/(pi sqrt(LC)) and loss per section from the inductor's series R and the tap's conductance, and S21 = (gm / 2) sqrt(Zg Zd) times the sum of the losses along each cell's path, which is n gm Z0 / 2 for a lossless line. The noise factor follows Aitchison's form for n cells at the die's temperature, with gamma from `.noise` of one cell.

| Figure | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Held code, model (transistors) | model, extracted | 24 (24) | 26 (26) | 22 (23) |
| Trim code, model (transistors) | model, extracted | 16 (16) | 24 (24) | 8 (8) |
| Gate termination, model | model | 49.94 ohm | 49.50 ohm | 50.09 ohm |
| Low-frequency S21, model | model | 11.10 dB | 11.11 dB | 10.96 dB |
| Mid-band S21, model (transistors) | model, extracted | 10.30 (10.43) dB | 9.99 (10.19) dB | 10.51 (10.66) dB |
| Mid-band S21 at -6 dB, model (transistors) | model, extracted | 4.37 (4.36) dB | 4.03 (4.08) dB | 4.58 (4.54) dB |
| Mid-band S21 at -12 dB, model (transistors) | model, extracted | -1.65 (-1.61) dB | -1.98 (-1.94) dB | -1.43 (-1.38) dB |
| Noise figure at 1 GHz, model (`.noise`) | model, schematic | 3.61 (3.78) dB | 3.09 (3.12) dB | 3.94 (4.24) dB |
| Cell gm at the held code | model | 35.9 mS | 36.2 mS | 35.2 mS |

These come from the model bench at the three corners in the `.ci/run` of 2026-12-24 on commit 0d9b929, except the cell gm, which is from `make model-records` on 2026-12-23 (design of commit fd019b9, before the trim, whose cells are the same). The low-frequency S21 is the model's n gm Z0 / 2 with one factor 2 R_T / (R_T + 50) for each termination and no line loss. It lies 0.70 to 0.78 dB below the pulse bench's plateau (11.80, 11.88 and 11.68 dB), a difference that was not traced, and no row judges it. It moves by 0.14 dB over the corners, as the pulse gain does by 0.20 dB. In a step the model takes the signal units' share of gm and the step's drain tap from the model bench's AC run in that step. At ff_hot the transistors' decision at code 23 lies within a fraction of a mV of the threshold, and they hold 23 where the model holds 22. The model takes the comparator's offset in both swap states from the comparator testbench at the same corner. Half their difference is the devices' own offset, which the model reverses with the swap, and their mean is the shift from the sources' kickback (-1.25 to -1.9 mV), which it does not. The shift is -0.75 to -0.25 mV with the four-string threshold.

Records too long for CI use the model (`make model-records` on 2026-12-23, design of commit fd019b9, before the trim, from the block figures of that model bench run, not rerun on the trimmed design):

- Between 0.9 and 1.1 kohm of R_EXT, mid-band S21 goes from 11.20 to 9.33 dB at tt, from 10.89 to 9.03 dB at ss_cold and from 11.54 to 9.76 dB at ff_hot. The loop sets gm to the inverse of R_EXT, so a 1% resistor holds the gain to about 0.1 dB.
- From -40 to 85 C, with each process corner's own supply and R and C corner, mid-band S21 stays within 10.22 to 10.45 dB at tt, 9.86 to 9.99 dB at ss_cold and 10.46 to 10.70 dB at ff_hot, with the held code moving from 21 to 27, 26 to 30 and 15 to 22.
- The calibration's transfer runs from 3.24 dB at code 0 to 14.49 dB at code 63 at tt, about 0.18 dB a code near the held code.
- In 1,000 seeded calibrations at each corner, with a comparator offset of 4.54 mV sigma that reverses with the swap and 0.5 mV rms of noise at each decision, the held code stays within one code of the nominal one, and mid-band S21 has a sigma of at most 0.005 dB and lies from 9.95 to 10.48 dB over all three corners. No calibration raised `cal_fault`, and none fell below 8 dB.

The offset sigma is that of the comparator testbench with the swap low over 30 mismatch samples at tt, all inside its 20 mV ramp. What the two searches leave of it has a sigma of 0.29 mV over the same samples. The noise is an estimate, because ngspice's devices are silent in transient.

## Calibrator

`cuadamp_cal` is a successive-approximation sequencer. One flop takes the release of `rst_n`, and the sequencer holds its reset state until that flop is set. Its self-checking testbench around the model puts the comparator's flip at every code in turn, and checks the held code, the reset code with `cal_fault` at both rails, the 32-cycle bound at twelve release phases, the decision and the settling time of every trial in both swap states, a recalibration, a reset in mid-search and an open and a shorted R_EXT. For the trim it checks every trial and the clock edge that samples it, the rounding code over poly factors of 0.78 to 1.22, a trim that ends on a rail, and the trim skipped after a search fault (37,064 checks, none failed). The trim's bits 4, 2 and 0 are decided in rising-edge flops and bits 3 and 1 in falling-edge flops. A reset test in Icarus finds no unknown output in 55 samples, in reset, before the first clock edge or after it.

The stock OpenROAD flow places and routes it on sky130_fd_sc_hd at 10 MHz, with slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty corners and a 5% derate.

| Figure | Value |
|---|---|
| Standard cells, without fill and tap cells | 491 |
| Core area | 11,418 um2 |
| Die area | 12,615 um2 |
| Routing and DRC violations | 0 |
| Worst slack, slow corner | 0.79 ns (hold) |
| Worst slack, fast corner | 0.23 ns (hold) |

These come from the `.ci/run` of 2026-12-24 on commit 0d9b929.

![The routed calibrator](calibrator_layout.png)

`calibrator_layout.png` is drawn by `tools/plot_layout.py` from the GDS of that run (as `make flow-plot` does).

## Layout

The drawn core (four cells, their line MIMs and the replica pair) measures 302.5 by 90.8 um (27,467 um2). It passes the kit's DRC and matches its schematic in LVS, with 88 devices after parallel fingers are merged and 22 ports. Its ground is a fifth-metal plane over the gate MIMs and the devices, with a vss pin at each cell and at the middle, and its supply a fifth-metal plane over the drain MIMs. The replica pair sits between cells 2 and 3 under the same ground plane. Extracted with resistance, no cell or replica source rises more than 1.82 mV above the vss pin at the calibrated bias at tt, and the gate and drain taps read 1.586 and 1.575 pF at 1 GHz. These come from `signoff run signoff/cuadamp_core.toml` in a fresh clone of commit 54a53d3 with an empty HOME on 2026-12-25, which ended SIGNOFF PASS.

![The drawn core](core_layout.png)

`core_layout.png` is drawn by `tools/plot_layout.py` from the core's GDS (`make layout-plot` on 2026-12-25, commit 54a53d3).
