# Design notes

Each note is a failure that we met, with its cause and the fix. Figures are from `signoff sim` of one bench at one corner unless a note names another run. The crossing corners are those of `crossings/cuadamp_crossings.toml`.

## DAC range off centre

At code 32 the cells drew 2.93 mA at tt against 3.23 mA for 35 mS, so the search ended far from midscale and the corners ran out of range on one side. The bias diode runs at Vds = Vgs while a cell's common-source device sits at about 0.39 V under its cascode, and DIBL makes the diode's current the larger one at the same gate voltage. We raised the DAC's fixed current I_0 from 84 to 140 uA (140 unit fingers), which puts tt at code 28 and the corners at 25 and 30 (cell bench, then `signoff run`).

## Gate and drain terminations

The pulse gain of the first release followed the poly corner (11.80 dB at tt, 12.52 dB at ss_cold and 10.87 dB at ff_hot in the CI run of commit e8be591, and 12.52 dB again at ss_cold in `signoff sim signoff/cuadamp.toml pulse --corner ss_cold` on commit 8f8f173), because below about 0.5 GHz both terminations sit across the ports and the loop holds gm against R_EXT but cannot see R_T. Both terminations are now trimmed against R_EXT / 20 during the calibration (Termination trim, below).

A single 50 ohm res_high_po section cannot be drawn, because its head resistance alone is near 60 ohm. Each termination (`cuadamp_term_gate`, `cuadamp_term_drain`) is three 200 ohm sections in parallel, a half step of two long units (res_high_po_5p73, L = 55.6 um) in series that is always on, and five legs switched by the trim code. Bit 4 is one section, bits 3 to 1 are two, four and eight sections in series, and bit 0 is one long unit, so the legs step in conductance. Each switch sits at the return end of its leg and has about 4.5% of the leg's resistance at ss_cold. The gate termination switches with lvt NMOS to `vg_line` and the drain termination with PMOS to `vdd`.

The block testbench (`signoff sim signoff/cuadamp.toml term --corner tt,ss_cold,ff_hot`, commit c2cc425) gives the following, with `ret` at 0.75 V (gate) and at vdd (drain).

| Corner | Termination | R_T, code 0 | R_T, code 16 | R_T, code 31 | Step g | Off legs at 1.5 GHz |
|---|---|---|---|---|---|---|
| tt | gate | 66.05 ohm | 49.93 ohm | 40.64 ohm | 0.305 mS | 0.43 |
| tt | drain | 66.05 ohm | 50.14 ohm | 40.90 ohm | 0.300 mS | 0.41 |
| ss_cold | gate | 73.28 ohm | 55.50 ohm | 45.22 ohm | 0.273 mS | 0.51 |
| ss_cold | drain | 73.28 ohm | 55.65 ohm | 45.41 ohm | 0.270 mS | 0.47 |
| ff_hot | gate | 58.18 ohm | 43.97 ohm | 35.78 ohm | 0.347 mS | 0.36 |
| ff_hot | drain | 58.16 ohm | 44.15 ohm | 36.02 ohm | 0.341 mS | 0.34 |

The last column is the admittance that code 0 gains from DC to 1.5 GHz over the conductance that the switched legs give when on. An off leg still conducts through its switch's drain capacitance, about 0.45 pF in all at code 0 and 0.28 pF at code 16 (the same deck at tt, read at 0.8 GHz). The code nearest 50 ohm is 16 at tt, 23 at ss_cold and 8 at ff_hot.

S-parameters were taken with the S-parameter deck of the rf testbench at its held code (24, 26 and 23), with the ten trim inputs tied by sky130_fd_sc_hd__conb_1 cells, on the header and netlists (extracted core) of `signoff sim signoff/cuadamp.toml rf` at each corner on commit c2cc425. The rows hold at both ends of the trim. S11 and S22 are worst at 0.1 GHz.

| Corner | Trim code | S11 max | S22 max | K min | delta max | S21 at 0.8 GHz | Flatness |
|---|---|---|---|---|---|---|---|
| tt | 0 | -11.53 dB | -13.43 dB | 2.45 | 0.781 | 9.45 dB | 3.72 dB |
| tt | 16 | -14.59 dB | -19.29 dB | 2.37 | 0.781 | 10.08 dB | 1.08 dB |
| tt | 31 | -16.29 dB | -21.66 dB | 2.31 | 0.781 | 10.54 dB | 1.28 dB |
| ss_cold | 0 | -10.54 dB | -11.72 dB | 2.99 | 0.805 | 8.80 dB | 5.06 dB |
| ss_cold | 23 | -14.64 dB | -18.46 dB | 3.01 | 0.805 | 9.81 dB | 1.50 dB |
| ss_cold | 31 | -15.70 dB | -20.82 dB | 3.01 | 0.805 | 10.06 dB | 0.46 dB |
| ff_hot | 0 | -12.71 dB | -16.24 dB | 1.76 | 0.751 | 10.06 dB | 2.18 dB |
| ff_hot | 8 | -14.24 dB | -19.75 dB | 1.74 | 0.751 | 10.34 dB | 0.80 dB |
| ff_hot | 31 | -15.77 dB | -16.69 dB | 1.69 | 0.751 | 10.90 dB | 3.10 dB |

The same deck with the four fixed sections of the previous design (commit 8f8f173) gives S11 of -14.59, -13.58 and -15.33 dB, S22 of -18.73, -16.16 and -19.86 dB and K of 2.47, 3.26 and 1.83 at tt, ss_cold and ff_hot. Code 0 has the least margin at the crossing ff, 85 C, high R and C (S11 -10.10 dB, S22 -11.53 dB, held code 23, header of `signoff sim crossings/cuadamp_crossings.toml rf --corner ff_hot_high_rc`), where R_T is 76.9 ohm at code 0 and 50 ohm falls between codes 26 and 27. `vg_line` reads the same at every code to 1 uV (0.753673 V at tt), because the switched legs add no DC path.

## Termination trim

The trim compares a replica of the terminations with R_EXT once, in the four cycles in which `vg_line` settles after the searches, and holds the code.

