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

* STEP UNIFORMITY
* Every code in turn, as conductance at 1 kHz. The worst step of either
* termination against its mean step, in steps, catches a leg of the wrong
* weight and a code that runs backwards. Values pass between plots as strings,
* because each analysis makes a plot of its own.
setplot const
let g_gate = vector(32)
let g_drain = vector(32)
let code = 0
while code < 32
  setplot const
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam on4 = $&bit4
  alterparam on3 = $&bit3
  alterparam on2 = $&bit2
  alterparam on1 = $&bit1
  alterparam on0 = $&bit0
  reset
  ac lin 3 1k 2k
  let g_now_gate = real(-vend_gate#branch[0])
  let g_now_drain = real(-vend_drain#branch[0])
  set g_text_gate = "$&g_now_gate"
  set g_text_drain = "$&g_now_drain"
  setplot const
  let g_gate[$&code] = $g_text_gate
  let g_drain[$&code] = $g_text_drain
  let code = code + 1
end
let dnl_steps = 0
foreach side gate drain
  let mean_step = (g_{$side}[31] - g_{$side}[0])/31
  let index = 0
  while index < 31
    let error = abs((g_{$side}[index+1] - g_{$side}[index])/mean_step - 1)
    if error > dnl_steps
      let dnl_steps = error
    end
    let index = index + 1
  end
end
print dnl_steps
.endc
.end
