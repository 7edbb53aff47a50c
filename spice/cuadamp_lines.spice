* ARTIFICIAL LINE
* Four constant-k T sections with an m-derived bisected pi half-section (m = 0.6) at
* each end (Pozar, Microwave Engineering, periodic structures and filters; Bowers and
* Riehl, Broadband Microwave Distributed Amplifier, section VI). Each end's series arm
* (m L/2) and the outer half of the first T (L/2) are drawn as one 3.184 nH inductor.
* The tap capacitance is in the core.
.subckt cuadamp_line a t1 t2 t3 t4 b vss
Xshunt_a a sa cuadamp_ind l=2.123n
XCshunt_a sa vss sky130_fd_pr__cap_mim_m3_1 W=15.29 L=15.29 MF=1 m=1
Xend_a a t1 cuadamp_ind l=3.184n
X12 t1 t2 cuadamp_ind l=3.98n
X23 t2 t3 cuadamp_ind l=3.98n
X34 t3 t4 cuadamp_ind l=3.98n
Xend_b t4 b cuadamp_ind l=3.184n
Xshunt_b b sb cuadamp_ind l=2.123n
XCshunt_b sb vss sky130_fd_pr__cap_mim_m3_1 W=15.29 L=15.29 MF=1 m=1

* TAP WIRE LOADS
Cw1 t1 vss 10f
Cw2 t2 vss 10f
Cw3 t3 vss 10f
Cw4 t4 vss 10f
.ends cuadamp_line

* AMPLIFIER WITH LINES AND TERMINATIONS
.subckt cuadamp_rf rf_in rf_out vg_line vcas vdd vss drain_a drain_b step_p step_n swap swap_b

* GATE LINE
Xblock_in rf_in gin cuadamp_dcblock
Xgate gin g1 g2 g3 g4 gend vss cuadamp_line

* GATE TERMINATION, 50 OHM
* Four 200 ohm sections in parallel, because the poly head resistance alone
* is near 60 ohm.
XRtg1 gend vg_line vss sky130_fd_pr__res_high_po_5p73 L=2.25 mult=1 m=1
XRtg2 gend vg_line vss sky130_fd_pr__res_high_po_5p73 L=2.25 mult=1 m=1
XRtg3 gend vg_line vss sky130_fd_pr__res_high_po_5p73 L=2.25 mult=1 m=1
XRtg4 gend vg_line vss sky130_fd_pr__res_high_po_5p73 L=2.25 mult=1 m=1
XCvg vg_line vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55

* DRAIN FEED AND TERMINATION, 50 OHM
Xchoke vdd dend cuadamp_choke
XRtd1 dend vdd vss sky130_fd_pr__res_high_po_5p73 L=2.25 mult=1 m=1
XRtd2 dend vdd vss sky130_fd_pr__res_high_po_5p73 L=2.25 mult=1 m=1
XRtd3 dend vdd vss sky130_fd_pr__res_high_po_5p73 L=2.25 mult=1 m=1
XRtd4 dend vdd vss sky130_fd_pr__res_high_po_5p73 L=2.25 mult=1 m=1

* DRAIN LINE
Xdrain dend d1 d2 d3 d4 dout vss cuadamp_line
Xblock_out dout rf_out cuadamp_dcblock

Xcore g1 g2 g3 g4 d1 d2 d3 d4 drain_a drain_b step_p step_n swap swap_b vcas vdd vss cuadamp_core
.ends cuadamp_rf