- **Coding.** Five switched legs in conductance (bit 4 one section, bit 0 one long unit) beside three fixed sections and an always-on half-step leg. The code covers a poly factor from about 0.76 to 1.25 in steps of 1.3 to 1.8% of R_T. The crossings need 0.84 to 1.16 (sections of 168.9 and 232.1 ohm against 200.2 ohm at tt, ngspice operating points on the kit's models).
- **Replica.** Four copies of each termination leg in series, without the half-step leg, to vss through nfet switches sized for the drain termination's share at tt. So 4 G_replica(c) = G_T(c) - g/2, and the search's last code that does not cross is the rounded one. The replica is built of the terminations' own sections and long units, which track each other within 1.4% at the crossings (a 25 times longer resistor moves by 17.3% where a section moves by 15.9%), so it follows the terminations at every corner.
- **Reference.** 10 and 50 unit PMOS devices (W = 48 um, L = 3 um) from a private diode fed by a copy of IREF put about 480 uA into R_EXT and five times that into the replica. The copy ratio's error is under 0.1% a sigma (10 samples at tt of the trim bench).
- **Decision.** A continuous-time comparator (lvt PMOS pair W = 192 um, L = 2.5 um, two gain stages, rail-to-rail output) compares the replica with the rext pin near 0.48 V, and the calibrator samples it 50 ns after each trial code, on both clock edges. Its offset is -0.09 mV on nominal devices and 0.95 mV a sigma over 10 samples, 0.2% of R_T, and it resolves 1 mV after 150 mV the other way within 28 ns at every corner (trim bench). The StrongARM is not used, because its unchopped offset is 3.47 mV a sigma at 250 mV (10 samples of the comparator bench at tt on commit 8f8f173), 1.4% of R_T.
- **Sequence.** At edge 27 the sense output is parked (its cascode's gate pulled to vdd), the rext share of the current is steered out of the pin, and the comparator's rext input is switched in. Bits 4 to 0 are decided at edges 28, 28.5, 29, 29.5 and 30, and `cal_done` still rises at edge 31. If a search ended on a rail the trim is skipped and holds 16, and a trim that ends at 0 or 31 raises `cal_fault`.

In the whole circuit (`signoff run signoff/cuadamp.toml` on commit 27bcdf8) the trim holds codes 16, 24 and 8 at tt, ss_cold and ff_hot, the gate termination in place lies -0.13, -0.21 and +0.14% from R_EXT / 20, and the pulse gain is 11.77, 11.86 and 11.66 dB (before: 11.80, 12.52 and 10.87 dB).

### The trim's start kicked vth

The first cut of the trim leaf switched the source of its IREF copy with `trim_bias` at edge 2, and the decision bench at tt gave a decision error of 1.28 mV at the first trial (row 0.9 mV). The copy's gate charge, taken from and returned to the `iref` node, moves vth through the threshold mirror, which hangs on the same node and settles with its own 150 ns. We left the copy always on (20 uA), switch the private diode below it instead, and raise `trim_bias` in reset rather than at edge 2, so the mirror starts before the release.

### The trim comparator's gate charge on the rext pin

With the start fixed, the decision bench still gave 1.19 mV at the third trial. The comparator's input pair (about 3 pF of gate) sat on the rext pin, and while the replica's current ramped up after the release the pair changed sides and drew its gate charge out of R_EXT over a microsecond, about 2 uA. The rext input is now switched in only while `trim_on` is high and held at the replica's level otherwise, and the error fell to 0.28 mV (decision bench at tt).

### Mid-band lost to the terminations' capacitance

With the trimmed terminations, mid-band S21 at tt fell from 10.38 to 10.08 dB and flatness rose from 0.90 to 1.08 dB. Each termination brings about 0.3 pF of switch diffusion and poly to its line end at code 16, beside the m-derived end's shunt arm. Halving every switch gave back only 0.06 dB, while cutting that end's shunt-arm MIM by about the same capacitance (15.29 um to 10.26 um square) gave back 0.33 dB at tt, and flatness became 0.83, 1.18 and 0.51 dB at tt, ss_cold and ff_hot (S-parameter deck of each corner's rf run with the arm swept, then `signoff sim` rf at tt). The arms at the ports are unchanged.

### The trimmed termination under mismatch

Over the 10 samples of the rf bench at tt (`signoff sim signoff/cuadamp.toml rf --corner tt --samples 10`, design of commit 84158c0) the trim holds code 16 or 17 and the gate termination in place lies -2.43 to +0.30% from R_EXT / 20 (sigma 0.99%). A first row at one step (1.56%) missed three samples, at -1.65, -1.66 and -2.43%, all at code 17. The rounding takes up to half a step, and the rest is mismatch: a termination's three fixed sections and its bit 4 section differ from their replica by about 0.6% a sigma (1.25% a section in the kit's model, with heads and body), beside the trim comparator's 0.2% and the copy ratio's 0.1%. The design review had counted the same budget (row 35). The sample row now holds half a step and three sigma of that budget, 2.5%, and the corner row keeps one step. Drawing each fixed leg and the bit 4 leg as four sections in series and parallel would halve the termination's part, and is not done.

The first cut of the trim leaf left the replica's drain and both comparator tails without a DC path while its bias was off, as it is after the calibration. Two of the 10 samples' noise decks then failed to find an operating point ("timestep too small" in `signoff run signoff/cuadamp.toml` on commit 27bcdf8). The replica's series switch is now always on and the tails are pulled to vss while off, and all 10 samples run.

### Smaller failures while the trim was built

- A regular-threshold PMOS input pair had no headroom at 0.5 V in and 1.71 V, so the comparator's pair and tails are lvt in their own wells.
- An nfet enable switch in series with the reference copy was nearly off at ss_cold (I_T 356 uA), and the comparator first recovered in 60 to 68 ns from 150 mV and had 7.4 mV of offset at ff_hot, with its output device near triode. Lower loads, a smaller second stage, an lvt mirror and a matched output stage fixed them.
- The low-frequency gain of the model was first written as (2 R_T / (R_T + 50))^2 times the gain at R_T || 50, which halves the matched gain. The model uses one factor per termination times n gm Z0 / 2.
- ngspice's `ac lin 2` returns one point, so the term deck sweeps three.

## Floating net in a schematic

A wire label in one of the calibration schematics did not name its net, so xschem gave the wire its own name and a middle node floated. Every named net is now a lab_pin on the wire. The calibration cells were first placed by a script that is not kept; the `.sch` files are the source.

## `pi` in a subcircuit parameter

ngspice does not know `pi` inside a subcircuit's `.param`, and the inductor model failed to load. The value is written as a number.

## Sense mirror gain

With pfet_01v8 mirrors at L = 0.15 um the sensed difference was 6% high at tt, from channel-length modulation between the two sides. The mirrors are now pfet_01v8_lvt with a cascode biased by a follower, and about 2% is left across the corners.

## Hold switch at ss_cold

The hold switch did not settle `vg_line` to `vg_cal` within the time that the calibrator gives it at ss_cold, -40 C and 1.71 V. The switch is now 40 um NMOS and 40 um PMOS at L = 0.15 um.

## Comparator kickback and hysteresis

The StrongARM's kickback moves `vth` by 2.4 to 4.1 mV at each strobe, and its offset from the real sources is -1.0 to -1.75 mV across the corners (`signoff run`, comparator bench), inside the project's 2.5 mV row. With the four-string threshold of the present design it is -0.25 to -0.75 mV (comparator testbench at the three corners, 2026-12-23). A hysteresis of up to 3 mV was seen in the first runs and 0 to 0.5 mV in the last. This is not fixed. The spread that it adds is included in the mismatch rows.

## vg_line pre-charge

`vg_line` carries 1.1 nF (100 pF of decoupling and the 1 nF input DC block through the gate line). The DAC charges it from zero at about 0.27 V/us, so a calibration started 1 us after power-up searched against a bias that was still moving. The pulse bench holds `rst_n` low for 4 us after the supply ramp, and the README states this as a requirement on the user.

## Supply decoupling resonance

The 200 pF supply decoupling and the 1 nH package inductance resonate near 360 MHz. The drain termination returns to vdd, so it lost its AC ground there, and S22 rose to -9.6 dB at tt with a step in flatness. The decoupling now goes through 2.2 ohm (about sqrt(L/C)), and S22 is -18.9 dB.

## Calibrator outputs before the first clock

Outputs of the calibrator through d_cosim are zero until the first clock edge, so the DC operating point was not at the reset code and `vg_line` floated. The rf bench now takes the operating point in a run with the code tied to 32 by kit tie cells, and starts the calibration transient from it with `.ic` on `vg_line` and `vg_cal`. The pulse bench starts from a zero supply and does not need this.

## Pulse gain from ringing

The peak of the output pulse includes the ringing of the lines, which added about 1.4 dB at tt. Pulse gain is now the ratio of the plateaus, each averaged over the middle half of the part above half height, and the peak is still printed as `pulse_peak_db`.

## Cascode damping fault does not move K

The planned circuit fault shorts a cell's cascode gate damping resistor and expects K below 1. With `vcas` fed from a pure MIM capacitor, K stays near 11 with the resistor shorted. K fell below 1 only with about 12 nH in the `vcas` feed. The fault needs a modelled `vcas` route before it can be planted. The second circuit fault is now a comparator reset device drawn twice as wide as its three partners (`comparator_reset_width`), which the comparator testbench catches at every corner.

## Sense mirror rang at every trial

With only the poly and MIM corners changed from ss_cold (ss, 1.71 V, -40 C, low R and C) the held code went from 25 to 40 and mid-band S21 sat 1.6 dB above tt. The ratio of R_TH to R_HALF was exact at that corner (213.3 mV against 49.3 mV, the same 4.33 as at ff with high R and C), so the target was right and the decisions were wrong. V(rext) swung by up to 150 mV within a trial, and the comparator took whatever the ringing showed at the strobe. Both diode connections of the sense mirror ran through the swap switches (W = 2 um NMOS, 4 um PMOS) into 4 to 14 pF of mirror gate, a loop whose second pole sat far below its unity-gain frequency. The damping moved with the cap corner and the temperature, so the code moved with the passives, and the two searches could end 33 codes apart.

The swap now steers the replica drains through a crossbar of transmission gates into two fixed nodes, the smaller current into a fixed diode and the larger into the mirror output and the difference diode. No switch sits in a diode loop. V(rext) settles within a few mV in 50 ns, both searches land on the same code at every corner and crossing (split 0 or 1), and the crossing at ss, -40 C with low R and C holds code 27 against 26 at tt (extracted core, `make crossings`). The swap still reverses the replica pair's offset, which is what the mean cancels. The first mirror's own error no longer reverses, but at W = 240 um and L = 1 um it is about 0.35% of the smaller current.

## vg_line was not settled at cal_done

At tt `vg_line` was 20 mV below `vg_cal` when `cal_done` rose and reached its value about 1.5 us later. At ss, 1.71 V and -40 C it was still short after the whole idle window, because the hold switch (standard NMOS and PMOS at 0.9 V on both sides) was close to off there. The bias diode (one sixteenth of a cell) drove 1.1 nF with a time constant near 0.5 us.

- The bias diode is a quarter of a cell and the DAC carries four times the current, so its 1/gm is about 90 ohm.
- The input DC block is 470 pF instead of 1 nF, which leaves its corner near 3 MHz.
- The hold switch uses lvt devices (80 um each), which stay on at 1.71 V and -40 C.
- The calibrator waits four clock cycles after the hold switch closes before it raises `cal_done`. It opens the hold switch and puts up the first trial in the same cycle, which the first cut spent two cycles on, so a calibration takes 31 cycles.
- The reset code, at which `vg_line` is pre-charged while `rst_n` is low, is 26 instead of 32. The held codes lie from 21 to 35 across the corners and crossings of the extracted core, so the last step onto `vg_line` is at most nine codes, and `vg_line` lies within 0.77 mV of its held value at `cal_done` everywhere (worst at ss, 85 C, low R and C).

The pulse bench prints `settle_mv` (the distance of `vg_line` from its held value when `cal_done` rises) and `settle_ns` (the time after `cal_done` until it stays within 1 mV), and the row `vg_line_settled` holds the first to 1 mV at every corner.

## Step and threshold resistor mismatch

R_HALF was two 0.69 um wide units and R_TH eight units with a short trim unit. The contact resistance of a 0.69 um unit varies by 6.4% between samples and its body by 2.7%, so the ratio of R_TH to R_HALF had a sigma near 1.6%, about 0.14 dB of mid-band S21. Both now use 2.85 um wide units of the same length (1.38 kohm), two for each R_HALF and nine for R_TH. The ratio is 4.5 with no trim unit, so it holds at every poly corner, and its sigma is about 0.4%. The ratio rose from 4.35 to 4.5, which raises the target gm by 3.4%.

## Sense mirror output at another Vsd (open)

The cascode on the sense mirror's output takes its gate from an NMOS follower, which holds `out_mid` near 0.91 V at every corner while the difference diode sits at 0.68 V (tt), 0.51 V (ff_hot) and 0.86 V (ss_cold). The copy into R_EXT is 1.1% high at tt, 2.7% high at ff_hot and 0.4% low at ss_cold, about 0.25 dB of corner spread. We tried the difference diode and its copy at 800 um by 4 um, which halved the error on the schematic. On the extracted core the four times larger gate capacitance slowed each trial at -40 C, so the decisions were taken on a V(rext) still moving by a few mV, and the crossing at ss, -40 C with low R and C held code 30 and sat 1.12 dB above tt. At 400 um by 2 um it holds code 27 and 0.74 dB. The devices are back at 400 um by 2 um, and a cascode bias that tracks the diode's own Vsd is still to be found.

## Calibration range at ss, 85 C and 1.71 V

At the crossing ss, 85 C, 1.71 V with low R and C the search ran to code 63 and raised `cal_fault`. A wider DAC range made it worse. The cascode gate at 2/3 of the supply (1.14 V) left the common-source devices about 0.3 V, and their gm peaked at 37.6 mS (cell bench, DC sweep) against a target near 36 mS, so more current gave less gm and the search saw "gm low" at every trial. The cascode gate divider is now 0.7 of the supply, which lifts the peak to 41.4 mS there, and the DAC is I_0 = 240 uA with a 36 uA LSB. The held codes now lie from 21 (ff, -40 C, high R and C) to 35 (ss, 85 C, 1.71 V) with tt at 26, on the extracted core.

## Mid-band spread

We separated the contributors to the corner spread of mid-band S21 by rerunning the S-parameter deck of the tt rf run at the held code with one corner file changed at a time, and by an operating point of the cells and the replica pair at the held code of each corner.

| Contributor | Effect on mid-band S21 |
|---|---|
| MIM corner on Z0 (cap high, cap low) | -0.60 dB, +0.55 dB |
| Poly corner on terminations and line loss (res high, res low) | -0.14 dB, +0.16 dB |
| Cell against replica chord (ss_cold, ff_hot) | +0.2 dB, -0.1 dB |
| Sense mirror copy into R_EXT | up to -0.23 dB (ff_hot) |
| Comparator offset, 1 to 1.75 mV on 250 mV | 0.05 dB |
| DAC step, half an LSB of the mean code | 0.06 dB |

The largest is the MIM corner. A tap is 83% MIM on the gate line and 93% on the drain line, so Z0 = sqrt(L/C) moves by about 5% with the kit's MIM corner, and the loop, which fixes gm against R_EXT, cannot see it. We did not find a way to take it out without trimming the line. On the extracted core of the design of the previous release the corners lay within 0.25 dB of tt, because the transistor and temperature terms partly cancel the MIM term there. With the wider cells of the design of commit c9bb24e they lie 0.56 dB below (ss_cold) and 0.30 dB above (ff_hot) tt, and the crossings that pair the MIM corner against the transistors reach 0.79 dB below tt (ff, 85 C, high R and C) and 0.66 dB above (ss, -40 C, low R and C) (`signoff sim` runs and `make crossings` of 2026-12-23), so the aim of 0.5 dB is not met at the corners or the crossings. Of the reducible terms, the resistor ratio and its mismatch were reduced, and the sense mirror copy is still open (see above).

## Flatness tilt at the corners (open, reduced by the trim)

The flatness stretch row is missed at ss_cold and ff_hot. The S-parameter deck of the tt rf run, rerun with one corner file changed, gives flatness 2.0 dB with res high and 0.88 dB with res low, 1.35 dB with cap high and 0.27 dB with cap low, against 0.8 dB at tt. At 0.1 GHz both terminations sit in parallel with a port (the gate termination with the source, the drain termination with the load), so S21 there goes as (2 R_T / (R_T + 50))^2. The kit's poly corner moves R_T by 14%, which moves S21 at 0.1 GHz by 0.9 dB up (res high) or 1.1 dB down (res low), while mid-band S21 moves by 0.15 dB. The MIM corner moves mid-band and upper-band S21 and leaves 0.1 GHz alone. At ss_cold both push the same way and the band falls by 2.3 dB. Every resistor of the kit (poly, diffusion, metal) has a corner of 14 to 20% in the same direction, so a better material does not exist here, and flatness within 1 dB at the corners would need trimmed terminations. The terminations are now trimmed (Termination trim, above), which takes out the poly term. The MIM term remains, and flatness is 1.18 dB at ss_cold where the cap-high corner lowers the mid-band, so the row stays in `signoff/pending` at that corner.

## Line taps on the drawn core

The extracted core put both taps at 1.66 pF against 1.59 pF in the first draw, about 90 fF of drawn wiring more than the 10 fF that the schematic budgeted. Part of it is Magic's extraction of each MIM, which adds metal4 over metal3 under the top plate (57 fF on a bare 25 um MIM) although the top plate should shield that overlap. We centred the taps on the extraction as it stands. With the 96-finger cells and the fifth-metal ground plane over the MIMs the wiring is about 150 fF on a gate tap and 160 fF on a drain tap, and the gate MIM is 21.42 um and the drain MIM 24.61 um square, which gives 1.591 pF on both taps at tt (core testbench). If the overlap is not real, the taps on silicon are near 1.53 pF and Z0 is about 2% high. The tap rows moved from the cell testbench, which sees only the schematic, to the core testbench on the extracted core, where they keep the same limits.

## Ground drop in the drawn core

An operating point of the core extracted with resistance, on the design of the previous release, with 0.836 V on all four gates gave drain currents of 2.90, 2.54, 2.32 and 2.20 mA against 3.49 mA each with capacitance only. The cells' sources sat 15 to 38 mV above the vss pin, because every cell returned through one 2 um first- and second-metal bus to a single pin at the left end, and the replica's ground was the end of that bus. The loop fixes the replica's degenerated gm, so the cells' gm tapered along the line.

- vss is now a fifth-metal plane over the gate MIMs and the device rows, and vdd a fifth-metal plane over the drain MIMs, with a vss pin at each cell and at the middle and a vdd pin at each cell.
- The sources reach the plane through via stacks split into 1.3 um pieces every 1.6 um. Magic joins a long via block at one point, and a single 47 um block sent each cell's current along thin bars (3.7 mV of rise in the first draw).
- The replica sits between cells 2 and 3, at the cells' row heights and under the same plane.

The core's own configuration extracts it with resistance, and its testbench (`tools/core_bench.py`) prints the largest rise above the vss pin of any cell or replica source at the calibrated bias. It is 1.83 mV at tt (row `source_rise`, at most 2 mV), with the four cells at 1.54 to 1.69 mV, and the cell currents at 0.836 V now lie within 0.5% of each other. About 1.2 mV of a cell's rise and 1.75 mV of the replica's is each finger's own source contact and diffusion (185 ohm a contact in Magic's extraction rules), which is the same per finger in the cells and the replica, and the shared metal adds at most 0.53 mV. At ff_hot the rise is 2.05 mV, because the cells draw about 19% more current there. The row is held at tt, where the aim was set.

## Cascode gate resistor at its least length

Magic's read-back of the kit's res_high_po_5p73 at L = 0.5 um leaves a 10 nm sliver that fails its P+ poly rule (KLayout's deck passes it). The cascode gate resistor is 0.52 um long instead, about 97 ohm against 96 ohm, in the schematic and the layout alike.

## Reset release

`rst_n` reached the calibrator's flip-flops directly, so a release close to a clock edge could leave some of them in reset for one more cycle than the rest. A two-flop synchroniser now releases the sequencer, while `rst_n` still asserts reset at once. The synchroniser costs two cycles, and the calibration had 31. We removed the idle cycle between the first code and the first strobe (state ARM), which left 32. The reset code (26) is six codes from the first trial (32), and `V(rext)` settles from such a step within the one cycle before the strobe, as it does after the first search's last trial. The held codes at the three corners did not move (rf testbench at each corner, with the pulse testbench at tt giving 32 cycles).

## Real-number model

The model (`model/cuadamp_model.sv`) calibrates through the RTL calibrator and computes the gain and noise at the held code. Its parameters come from four block testbenches that the model bench runs at the same corner on the same netlist as the transistor run:

- A DC sweep of the bias, the DAC, the core and the sense mirror over every code, at the corner's temperature and at the other end of -40 to 85 C, gives each cell's gm (from a 2 mV step on the gates), the replica pair's current difference, the sensed current into R_EXT in both swap states, the threshold, and the pin's voltage with no resistor.
- An AC run at 0.8 GHz on a grid of nine codes gives each tap's capacitance and conductance, and the impedance of the section and end inductors and the line's own wire at a tap.
- The same AC run in each gain step, with the cut lines tied by bench sources and `vdump` held at the supply through an ammeter, gives the step's share of each cell's gm (|y21| in the step over |y21| at full gain) and the step's drain tap (`gm_share_step6`, `tap_drain_c_step6`, `tap_drain_g_step6` and the same for -12 dB).
- A `.noise` run of one cell gives gamma, its drain noise over 4kT gm.
- The comparator testbench gives the comparator's offset.

Between the two temperatures each table follows a power of absolute temperature, fitted code by code.

The model bench then calibrates the transistors, takes S21 at 0.8 GHz and compares. The model lies within 0.2 dB of the transistors at every corner. Its code is the transistors' code at tt and ff_hot. At ss_cold the model holds 28 where the transistors hold 30, which is the mean of their two searches (28 and 32). The DC sweep finds the same sensed current in both swap states, so the 4-code split at ss_cold comes from the transient, not from the pair's static offset. We state the model's code as within 2 codes of the transistors (project row `model_code`), and ss_cold sits at that bound.

At the six crossings (`make crossings`) the model lies within 0.3 dB of the transistors except at ss, 1.71 V, -40 C with typical R and C, where it holds 27 against 30 and misses by 0.52 dB. The transistors' two searches there end at 28 and 32. The DC sweep finds both swap states alike, so the split is a transient one, and a model of the sense path's transient within each trial would be needed to follow it, and it stays open in `signoff/pending`.

The model's noise figure is 0.08 to 0.25 dB below `.noise`. It takes gamma and the taps at the corner's temperature only, and leaves out the cascode's own noise at the line frequency and the bias network.

In a gain step the model keeps its full-gain equation with the step's share of gm and the step's drain tap. The dump units carry away what the signal units' drains push back into the shared mid node, so the drain tap's conductance at the held code is three to nine times that at full gain, and it enters the drain line's section loss. The held code and the trim code are those of full gain, since the calibration runs at full gain and the steps leave the bias alone. The model bench at the three corners gave the figures below (`signoff sim` of 2026-12-24 on a development configuration that simulates the core's schematic, because the core's layout was being redrawn). The model holds code 23 at every corner, and the transistors hold 23, 23 and 24.

| Corner | Full gain, model / transistors | Error | -6 dB, model / transistors | Error | -12 dB, model / transistors | Error |
|---|---|---|---|---|---|---|
| tt | 10.65 / 10.80 dB | 0.15 dB | 4.76 / 4.74 dB | 0.02 dB | -1.21 / -1.18 dB | 0.03 dB |
| ss_cold | 10.36 / 10.63 dB | 0.27 dB | 4.39 / 4.47 dB | 0.08 dB | -1.55 / -1.48 dB | 0.07 dB |
| ff_hot | 10.95 / 11.03 dB | 0.09 dB | 5.05 / 4.93 dB | 0.12 dB | -0.90 / -0.95 dB | 0.05 dB |

The steps land closer than full gain because two errors partly cancel. The model's full gain is low by 0.09 to 0.27 dB, and its steps are 0.12 to 0.21 dB shallower than the transistors'. Two known terms account for part of the second figure, 0.10 of the 0.16 dB at -6 dB and 0.10 of the 0.12 dB at -12 dB at tt:

- The section sum counts the conductance of the taps that a cell's wave passes, but not of the cell's own tap, which takes G Z0 / 2 of its current. In a step that term is 0.06 to 0.10 dB more than at full gain. Adding it would move full gain and both steps further below the transistors, so it is left out until the full-gain error is traced.
- The block testbench holds `vdump` at AC ground, while the whole circuit reaches the supply through the 1 nH package. With the package inductance at 1 pH the transistors' steps at tt are 0.02 dB (-6 dB) and 0.04 dB (-12 dB) shallower.

On the previous design (commit b66aefd) the same configuration gave a full-gain error of 0.13, 0.25 and 0.08 dB at tt, ss_cold and ff_hot, with the same codes. The model's full-gain equation is unchanged. The new cell's drain tap has 1.0 to 1.6% more capacitance, which lowers the model's Z0 and its gain by 0.02 to 0.03 dB (with the previous design's drain tap capacitance the model gives its previous figure within 0.01 dB), while the transistors' mid-band S21 moved by less than 0.02 dB.

## Comparator offset under mismatch

The comparator testbench ramps its input over 6 mV each way. In 30 mismatch samples at tt, 8 offsets lay beyond that range, so the spread is wider than the 2.5 mV of the project's row on the nominal device. A normal distribution that puts 8 of 30 beyond 6 mV has a sigma of 5.4 mV, about 1.4 codes at `rext`, and `make model-records` uses it for its seeded calibrations. The spread moves mid-band S21 by about 0.2 dB (one sigma), and it is already part of the mismatch rows, which run the comparator with the rest of the circuit.

## CI on a new machine

`.ci/run` installed Debian's python3-matplotlib when `python3 -c 'import matplotlib'` failed, but the `python3` on PATH is not Debian's interpreter, so on a machine without the package the two plot tests still errored (2 of 126, reproduced here with `python3 -m unittest discover -s tests`). CI now runs `python3 -m pip install matplotlib` for the interpreter on PATH and checks the import again, and it stops with a message naming that interpreter if the import still fails. The install step was run with an empty HOME on this machine while matplotlib was missing, and it installed matplotlib 3.11.2.

## Calibration headroom at ss, 85 C and 1.71 V

Eight fixed-seed mismatch samples of the rf testbench at ss, 1.71 V, 85 C with low R and C, on the design of the previous release, raised `cal_fault` twice (one search at code 63 each time), and mid-band S21 reached 11.50 dB. The cells (48 x 3.75 um at 3.5 mA, gm/Id near 10) ran into triode at the top of the DAC's range there, so more current bought little gm. The new headroom figure of the rf testbench read 1.05 on one of those samples.

- The common-source device and the cascode are now 96 x 3.75 um each, so 35 mS takes about 2.6 mA at tt (gm/Id near 13) and the common-source device keeps 0.42 V across it at ss, 85 C.
- The replica halves (12 x 3.75 um) stay an eighth of a cell, and the bias diode (24 x 3.75 um) a quarter.
- The DAC is I_0 = 280 uA with a 22 uA LSB, so code 63 gives about 1.5 times the current that ss, 85 C needs.

The rf testbench prints `headroom`, V(rext) over vth at code 63 in the lesser swap state, which is the gm that the cells reach at the DAC's top current over the loop's target. On the extracted core it reads 1.60 at tt, 1.57 at ss_cold, 1.60 at ff_hot and 1.43 to 1.76 at the six crossings, against the project row `headroom` at 1.25. The held codes lie from 15 (ff, -40 C, high R and C) to 30 (ff, 85 C, 1.71 V), and power at tt fell from 31.7 to 22.9 mW (pulse testbench).

`make mc MC_CORNER=ss_hot_low_rc MC_SAMPLES=24` (2026-12-23, design of commit c9bb24e, seed 1) ran 24 mismatch samples of the rf testbench at that crossing on the extracted core. None raised `cal_fault`, and the least headroom of any sample was 1.27. Mid-band S21 had a mean of 10.921 dB and a sigma of 0.230 dB, from 10.483 to 11.396 dB. One sample lay 1.018 dB above the tt run (10.378 dB), the next 0.945 dB, so the specification's spread of 1 dB is missed there by one sample of 24, and mean plus three sigma lies 1.23 dB above tt. The crossing's own run sits 0.41 dB above tt. Most of that is the MIM corner on the lines' Z0, which the loop cannot see (Mid-band spread, above), and the samples add their 0.23 dB sigma on top. As at tt, that sigma follows the held code (0.11 dB a code, correlation 0.86 over the 24 samples), which points to the sense path's own mismatch. Gain goes as gm times Z0, and Z0 as the inverse square root of the MIM capacitance, so a gm target that rises with the square root of the MIM corner would hold it (for example part of the threshold set by a switched-capacitor resistor of kit MIM beside R_EXT). That is an idea only: it was neither analysed further nor tried, and the case stands in `signoff/pending`. Two crossings sit farther from tt on their own runs, ff, 85 C with high R and C (0.80 dB below) and ss, -40 C with low R and C (0.66 dB above), and were not run with mismatch samples, so the same miss is likely there too.

### Spread at ss, 85 C, 1.71 V with low R and C: attempts

Each attempt below changed `xschem/cuadamp_bias.sch` on a scratch branch from the design of commit c9bb24e, and ran the rf testbench at tt and 24 mismatch samples (seed 1) at ss, 1.71 V, 85 C with low R and C on the extracted core (`signoff sim` on 2026-12-23). None was kept, and the product is still the design of commit c9bb24e.

1. The six devices of the threshold and step mirrors (the IREF diode, the threshold and step sources, and the NMOS sink pair) at four times W and four times L, which keeps W/L and cuts their Vt mismatch by four. The IREF diode is also the reference of the DAC, whose unit fingers stay at L = 1 um, so the DAC's currents moved: tt held code 14 at 10.23 dB and the crossing's own run code 20 at 10.88 dB, 0.64 dB above tt. The run was stopped after 7 samples, since it did not test the mirrors alone.
2. The same, with the IREF diode back at 40 by 1 um, so the DAC is as before and the threshold and step sources keep their ratio to each other. tt held code 23 at 10.21 dB, 0.17 dB lower, because the sources' currents moved against the diode with their longer L. Over the 24 samples no `cal_fault` was raised and sigma fell from 0.230 to 0.195 dB. With tt lower, though, 2 samples lay more than 1 dB above it (worst 1.115 dB), and the least headroom of a sample fell to 1.24. The mirrors are part of the spread but not most of it.
3. The NMOS sink pair alone at four times W and L (16 by 8 um each), which does not touch the IREF diode or the DAC. tt held code 24 at 10.378 dB and the crossing's own run code 29 at 10.792 dB, both as before. Over the 24 samples no `cal_fault` was raised, the least headroom was 1.27, sigma was 0.234 dB against 0.230, and the same sample lay 1.019 dB above tt. The sink pair is no term of note, so what attempt 2 gained came from the PMOS threshold and step sources.

After three attempts the case stayed in `signoff/pending` with the best figure, that of the design of commit c9bb24e (one sample of 24 at 1.018 dB above tt). The longer threshold and step sources of "Mean of two split searches" (below) later closed it. Two ways against the mismatch remain open. The first is attempt 2's longer PMOS sources with the IREF diode and the DAC's unit fingers at the same longer L, so that the sources keep their ratio to the diode and tt does not move. The second is a larger replica. Each half is now 12 fingers of 3.75 by 0.15 um, an eighth of a cell, and a larger replica would cost current and a redrawn core. The term that we expect to be largest, the replica halves against the cells, was not measured. The rest of the miss is the crossing's own 0.41 dB above tt, the MIM corner on Z0, which no loop that fixes gm against R_EXT can take out.

## Decisions before the sense path settled

The pulse testbench at ss_cold with V(rext) and vth saved showed the first trial after the swap decided while V(rext) - vth was still moving by 24.9 mV in its last 20 ns. It read -2.5 mV where the settled value was positive, so the second search ended at 32 against 28 for the first. Other trials still moved by 2 to 6 mV in their last 20 ns. Each trial had one clock period (100 ns) from its code to its strobe, and the sense path settles with a time constant near 20 ns after a large step.

- The strobe now comes from a flop on the falling clock edge, so a trial's code is up for 150 ns before its strobe, and the decision is read 50 ns later at the rising edge.
- The swap goes up with code 32 at the first search's last decision and gets one more cycle, 250 ns in all before its first strobe.

The pulse testbench prints `decision_settle_mv`, the largest movement of V(rext) - vth in the 20 ns before any strobe. One code moves V(rext) by 3.7 to 6.0 mV at the held code over the corners and crossings (rf testbench, `code_step_mv`), so the project row `decision_settled` holds the movement to 1 mV, a quarter of a code. On the extracted core it is 0.29, 0.21 and 0.45 mV at tt, ss_cold and ff_hot, and both searches end on the same code at all three corners (row `search_split`, at most one code apart) and at all six crossings (`signoff sim` runs and `make crossings` of 2026-12-23).

## Decisions judged by their error

The row `decision_settled` bounds how far V(rext) - vth moves in the 20 ns before a strobe, which is not how far it lies from its settled value. vth was I_TH (IREF, 20 uA) into R_TH, nine poly units (12.5 kohm at tt, 13.6 kohm at ss_cold), on a 10 pF MIM, a time constant of 100 to 150 ns over the corners against strobes 200 ns apart. Each strobe's kickback moves vth by 2.3 to 4.3 mV (comparator testbench), and the part left at the next strobe builds up over the first three decisions of a search. In the pulse testbench at ss_cold (`signoff sim signoff/cuadamp.toml pulse --corner ss_cold --samples 0`, 2026-12-23, design of commit 8da8bfa) vth sat at 272.77 mV before the release and at 272.73, 272.23, 271.89, 271.78 mV at the first strobes of the search, while it moved at most 0.14 mV in the 20 ns before any strobe. The first decision of each search was therefore taken with vth about 1 mV above the level that the same trial reaches under the strobes.

The decision testbench (`tools/decision_bench.py`) runs one calibration as the rf testbench does and reads V(rext) - vth at each strobe, where the strobe passes a tenth of the supply and the comparator's strobe inverter has not yet switched. It then holds each trial's code and swap with kit tie cells, drives the strobe through a kit buffer at the calibrator's cadence, and takes the value at the sixth strobe, failing if it still moves by 0.05 mV from the fifth. The error of a decision is its value less that of its held trial. The project row `decision_error` holds the largest to 0.9 mV, a quarter of the least code step (3.7 mV, rf testbench `code_step_mv`).

R_TH is now four parallel strings of the same nine units, fed with 4 IREF from a mirror of 80 fingers and a cascode four times as wide at the same current density. (On the present design that mirror is 448 fingers at L = 4 um, Mean of two split searches, below.) vth and its ratio to the step are set by unit counts as before, while its source impedance and the decay time of the kick fall to a quarter (about 38 ns at ss_cold), for 60 uA more. The comparator testbench drives its threshold input from 3.4 kohm, R_TH at ss_cold.

| Figure | Corner | Before | After |
|---|---|---|---|
| Largest decision error | tt | 1.40 mV | 0.26 mV |
| | ss_cold | 0.83 mV | 0.18 mV |
| | ff_hot | 1.75 mV | 0.22 mV |
| Comparator offset, swap low | tt | -1.75 mV | -0.75 mV |
| | ss_cold | -1.25 mV | -0.25 mV |
| | ff_hot | -2.00 mV | -0.75 mV |
| Held code | tt | 24 | 24 |
| Mid-band S21 | tt | 10.378 dB | 10.378 dB |
| Pulse gain | tt | 11.807 dB | 11.804 dB |
| Power | tt | 22.87 mW | 22.98 mW |
| `decision_settle_mv` | tt | 0.29 mV | 0.17 mV |

The figures come from `signoff sim signoff/cuadamp.toml BENCH --corner CORNER --samples 0` on 2026-12-23 with the decision, comparator, rf and pulse testbenches, before on the design of commit 68c7caa and after on that of commit 5f5322c. With the kick gone from the threshold, the part of the comparator's offset that does not reverse with the swap (the mean of both swap states, nominal devices) shrank by 0.9 to 1.1 mV. What is left of the decision error is mostly the sense path's own tail after the large steps of the first two trials of a search, where V(rext) alone lies -0.26 to +0.36 mV from its held value (decision testbench). vth at the strobes now sits within 0.25 mV of its level before the release, where it sat up to 1.4 mV below, so the loop's target rose by about 0.5%. The held codes did not move (24, 26 and 22 at tt, ss_cold and ff_hot in the decision testbench).

## Comparator offset not cancelled by the swap

The swap cancels the replica pair's offset, but the comparator's offset moved both searches alike. Its testbench ramped over only 6 mV each way, and 2 of 10 mismatch samples at tt found no crossing there. A crossbar of kit transmission gates now exchanges the comparator's inputs while `swap` is high, and the calibrator reads `cmp` inverted in the second search, so the comparator's own offset also reverses and cancels in the mean. The testbench ramps over 20 mV each way in both swap states. Over 30 mismatch samples at tt the offset with the swap low has a sigma of 4.54 mV, and what the two searches leave has a sigma of 0.29 mV. Over 100 samples of the rf testbench at tt (`make mc`, 2026-12-23, design of commit c9bb24e) the sigma of mid-band S21 fell only from 0.278 dB to 0.255 dB, so the comparator was not the largest term after all. What is left follows the held code at 0.13 dB a code (correlation 0.87 over the samples): the loop holds the sensed gm at its target, and a sample whose sense path reads low (the replica against the cells, the sense mirror, the threshold resistors) takes a higher code and more gain. Mean less and plus three sigma lay 0.74 and 0.79 dB from tt, against an aim of 0.6 dB. The terms were measured one by one later (Mean of two split searches, below).

A shift of -1.25 to -1.9 mV on the nominal devices did not reverse with the swap. It was the comparator's kickback settling differently on the two sources (13.1 kohm with 10 pF against 1 kohm with 12 pF), which exchanging the inputs at the comparator cannot move. With the four-string threshold (3.4 kohm at most) it is -0.25 to -0.75 mV (Decisions judged by their error, below). It is about a third of a code, and the model carries it apart from the devices' own offset.

## No cycle to spare

A calibration took 2 + 1 + 12 + 1 + 12 + 4 = 32 cycles against a bound of 32, so a release of `rst_n` inside the first flop's recovery window, which drops that edge, gave 33. The reset synchroniser is now one flop (`armed`) in front of a sequencer that shares its reset and holds its reset values until `armed` is seen, which still puts two flops between `rst_n` and any change of state. The report cycle is folded into the first search's last decision. A calibration takes 31 cycles at every corner (pulse testbench), and 32 when the release falls in the first flop's window. The calibrator testbench releases `rst_n` 99, 75, 50, 25, 5 and 0.5 ns before a rising edge and checks the bound each time, counting the edge that the last of these may lose.

## A failed board resistor

With R_EXT shorted the part held code 63 and drew 60.3 mW, above the 52 mW limit, with 13.7 dB of pulse gain. Open, it held code 0 and gave 2.7 dB (pulse testbench at tt, on the design of the previous release). A search that ends at code 0 or 63 now makes the calibrator hold the reset code (26) with `cal_fault` high, so the part still amplifies near its typical gain at typical power. `make pin-faults` runs the pulse testbench at tt with the pin open and shorted.

## Run time on the redrawn core

In the first CI run of the redrawn core every rf run ended at signoff's 10-minute time-out with no figures (since then the whole circuit takes the merged core, above). The extracted core holds 864 devices (each of the 768 cell fingers is a device of its own, against 444 devices before), and one calibration transient on it takes about 7 minutes of one core (rf testbench at tt, 458 s with four runs sharing eight cores). With reltol at 1e-3 instead of 1e-4 the same run took 242 s and gave the same rf figures, but the comparator testbench at that tolerance showed up to 3.5 mV of hysteresis that it does not show at 1e-4, so the tolerance stays. A TMAX of 2 ns instead of 0.5 ns saved nothing. The calibration transient of the rf testbench now stops at 3.7 us (`cal_done` rises near 3.3 us), and the time-outs are 20 minutes for the rf testbench, 30 for the pulse testbench and 25 for the model testbench. Cells drawn with 7.5 um fingers would halve the device count, and were not tried.

## Merged fingers in the whole circuit

The whole circuit's benches took 6 to 13 minutes of one core a calibration, because Magic writes each of the 768 cell fingers as a device of its own (864 devices, against 12 in the schematic core). With capacitance only, a device's fingers share their four nets, so `make layout` now merges them (`tools/merge_fingers.py`) into one instance each from signoff's own capacitance-only extraction, and `signoff/cuadamp.toml` names that netlist with `extracted`. The core's own configuration still extracts finger by finger with resistance.

The first merge wrote each device as one instance of the summed width with nf fingers, as the schematics write it. At tt it matched the per-finger core, but at ss_cold the rf testbench held code 24 against 26, and an operating point of the core alone at ss with 0.80 V on the gates gave 1.88 mA a cell against 1.51 mA. The kit's nfet_01v8 scales its corner threshold shift and its mismatch by (0.035 x 7 / w + 0.965) and (0.001 x 56 / (w l) + 0.999), with w the instance's width, so a 360 um instance gets a smaller shift than a 3.75 um finger. A merged device is now its finger with m = N, which multiplies the device, and mult = N, which gives its one mismatch draw the sigma of N fingers. The same operating point then reads 1.5107 mA on both netlists.

We compared the two netlists on the rf testbench (`signoff sim signoff/cuadamp.toml rf --corner tt --samples 24 --seed 1` and `--corner ss_cold --samples 0`, 2026-12-23, on the circuits of commit c9bb24e with the testbenches of commits 8da8bfa to af86eee, and the per-finger runs on a copy of `signoff/cuadamp.toml` without the `extracted` key):

| Run | Per-finger core | Merged core |
|---|---|---|
| tt, held code | 24 (24, 24) | 24 (24, 24) |
| tt, mid-band S21 | 10.378 dB | 10.378 dB |
| tt, least S21, S11, S22 | 10.275, -14.589, -18.727 dB | 10.275, -14.589, -18.727 dB |
| tt, K, \|delta\|, NF | 2.4704, 0.7806, 3.7705 dB | 2.4703, 0.7806, 3.7705 dB |
| ss_cold, held code and mid-band S21 | 26, 9.8225 dB | 26, 9.8225 dB |
| 24 samples at tt (seed 1), sigma of mid-band S21 | 0.259 dB | 0.268 dB |
| 24 samples, sigma of the held code | 1.71 | 1.89 |
| 24 samples, sigma of the split | 6.94 | 5.94 |
| One rf run, wall time on a loaded machine | 430 to 500 s | 60 to 75 s |

Every printed figure of the nominal runs agrees to its last digit but K (1e-4), and at ss_cold every figure agrees. The draws differ, since a merged device draws once where each finger drew before, so the samples are compared by their spread. The sigma of a sigma over 24 samples is about 15%, and the three sigmas agree within it.

The first `.ci/run` with the merged core (2026-12-23, commit 77d1e43) took 14.9 minutes on 8 cores against 46 before, with the whole circuit's configuration at SIGNOFF PASS. The core's configuration failed there, because its missing-via fault was built with `make layout`, which now also merges the extraction through signoff's own match, and that match refused the broken layout before LVS could judge it. The fault now builds only the GDS and the LVS schematic, and `signoff run signoff/cuadamp_core.toml --only faults` catches it again.

The schematics write the same summed-width form, so the schematic core that `.noise` runs on gets the smaller corner shift. The noise deck of the rf run at ss_cold, rerun with the cells' devices in the finger form, gives 3.16 dB against 3.13 dB, and this stays open (Open hazards, below).

## A dead loop passed every row

On a fault the calibrator holds its reset code (26), and 26 is also the held code of a healthy part at ss_cold. No row judged `cal_fault` or the searches' codes, so a calibrator that keeps each bit on the wrong comparator level (the patch `tests/faults/cal_wrong_level.patch`) was caught only by the logic testbench. The rf testbench at ss_cold on a copy with that patch (`signoff sim signoff/cuadamp.toml rf --corner ss_cold --samples 0`, 2026-12-23, commit 8da8bfa) read both searches at the top of the range, held 26 with `cal_fault` high, and met every rf row with 10.21 dB of mid-band S21.

- Project rows now hold `cal_fault` low and both searches' codes within 1 to 62 on the rf testbench at every corner and mismatch sample, and on the pulse testbench at every corner.
- The same patch is planted a second time against `cal_fault_rf`, so the slip is caught on the transistors as well as in the logic testbench.

## Mean of two split searches

The replica pair's threshold offset d scales the centred gate step, so the first search meets the target where gm (s - d) equals it and the second where gm (s + d) does. The offset cancels in the mean of 1/gm, not in the mean of the two codes. The replica's gm goes roughly as (12.7 + code)^0.7 (I_0 = 280 uA and 22 uA a code into the quarter-size bias diode, and 1.9% of gm a code at tt from `code_step_mv` over `sense_mv`), so the mean code lies about split^2 / 171 above the code that cancels the offset, whatever its sign. The calibrator also rounded an odd sum up, which added half a code to every sample whose searches summed odd.

### What the 100 samples showed

`make mc MC_JOBS=2 MC_DIR=build/mc_base` (2026-12-23, design of commit 8da8bfa, seed 1) reproduced the case. That design's merged core gave each device the summed width of its fingers, which the kit's threshold terms take differently from a finger's width (commit 3851d40 keeps the finger's width with mult), and its split had a sigma of 5.4 codes against 7.0 on the per-finger core of commit c9bb24e.

| Figure | Value |
|---|---|
| Split (second search less first), sigma | 5.39 codes, from -14 to +12 |
| Held code less the nominal run's (24), mean | +0.21 codes |
| Slope of that against the split squared | 0.0086 codes a code squared, standard error 0.0038 (split^2 / 171 gives 0.0058) |
| Held code less the mean of the searches | +0.5 in each of the 57 samples with an odd sum, 0 in the rest |
| Mid-band S21, mean and sigma | 10.384 dB, 0.220 dB |
| Mean less and plus three sigma, from the tt run (10.369 dB) | -0.646 dB, +0.677 dB |

Both the lean and the round-up show. Together they are about half a code, 0.06 dB, which is a small part of the spread.

To find what the rest is, each sample's own S-parameter deck (its mismatch draw included) was rerun as two operating points at its held code, one in each swap state, by a scratch script outside the project, and the loop was split into the factors that set the cells' gm: the threshold over the step, the sense mirrors' gain, V(rext) over vth at the held code, and the cells' gm over the replica's chord. gm_cells in dB has a correlation of 1.000 with mid-band S21 over the samples.

| Term (same 100 samples) | Sigma in gm | Share of the S21 variance |
|---|---|---|
| Threshold source against the two step sources (I_TH over the mean of I_S) | 0.161 dB | 0.47 |
| Cells against the replica's chord | 0.125 dB | 0.32 |
| V(rext) over vth at the held code (code step, pair and comparator residue) | 0.064 dB | 0.13 |
| Sense mirrors (first 0.059 dB, second 0.030 dB) | 0.068 dB | 0.11 |
| Threshold against step resistors | 0.026 dB | 0.02 |

The largest term is the ratio of the threshold current to the step currents. MTH (40 by 1 um) and MSP and MSN (20 by 1 um) mirror the reference at about gm/Id = 13, so their threshold mismatch gives 1.9% of current ratio a sigma. Scaling that term by a quarter in the same samples gives a sigma of 0.171 dB and -0.50/+0.53 dB about tt (an estimate, not a run).

### Attempts

1. Calibrator (commit b695782). The held code is the mean of the searches less 3 split^2 / 64 eighths of a code (split^2 / 171 codes), rounded half to even, so that an odd sum rounds either way. The sequence and its 31 cycles do not change. The logic testbench checks the held code of every calibration against its own arithmetic and adds a 20-code split (searches 40 and 20 hold 28, where the plain mean rounded up gave 30), 5,467 checks with none failed, and the calibrator fault fails 1,095 of them. The reset test finds no unknown output. The flow routes it with no violation and 0.76 ns (slow) and 0.21 ns (fast) of hold slack, in 429 cells and 10,370 um2 of core against 223 cells and 5,507 um2 (`bash flow/run.sh`, 2026-12-23). On nominal devices both searches end on the same code, so tt holds code 24 and 10.378 dB as before (`signoff sim` rf at tt on commit 3851d40 with this RTL). It was not run over 100 samples alone. Applied to the searches of the 100 samples above it holds a mean code 0.27 below the nominal one, and with the samples' S21 slope of 0.118 dB a code it would give a sigma near 0.209 dB and -0.67/+0.59 dB about tt, so it cannot meet the aim by itself. It is kept, because it removes the lean at its cause, and it is part of the run of attempt 2.
2. Threshold and step sources at L = 4 um (commit f86fcfb, with attempt 1). MTH is 112 fingers of 2 by 4 um and MSP and MSN 56 each, against 20 and 10 fingers of 2 by 1 um, which cuts their threshold mismatch by about four and keeps their ratio. The reference diode and the DAC are untouched, so the DAC's currents do not move. At four times the width only, vth fell to 179 mV and tt to 10.208 dB (code 23), because an L = 4 finger carries 0.72 of a quarter of an L = 1 finger's current at the diode's Vgs, so the fingers were raised by 1.4. With them tt holds code 24 at 10.378 dB, `sense_mv` 253.0 and headroom 1.59, and ss, 1.71 V, 85 C with low R and C holds code 29 at 10.792 dB (rf testbench at each, `signoff sim`, 2026-12-23). A first 100-sample run of this commit was stopped after 29 samples, because the calibrator that d_cosim loaded was still the old one (a stale build). Those 29 samples gave a sigma of 0.190 dB. `make mc MC_JOBS=3 MC_DIR=build/mc_a2` (2026-12-23, commit f86fcfb with the rebuilt calibrator, seed 1) then gave the figures below. No sample raised `cal_fault`.

| Figure | Value |
|---|---|
| Split, sigma | 5.86 codes, from -15 to +13 |
| Held code less the nominal run's (24), mean | +0.06 codes |
| Slope of that against the split squared | 0.0020 codes a code squared, standard error 0.0027 |
| Mid-band S21, mean and sigma | 10.370 dB, 0.181 dB, from 9.907 to 10.836 dB |
| Mean less and plus three sigma, from the tt run (10.378 dB) | -0.552 dB, +0.535 dB |
| Sample farthest from the tt run | 0.471 dB |

The held code no longer leans with the split, and the spread at tt meets the aim of 0.6 dB. `make mc MC_CORNER=ss_hot_low_rc MC_SAMPLES=24 MC_DIR=build/mc_ss_hot MC_JOBS=2` (same day, commit and seed) gave no `cal_fault`, a least headroom of 1.30, and mid-band S21 from 10.453 to 11.056 dB (mean 10.786 dB, sigma 0.148 dB), so every sample lies within 0.68 dB of the tt run, against 1.018 dB on the design of commit c9bb24e. The crossing's own run holds code 29 at 10.792 dB, and the mean held code lies on it.

The operating points of the tt samples, rerun on this commit, leave the replica against the cells as the largest term (0.143 dB in gm, 0.61 of the S21 variance), then V(rext) over vth at the held code (0.15), the sense mirrors (0.14) and the sources' ratio (0.083 dB, 0.10, which also holds the unchanged NMOS sink pair, not measured apart). Both attempts are kept.

With both changes the rf and pulse testbenches at the three corners (`signoff sim` with `--samples 0`, 2026-12-23, commit f86fcfb) meet every binding row. tt holds code 24 at 10.378 dB, ss_cold code 26 at 9.823 dB and ff_hot code 22 at 10.675 dB, with both searches on one code and `cal_fault` low at each. The least S21 is 9.646 dB (ss_cold), S11 and S22 are at most -13.58 and -16.16 dB, K is at least 1.87 and \|delta\| at most 0.80, `sense_mv` is at least 220 mV and headroom at least 1.56. The pulse testbench takes 31 cycles at each corner, with `vg_line` within 0.10 mV at `cal_done`, decisions settled to 0.45 mV, and 19.2 to 27.1 mW (22.9 mW at tt). The pulse run at tt loaded the calibrator of commit 8da8bfa through a stale build, which holds the same code when both searches agree, as they do on nominal devices. The flatness stretch row is still missed at ss_cold (2.32 dB) and ff_hot (1.03 dB).

### With the four-string threshold

The threshold of "Decisions judged by their error" needs four times the current, so on the design of commit fd019b9 MTH is 448 fingers of 2 by 4 um against 56 for each step source, the same unit at the ratio 8 to 1. `make mc` (2026-12-23, commit fd019b9, seed 1, 100 samples at tt) gave the figures below, with no `cal_fault`.

| Figure | Value |
|---|---|
| Split, sigma | 6.64 codes, from -13 to +21 |
| Held code less the nominal run's (24), mean | +0.36 codes |
| Slope of that against the split squared | -0.0013 codes a code squared, standard error 0.0020 |
| Mid-band S21, mean and sigma | 10.415 dB, 0.172 dB, from 9.791 to 10.831 dB |
| Mean less and plus three sigma, from the tt run (10.378 dB) | -0.480 dB, +0.554 dB |
| Sample farthest from the tt run | 0.588 dB |

`make mc MC_CORNER=ss_hot_low_rc MC_SAMPLES=24 MC_DIR=build/mc_ss_hot` (same day, commit and seed) raised no `cal_fault`. Mid-band S21 ran from 10.593 to 11.168 dB (mean 10.894 dB, sigma 0.149 dB), so every sample lies within 0.79 dB of the tt run and mean plus three sigma 0.96 dB above it. The crossing's own run holds code 30, the searches of the samples ended from 20 to 46, and the least headroom of a sample was 1.20, below the 1.25 that the project row holds on nominal devices at the three corners. Both aims are met on this design, and the spread cases leave `signoff/pending`. The same run on the trimmed design (2026-12-24, design of commit 84158c0, seed 1) gave a least headroom of 1.29 over its 24 samples, every sample within 0.68 dB of tt and no `cal_fault`. The trim's devices draw their own mismatch, so these are other draws, and nothing was changed for the headroom. The headroom row left `signoff/pending` with that run.

## Gain step

The step follows the plan's cascode steering. Each cell's cascode is seven 24-finger units of a quarter of the common-source device: four signal units on the drain line and three dump units, of which four are on in every step. The dump units drain to a pin of their own, `vdump`. The runs below used `signoff sim` on a copy of `signoff/cuadamp.toml` that simulates the schematic core (the core was being redrawn), at the held code and trim that each corner's rf run calibrated, on 2026-12-24 with the circuit of commit 19d95d5 unless a line names another.

### Dump current through vdd

Design review row 28 was reproduced first. With `vdump` tied to `vdd` inside the chip (S-parameter decks of the rf bench at tt, code 23, trim 16), the -12 dB step read 10.88 dB at 0.5 GHz, 1.12 dB short of its nominal, and 0.77 dB short at 0.3 GHz. The -6 dB step moved by up to 0.51 dB against the same deck with `vdump` on its own package. With its own pin, the -6 dB deck with `vdump` on an ideal supply instead of its 0.1 ohm and 1 nH differs by 0.015 dB at most.

### Gate switches

The first cut gave each unit gate its own 0.25 pF MIM (eight times its gate capacitance) behind a 4 um PMOS switch from the cell's cascode node g2. At tt the -6 dB step read 0.69 dB deep near 0.5 GHz and the -12 dB step 0.49 dB. The signal units' Cgd carries the drain line's swing into their gates, and behind a switch of several kohm the gates followed it, which the dump units' gates did not. The unit MIMs also took their charge from vcas at every change of step: vcas fell by 137 to 170 mV and was still 20 mV low 400 ns later. Each unit's gate now reaches g2 through a 40 um PMOS (about 700 ohm at ss_cold, scaled from an operating point of a 10 um device), with the 1 pF MIM back on g2 and none on the unit gates. The error at tt became 0.31 to 0.36 dB (-6 dB) and 0.24 to 0.30 dB (-12 dB), nearly flat over the band, and vcas dips by 36 to 50 mV.

### Output conductance

What is left is the units' output conductance. In a step the signal units' drain voltage pushes current back into the shared mid node, and the dump units carry part of it away, so each step is a little deeper than its share of the units. At ss_cold, where the switches are weakest, it grows toward 1.5 GHz (0.49 dB at -6 dB), and at ff_hot its low-frequency part is largest (0.42 dB). Cascode units at L = 0.18 um cut it to 0.15 to 0.26 dB at tt, but the replica's cascode would have to follow, with the drawn core's finger pitch. The dump pair is drawn with 45 fingers instead of 48 instead, so the steps are centred: -5.75 dB and -11.76 dB from the sizes, and the worst error over the band is 0.10 and 0.03 dB (-6 and -12 dB) at tt, 0.25 and 0.24 dB at ss_cold and 0.17 and 0.05 dB at ff_hot, the largest near 1.5 GHz at ss_cold (rf bench on the schematic core, commit of this note's circuit with the 45-finger pair). The common-source device then sees 3.875 units in a step instead of 4, which moves its drain by a few mV. The cell bench holds the cell's own steering ratio within 0.2 dB of the sizes at every corner (rows `cell_step6` and `cell_step12`). Over 10 mismatch samples at tt the cell's -12 dB step spreads by 0.14 dB a sigma (one signal unit of 90 um), which the four cells average.

### Step error on the drawn core

The first CI run of the drawn core (2026-12-24, commit 54edc77) missed `step12_error` at ss_cold: 0.58 dB at 1.5 GHz, against 0.24 dB on the schematic core, with the error rising from about 0 at 0.1 GHz. The extraction puts 4 to 6 fF from the drain tap onto each signal unit's gate strap, on top of the units' own Cgd, and the switches' 700 ohm at ss_cold let those gates move. The S-parameter decks of that run at ss_cold, rerun with the core's netlist edited, gave these worst errors at 1.5 GHz (-6 dB, -12 dB): switch bodies on g2 instead of vdd 0.28 and 0.40 dB; dump pair at 43 fingers 0.29 and 0.42 dB; 250 fF more on every unit gate 0.23 and 0.19 dB, at the cost of charge from vcas; switches twice as wide 0.21 and 0.30 dB. The switches are now 80 um a unit in 8 um fingers, with the same finger count, so the switch row is 4 um taller and the upper MIMs and planes moved up by 4 um. On the drawn core (`signoff sim signoff/cuadamp.toml rf --samples 0` at each corner, 2026-12-24) the worst step errors over the band are 0.10 and 0.14 dB at tt, 0.21 and 0.30 dB at ss_cold and 0.17 and 0.10 dB at ff_hot. The group delay at 0.8 GHz then moves by 8.8, 9.7 and 10.1 ps between full gain and the steps, so the stretch aim of 10 ps is missed at ff_hot by 0.1 ps.

### Settling

After a change of step the cells' DC current in the drain line falls or rises by up to three quarters (7.8 mA at tt). The 1 uH drain choke holds its current, and the difference flows into R_TD and through the output DC block into the load, an LC of the choke and the 470 pF block that decays with about 42 ns and rings at 3.7 MHz. rf_out jumps by 150 to 190 mV and stays within 1 mV after 180 ns at ss_cold, 187 ns at tt and 197 ns at ff_hot (step bench, code 23 and trim 16 tied, schematic core, 40 um switches), and after 186, 189 and 199.5 ns on the drawn core with the 80 um switches (CI run of commit 0d9b929). The same deck with vcas from an ideal source gave 197.5 ns at ff_hot, so the slow part is the choke and not the bias. A DC bleed at the line's end, a copy of the dumped units with its gate on `vg_line`, would hold the choke's current; a first try sized for one cell cut the jump only by its share, and the full bleed would draw 8.4 mA more at ff_hot in the -12 dB step, three cells' area of devices. It was not built, and the margin of 0.5 ns at ff_hot stands as an open hazard.

### Drawn core

Each cell keeps its 66 um slot. The signal units form the old cascode row, the dump units a row above it, and the gate switches a row of their own in an n-well at vdd, each pull-down below its switch. The mid node reaches the dump row through third-metal straps at both ends, and the dump bus and the four cut lines run across the core in fourth metal. The upper MIMs and the vdd plane moved up by 17.6 um, and the core grew from 20,898 to 26,257 um2. The drain taps' wiring grew from about 160 to 205 fF, so the drain MIMs went from 24.61 to 24.28 um and the gate MIMs from 21.42 to 21.36 um, in the layout and in `spice/cuadamp_core.spice` alike (taps 1.590 and 1.588 pF at tt, `signoff run signoff/cuadamp_core.toml` on commit 8cd2e07). The redraw met these failures on the way:

- Third-metal pads over separate via blocks of the dump row stood 0.2 um apart (m3.2). Each run of blocks now has one strip.
- A via1 on the PMOS gate rings stood proud of the 0.23 um ring bar (via.5a), which a small first-metal pad fixed.
- Third metal must keep 1.2 um from the MIMs' bottom plate and 1.34 um from capm (capm.2b_a, capm.11). The straps' ends and their via3 moved down and the plane up.
- With its gate contact on top only, the kit's generator shifts a device's channel down by 0.155 um, which put the pull-downs' diffusion 0.26 um from the tap strip (difftap.3). Moving them put their gate poly 0.08 um from the switches' (poly.2), so the switch row went up 0.3 um.
- Substrate tap strips under the dump row and the switches tripled the ground net's resistors in the extraction with resistance (56,000), and the rise bench ran past its time-out. They are now bare metal without taps (Open hazards).
- On the larger network the core decks ran past 10 minutes with ngspice's default solver, and they now use KLU (neither runs `.noise`). Their sweep points then often needed gmin stepping in the kit's HSPICE compatibility mode, about 10 s a point, which came and went with the extraction's node order (Rise bench time-out, below). The gate sweeps for the 35 mS point now take 20 mV steps instead of 2 mV, which moved the point by 0.4 mV and the rise by 0.01 mV against a 2 mV sweep, and the rise bench's own time-out is 20 minutes.

### Rise bench time-out

The rise bench ran into its 20-minute time-out in the CI run of commit 0d9b929 and again in a rerun of the core's configuration, and met its row (1.82 mV, in about 2 minutes) in a clean clone of the same circuits on 2026-12-24. signoff's extraction with resistance gives the same 27,424 wiring resistors each time, from 1.8 mohm to 2e12 ohm, but Magic writes the mesh's nodes in another order from one extraction to the next (three orders in six extractions). In some orders KLU, at ngspice's default pivot threshold (pivrel 1e-3), took pivots under which dynamic gmin stepping, true gmin stepping and source stepping all failed, at the first sweep point or at the final operating point, and the transient operating point that followed ran for minutes. With pivrel at 0.1 the rise deck converged without gmin stepping in each of eight orders tried (five from Magic and three from shuffling one of them, among them the three that had failed), in 30 to 39 s each, with the same cell currents to ten digits and the same rise (1.8207 mV). These runs were made outside CI on 2026-12-24 and 25 on the circuits of commit a41be4f. With pivrel at 0.1 the core testbench's sweep still needed gmin stepping at every point in three of four orders tried, and it converged in all four at either threshold, so it keeps the default.

### Decision bench time-out

The decision bench at ff_hot ran past its 8-minute time-out in the `.ci/run` of commit 159f81c on 2026-12-25, and the whole circuit's configuration ended SIGNOFF FAIL. The same bench's longest run had been 434 s in the CI runs of commits 0d9b929 and 7408b38, and the pulse bench's 517 s against its 10 minutes. The gain step doubled the whole circuit's run times, and the time-outs set before it kept too little margin for a machine whose eight cores are shared by the runs. The decision and pulse benches now have 15 minutes, about twice their longest runs.

### Calibration in a step

The calibration touches only the replica pair, the terminations' trim and `vg_line`, so it gives the same codes in every step. The rf bench's calibration deck at tt with `att1` high (-12 dB) held code 23 (searches 23 and 23) and trim 16, as at full gain (2026-12-24, commit 19d95d5, schematic core).

### Compression

Design review row 33 holds in part. At full gain the drain swing compresses first, near +0.4 dBm in, so the steps do raise the input compression point, to +4.6 dBm at -6 dB and +7.0 dBm at -12 dB (compression bench at tt). Before that, the common-source devices' square law makes the gain expand, by 0.5 dB at -9.3 dBm in at full gain, -6.6 dBm at -6 dB and -7.9 dBm at -12 dB, and that onset is set at the input in every step. The step therefore protects the stages after cuadamp and not the input, as the datasheet says.

## Open hazards

- The schematics write a multi-finger device as one instance of its summed width with nf fingers, so at ss and ff the schematic-only blocks and the schematic core of `.noise` get a smaller corner threshold shift than fingers drawn one by one (Merged fingers in the whole circuit, above). The effect on the noise figure at ss_cold is about 0.03 dB.
- While `rst_n` is low the hold switch is closed at the reset code (26), so a recalibration moves the gain until the new code is held.
- With the trim tied at code 0, S11 at 0.1 GHz is -10.10 dB at ff, 85 C with high R and C, and the design review found -9.97 dB at ff, 1.89 V, 85 C with high R and low C, a pairing that the crossings do not hold (design review, row 36). The trim holds codes near 24 to 27 with high R, and code 0 means a poly factor below the range, which raises `cal_fault`.
- The trim's mirror and comparator draw about 3 mA from the assertion of `rst_n` to edge 30 of the calibration, so a part held in reset draws that much more than a calibrated one.
- The step bench settles within 1 mV at 199.5 ns at ff_hot on the drawn core against a row of 200 ns (CI run of commit 0d9b929), because the 1 uH drain choke and the 470 pF output DC block set the decay (Gain step, Settling). A part with a smaller choke settles sooner, and one with a larger choke later.
- The dump row of each cell lies about 11 um and the pull-downs about 13 um from the nearest substrate tap, since tap strips there tripled the ground's resistors in the extraction with resistance (Gain step, Drawn core). DRC as signoff runs it passes, but the kit's latch-up rules on tap distance were not read or checked here.
