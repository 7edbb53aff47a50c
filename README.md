# cuadamp

cuadamp is a SKY130 distributed amplifier for the photodiode receiver of a time-of-flight lidar chip. It gives at least 8 dB of flat gain from 0.1 to 1.5 GHz into 50 ohms from a 1.71 to 1.89 V supply, over -40 to 85 C. At start-up it calibrates the transconductance of its four gain cells against an off-chip resistor, so that pulse gain holds across process and temperature.

Four cascode common-source cells (nfet_01v8, 48 x 3.75 um at L = 0.15 um) load an artificial gate line and an artificial drain line. Each line is four constant-k sections of 3.98 nH and 1.59 pF, about 50 ohms with a cutoff near 4 GHz, matched at both ends by m-derived bisected pi half-sections at m = 0.6. The inductors, the drain choke and the port DC blocks are lumped models with a stated Q, placed outside the drawn core.

The calibration loop is an eighth-size replica pair beside the cells. A 60 mV gate step, centred on the cells' bias, is set by the reference current. The pair's current difference is mirrored onto the R_EXT pin (1 kohm, off chip), and a StrongARM comparator compares it with a threshold drawn from the same reference. A successive-approximation calibrator sets the 6-bit bias DAC, MSB first. It searches twice, with the step and the sense mirror swapped for the second search, and holds the mean code, which cancels the replica pair's own offset. During the search the bias node `vg_cal` is kept apart from the gate line's node `vg_line` by a hold switch, and the switch closes when the code is held.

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
                    |      cell1  cell2  cell3  cell4    (cascode, vcas = 2/3 vdd)
                    |        |      |      |      |
  rf_out --DC block-+-- drain line: m-derived end, 4 taps, m-derived end --R_TD-- vdd
                                                         drain choke to vdd
```

## Results

Every figure below is from the schematic (no layout is drawn yet), taken after calibration, and was made by the run of `signoff run signoff/cuadamp.toml` in CI (`make test`) on 2026-12-22. The process corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, high R and C) and ff_hot (1.89 V, 85 C, low R and C). Noise figure comes from `.noise` with the calibrator static at the held code.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| S21, least from 0.1 to 1.5 GHz | at least 8 dB | 10.10 dB | 9.18 dB | 9.49 dB |
| S21 at 0.8 GHz (mid-band) | within 1 dB of tt | 10.17 dB | 9.34 dB | 10.47 dB |
| S11, greatest in band | at most -10 dB | -15.5 dB | -14.4 dB | -16.4 dB |
| S22, greatest in band | at most -10 dB | -18.9 dB | -16.4 dB | -19.4 dB |
| Noise figure at 1 GHz | at most 6 dB | 4.15 dB | 3.61 dB | 4.59 dB |
| Rollett K, least from 10 MHz to 10 GHz | above 1 | 7.49 | 11.09 | 5.30 |
| \|delta\|, greatest from 10 MHz to 10 GHz | below 1 | 0.78 | 0.81 | 0.75 |
| Sensed difference across R_EXT at the held code | at least 150 mV | 259 mV | 269 mV | 232 mV |
| Pulse gain (1 ns pulse, plateau) | at least 8 dB | 11.24 dB | 9.89 dB | 10.25 dB |
| Supply power after calibration | at most 52 mW at tt | 26.0 mW | 15.0 mW | 30.0 mW |
| Clock cycles from reset release to a held code | at most 32 | 28 | 28 | 28 |
| Held code (first search, second search) | inside 1 to 62 | 28 (28, 28) | 25 (27, 23) | 30 (30, 30) |
| Comparator input offset, from 13.1 kohm and 1 kohm sources | within 2.5 mV | -1.25 mV | -1.00 mV | -1.75 mV |
| Flatness, S21 peak to peak in band (stretch) | at most 1 dB | 0.76 dB | 2.30 dB (missed) | 1.29 dB (missed) |
| Noise figure at 1 GHz, tt (stretch) | at most 5 dB | 4.15 dB | | |

Mid-band S21 over the ten fixed-seed mismatch samples at tt, comparator offset included, lies from 9.45 to 10.61 dB (0.72 dB below and 0.44 dB above tt). The held codes lie from 25 to 34, while the two searches alone range from 18 to 46 and from 17 to 41, which is the replica offset that the swap cancels. Across the corners mid-band S21 lies 0.84 dB below and 0.30 dB above tt.

The cell bench biases one cell for 35 mS at tt (0.831 V on the gate, 3.23 mA) and gives a gate tap of 1.588 pF and a drain tap of 1.588 pF, cell and MIM together.

`doc/calibration.png` shows `vg_cal` and `vg_line` through one calibration at tt, from the pulse bench (`make plot`).

Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints. They include the real-number model, the calibrator's own bench and flow, the drawn and extracted core, the crossings, the datasheet, the planted faults and the flatness stretch row above.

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
| cal_fault | out | high with cal_done when either search ended at code 0 or 63 |
| code5 to code0 | out | held DAC code, for test |

## Operation

`rst_n` must be held low for at least 4 us after the supply is within range. The gate line's node carries 1.1 nF (the line's decoupling and the input DC block), and the DAC charges it from zero at about 0.27 V/us through the closed hold switch, so a shorter reset starts the search before the bias has settled. After release the calibration takes 28 clock cycles. Every release of `rst_n` starts a new calibration. While `rst_n` is low the hold switch is closed at the reset code (32), so a recalibration moves the gain until the new code is held. Note that `rst_n` is not synchronised on chip and must be released away from a rising clock edge.

## Building and testing

On a fresh machine with the tools below:

    make sim     # whole circuit at tt: pulse, rf and comparator benches, figures printed
    make test    # what CI runs (.ci/run calls it)

`make test` netlists the xschem cells, compiles the calibrator, runs the project's own tests, runs `signoff run signoff/cuadamp.toml` whole, prints the time of each bench run and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR. `make plot` redraws `doc/calibration.png` and needs matplotlib (`python3 -m pip install matplotlib`), which nothing else uses.

The last line of `signoff run` gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is where cuadamp stands now.

### Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: corners, mismatch, limits and the lock |
| ngspice 45, with d_cosim and the Icarus shim (ivlng.so) | every bench, with the calibrator in the loop |
| Icarus Verilog | compiles `rtl/cuadamp_cal.sv` for d_cosim |
| xschem | netlists the leaf cells |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | devices, models and sky130_fd_sc_hd cells |
| Python 3, GNU make | measurements, the rf bench and the build |

### Bench times

Each ngspice run has one thread. The times are wall times of each run in the CI log of 2026-12-22 (`make test` prints them), which bound core time from above. The budget is 1 core-minute an `rf` run and 2 a `pulse` run.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| rf | 13 (3 corners, 10 mismatch samples) | 53 s | 10.4 min |
| pulse | 3 | 79 s | 3.7 min |
| comparator | 3 | 4.0 s | 0.19 min |
| cell | 1 | 0.2 s | 0.00 min |

The whole CI run (`.ci/run` in a fresh clone with an empty HOME) took 2 min 12 s of wall time and 14.0 core-minutes of user time on an 8-core machine, which would be about 7 minutes on 2 cores (an estimate, not run).

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: cell, replica, sense, bias, DAC, hold switch, comparator |
| `spice/` | lumped passives, core, lines, the top level and the logic's d_cosim wrapper |
| `rtl/` | the calibrator |
| `benches/` | plain ngspice decks: cell, comparator, pulse |
| `tools/` | the rf bench, measurements and plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots |
