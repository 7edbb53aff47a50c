* LINE INDUCTOR
* Loss is a constant series R that gives Q = 10 at 1 GHz. The winding capacitance
* resonates at 12 GHz, and its series R holds that resonance to Q = 3 so that it
* cannot ring in a transient.
.subckt cuadamp_ind a b params: l=3.98n
.param wres={6.283185307*12e9}
Lser a x {l}
Rser x b {6.283185307e9*l/10}
Cpar a y {1/(wres*wres*l)}
Rpar y b {wres*l/3}
.ends cuadamp_ind

* DRAIN FEED CHOKE
.subckt cuadamp_choke a b
Lchoke a x 1u
Rchoke x b 1
Cshunt a b 50f
.ends cuadamp_choke

* PORT DC BLOCK
.subckt cuadamp_dcblock a b
Cblock a x 470p
Rblock x y 0.1
Lblock y b 0.1n
.ends cuadamp_dcblock
