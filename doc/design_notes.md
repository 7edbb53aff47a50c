# Design notes

Each note is a failure that we met while building the first cut, with its cause and the fix. Figures are from `signoff sim` of one bench at one corner unless a note names another run.

## DAC range off centre

At code 32 the cells drew 2.93 mA at tt against 3.23 mA for 35 mS, so the search ended far from midscale and the corners ran out of range on one side. The bias diode runs at Vds = Vgs while a cell's common-source device sits at about 0.39 V under its cascode, and DIBL makes the diode's current the larger one at the same gate voltage. We raised the DAC's fixed current I_0 from 84 to 140 uA (140 unit fingers), which puts tt at code 28 and the corners at 25 and 30 (cell bench, then `signoff run`).

## Gate and drain terminations

A single 50 ohm res_high_po section cannot be drawn, because its head resistance alone is near 60 ohm. Each termination is four 200 ohm sections in parallel.

## Floating net in a schematic

A wire label in one of the calibration schematics did not name its net, so xschem gave the wire its own name and a middle node floated. Every named net is now a lab_pin on the wire. The calibration cells were first placed by a script that is not kept; the `.sch` files are the source.

## `pi` in a subcircuit parameter

ngspice does not know `pi` inside a subcircuit's `.param`, and the inductor model failed to load. The value is written as a number.

## Sense mirror gain

With pfet_01v8 mirrors at L = 0.15 um the sensed difference was 6% high at tt, from channel-length modulation between the two sides. The mirrors are now pfet_01v8_lvt with a cascode biased by a follower, and about 2% is left across the corners.

## Hold switch at ss_cold

The hold switch did not settle `vg_line` to `vg_cal` within the time that the calibrator gives it at ss_cold, -40 C and 1.71 V. The switch is now 40 um NMOS and 40 um PMOS at L = 0.15 um.

## Comparator kickback and hysteresis

The StrongARM's kickback moves `vth` by 2.4 to 4.1 mV at each strobe, and its offset from the real sources is -1.0 to -1.75 mV across the corners (`signoff run`, comparator bench), inside the project's 2.5 mV row. A hysteresis of up to 3 mV was seen in the first runs and 0 to 0.5 mV in the last. This is not fixed. The spread that it adds is included in the mismatch rows.

## vg_line pre-charge

`vg_line` carries 1.1 nF (100 pF of decoupling and the 1 nF input DC block through the gate line). The DAC charges it from zero at about 0.27 V/us, so a calibration started 1 us after power-up searched against a bias that was still moving. The pulse bench holds `rst_n` low for 4 us after the supply ramp, and the README states this as a requirement on the user.

## Supply decoupling resonance

The 200 pF supply decoupling and the 1 nH package inductance resonate near 360 MHz. The drain termination returns to vdd, so it lost its AC ground there, and S22 rose to -9.6 dB at tt with a step in flatness. The decoupling now goes through 2.2 ohm (about sqrt(L/C)), and S22 is -18.9 dB.

## Calibrator outputs before the first clock

Outputs of the calibrator through d_cosim are zero until the first clock edge, so the DC operating point was not at the reset code and `vg_line` floated. The rf bench now takes the operating point in a run with the code tied to 32 by kit tie cells, and starts the calibration transient from it with `.ic` on `vg_line` and `vg_cal`. The pulse bench starts from a zero supply and does not need this.

## Pulse gain from ringing

The peak of the output pulse includes the ringing of the lines, which added about 1.4 dB at tt. Pulse gain is now the ratio of the plateaus, each averaged over the middle half of the part above half height, and the peak is still printed as `pulse_peak_db`.

## Flatness at the corners (open)

The flatness stretch row is missed at ss_cold (2.30 dB) and ff_hot (1.29 dB) and met at tt (0.76 dB) (`signoff run`). At ss_cold S21 falls from 11.5 dB at 0.1 GHz to 9.2 dB at 0.9 GHz, and at ff_hot it rises from 9.5 to 10.8 dB over the same band. The tilt reverses with the poly corner (high R at ss_cold, low R at ff_hot), which points to the terminations and the damping resistors. This has not been analysed further and is listed in `signoff/pending`.

## Cascode damping fault does not move K

The planned circuit fault shorts a cell's cascode gate damping resistor and expects K below 1. With `vcas` fed from a pure MIM capacitor, K stays near 11 with the resistor shorted. K fell below 1 only with about 12 nH in the `vcas` feed. The fault needs a modelled `vcas` route (or another slip) before it can be planted, and stays in `signoff/pending`.

## Open hazards

- `rst_n` is not synchronised on chip.
- While `rst_n` is low the hold switch is closed at code 32, so a recalibration moves the gain until the new code is held.
