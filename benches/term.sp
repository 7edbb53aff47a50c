cuadamp trimmed terminations, resistance against code and off-leg admittance

.param on4=0 on3=0 on2=0 on1=0 on0=0

* SUPPLY AND RETURNS
Vdd vdd 0 {vdd}
Vret_gate ret_gate 0 0.75

* TRIM CODE
Vtrim4 trim4 0 {on4*vdd}
Vtrim3 trim3 0 {on3*vdd}
Vtrim2 trim2 0 {on2*vdd}
Vtrim1 trim1 0 {on1*vdd}
Vtrim0 trim0 0 {on0*vdd}
Vtrim4_b trim4_b 0 {(1-on4)*vdd}
Vtrim3_b trim3_b 0 {(1-on3)*vdd}
Vtrim2_b trim2_b 0 {(1-on2)*vdd}
Vtrim1_b trim1_b 0 {(1-on1)*vdd}
Vtrim0_b trim0_b 0 {(1-on0)*vdd}

* TERMINATIONS, EACH END DRIVEN AT ITS RETURN'S DC LEVEL
Vend_gate end_gate 0 dc 0.75 ac 1
Xgate end_gate ret_gate trim4 trim3 trim2 trim1 trim0 0 cuadamp_term_gate
Vend_drain end_drain 0 dc {vdd} ac 1
Xdrain end_drain vdd trim4_b trim3_b trim2_b trim1_b trim0_b vdd 0 cuadamp_term_drain

.control
set num_threads=1

* codes 0, 16 and 31 up to 1.5 GHz, in plots ac1 to ac3
ac lin 3 1k 1.5g
alterparam on4=1
reset
ac lin 3 1k 1.5g
alterparam on3=1
alterparam on2=1
alterparam on1=1
alterparam on0=1
reset
ac lin 3 1k 1.5g

* The off legs' admittance is what code 0 gains from 1 kHz to 1.5 GHz, taken
* over the conductance the same legs give when on.
foreach side gate drain
  let y0 = -ac1.vend_{$side}#branch
  let y16 = -ac2.vend_{$side}#branch
  let y31 = -ac3.vend_{$side}#branch
  let r_{$side}_c0 = 1/real(y0[0])
  let r_{$side}_c16 = 1/real(y16[0])
  let r_{$side}_c31 = 1/real(y31[0])
  let g_{$side}_ms = 1e3*(real(y31[0]) - real(y0[0]))/31
  let y_{$side}_off = mag(y0[2] - y0[0])/(real(y31[0]) - real(y0[0]))
  print r_{$side}_c0 r_{$side}_c16 r_{$side}_c31 g_{$side}_ms y_{$side}_off
end
.endc
.end
