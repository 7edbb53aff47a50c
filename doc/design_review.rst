Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked by hand through the plan, fixed there, and is covered by a bench or a run of the project. A second reading of the plan added one case on how the extracted core is gated. The figures that close each row are in the README's results table, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The bias node also carried the input DC block through the gate termination, the gate line and the source, with poles at 9 ns and 6 us. At each strobe the node had made about a fifth of its move, so every trial read "gm low" and the search ended at code 63 with ``cal_fault`` at every corner.
     - serious
     - Two nodes. ``vg_cal`` holds only the bias diode, the replica gates and 10 pF. ``vg_line`` holds the gate line, R_TG, 100 pF and the 1 nF DC block. The hold switch between them is open while the calibrator searches.
     - ``rf`` and ``pulse`` benches print the held code, both search codes and ``cal_fault`` at every corner. ``make plot`` draws ``vg_cal`` and ``vg_line`` through one calibration.
   * - 2
     - The comparator output reached the calibrator through an inverter, so a bit was cleared when gm was low. At typical the code ended at 0 (S21 near 5 dB), at ss_cold at 63.
     - serious
     - A kit buffer from the latch's true output. ``cmp`` is high when gm is above target, and a high ``cmp`` clears the trial bit.
     - The whole-circuit runs of finding 1, which land inside the code range only with the right polarity. The calibrator's own self-checking bench is not built yet and is listed in ``signoff/pending``.
   * - 3
     - The replica pair's threshold mismatch (3 to 5 mV sigma at an eighth of the cell) is 10 to 15% of a 30 mV step, about 1 dB of mid-band gain a sigma.
     - serious
     - A 60 mV step centred on the cells' bias, and two searches with the step and the first sense mirror swapped, holding the mean code.
     - The ten-sample rows ``s21_mid_mc_low`` and ``s21_mid_mc_high`` with their goals. The ``rf`` bench prints both search codes for every sample.
   * - 4
     - A one-sided step measures gm 15 mV above the cells' bias, 7 to 10% high and drifting with temperature. Together with the MIM corner (5% on Z0) and 1.1 dB of line loss, ss_cold sat 0.9 dB or more below typical.
     - serious
     - The centred step of finding 3, a 35 mS target a cell, and a spread budget carrying the MIM corner at 0.45 dB.
     - Rows ``s21_mid_low``, ``s21_mid_high`` and ``s21_min`` at every corner, with the spread goals.
   * - 5
     - The threshold node ``vth`` was a bare 13 kohm node. The comparator's kickback moved it by tens of mV and it recovered in about 2 ns, while the rext pin moved by a few mV.
     - serious
     - 10 pF MIMs on ``vth`` and on the rext input on chip.
     - The ``comparator`` bench strobes it from 13.1 kohm and 1 kohm with their capacitors and prints ``offset_mv`` at every corner.
   * - 6
     - Under a cascode the common-source device shows Cgs + 2 Cgd, about 0.26 pF, not 60 fF. MIMs drawn for 60 fF put the gate line at 47 ohm and 3.8 GHz.
     - moderate
     - Line MIMs sized from the capacitances that the sized cell shows.
     - The ``cell`` bench prints gm, input and output capacitance at the calibrated bias. The ``rf`` bench's S11 and S22 rows.
   * - 7
     - The rf bench repeated the pulse bench's ramp and calibration, 16 times a CI run, with default TMAX and an undamped inductor resonance ringing at every clock edge. CI missed its 30 minutes on two cores.
     - moderate
     - The rf bench calibrates from a DC operating point at the reset code. Every transient has an explicit TMAX, and the inductor model's self-resonance is damped.
     - The time of each bench in the CI log, recorded in the README.
   * - 8
     - The S21, S11, S22, K and \|delta\| rows were judged only on the schematic core. A layout that adds resistance at a cascode gate could take K below 1 in ff_hot while DRC, LVS and the core's one row pass.
     - serious
     - Once the core is drawn, the rf bench's S-parameter runs take the core extracted in the same CI run (``parasitics = "c"`` on its cells), and noise stays on the schematic. Each figure says which netlist made it.
     - Not built yet: the drawn core and this rule stand in ``signoff/pending``.
   * - 9
     - The planned circuit fault that shorts a cell's cascode gate damping resistor is not caught. With ``vcas`` fed from a pure MIM, K stays near 11 with the resistor shorted, so no row fails.
     - moderate
     - The fault is replaced by one in the comparator (``comparator_reset_width``). Its reset device on ``node_p`` is drawn 2 um wide where the other three are 1 um, which unbalances the two integration nodes and moves the offset. The damping short waits for a modelled ``vcas`` route, as the design notes describe.
     - ``signoff run --only faults``, where the ``comparator`` bench reads an offset from -2.75 mV (ss_cold) to -5.25 mV (ff_hot) with the fault and fails ``comparator_offset``.
