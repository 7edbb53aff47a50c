cuadamp comparator offset and kickback, with the swap low and high

* SUPPLY
Vdd vdd 0 {vdd}

* STROBE THROUGH A KIT BUFFER
Vclk clk_src 0 PULSE(0 {vdd} 250n 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk 50
Xclkbuf clk 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* SWAP THROUGH A KIT BUFFER AND INVERTER, AS IN THE LOGIC
* It rises 25 ns after strobe 161 falls, the last decision of the first pass.
Vswap swap_src 0 PWL(0 0 16425n 0 16425.5n {vdd})
Rswap swap_src swap_in 50
Xswapbuf swap_in 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
Xswapinv swap 0 0 vdd vdd swap_b sky130_fd_sc_hd__inv_2

* THRESHOLD SIDE, 3.4 KOHM AND 10 PF
* R_TH is four strings of nine units, 3.4 kohm at ss_cold, the highest corner.
Vth th_src 0 0.262
Rth th_src inn 3.4k
Cth inn 0 10p

* SENSE SIDE, 1 KOHM WITH 10 PF ON CHIP AND 2 PF OF BOARD
* V(rext) - vth steps by 0.5 mV at each strobe falling edge. Strobes 0 to 80
* ramp it from -20 mV up to +20 mV and strobes 81 to 161 back down, with the
* swap low. Strobes 162 and 163 hold -20 mV while the swap settles, and
* strobes 164 to 325 repeat both ramps with the swap high.
Vdiff diff 0 PWL(
+ 0n 0 200n -0.02 300n -0.02 300.5n -0.0195 400n -0.0195 400.5n -0.019
+ 500n -0.019 500.5n -0.0185 600n -0.0185 600.5n -0.018 700n -0.018
+ 700.5n -0.0175 800n -0.0175 800.5n -0.017 900n -0.017 900.5n -0.0165
+ 1000n -0.0165 1000.5n -0.016 1100n -0.016 1100.5n -0.0155 1200n -0.0155
+ 1200.5n -0.015 1300n -0.015 1300.5n -0.0145 1400n -0.0145 1400.5n -0.014
+ 1500n -0.014 1500.5n -0.0135 1600n -0.0135 1600.5n -0.013 1700n -0.013
+ 1700.5n -0.0125 1800n -0.0125 1800.5n -0.012 1900n -0.012 1900.5n -0.0115
+ 2000n -0.0115 2000.5n -0.011 2100n -0.011 2100.5n -0.0105 2200n -0.0105
+ 2200.5n -0.01 2300n -0.01 2300.5n -0.0095 2400n -0.0095 2400.5n -0.009
+ 2500n -0.009 2500.5n -0.0085 2600n -0.0085 2600.5n -0.008 2700n -0.008
+ 2700.5n -0.0075 2800n -0.0075 2800.5n -0.007 2900n -0.007 2900.5n -0.0065
+ 3000n -0.0065 3000.5n -0.006 3100n -0.006 3100.5n -0.0055 3200n -0.0055
+ 3200.5n -0.005 3300n -0.005 3300.5n -0.0045 3400n -0.0045 3400.5n -0.004
+ 3500n -0.004 3500.5n -0.0035 3600n -0.0035 3600.5n -0.003 3700n -0.003
+ 3700.5n -0.0025 3800n -0.0025 3800.5n -0.002 3900n -0.002 3900.5n -0.0015
+ 4000n -0.0015 4000.5n -0.001 4100n -0.001 4100.5n -0.0005 4200n -0.0005
+ 4200.5n 0 4300n 0 4300.5n 0.0005 4400n 0.0005 4400.5n 0.001 4500n 0.001
+ 4500.5n 0.0015 4600n 0.0015 4600.5n 0.002 4700n 0.002 4700.5n 0.0025
+ 4800n 0.0025 4800.5n 0.003 4900n 0.003 4900.5n 0.0035 5000n 0.0035
+ 5000.5n 0.004 5100n 0.004 5100.5n 0.0045 5200n 0.0045 5200.5n 0.005
+ 5300n 0.005 5300.5n 0.0055 5400n 0.0055 5400.5n 0.006 5500n 0.006
+ 5500.5n 0.0065 5600n 0.0065 5600.5n 0.007 5700n 0.007 5700.5n 0.0075
+ 5800n 0.0075 5800.5n 0.008 5900n 0.008 5900.5n 0.0085 6000n 0.0085
+ 6000.5n 0.009 6100n 0.009 6100.5n 0.0095 6200n 0.0095 6200.5n 0.01
+ 6300n 0.01 6300.5n 0.0105 6400n 0.0105 6400.5n 0.011 6500n 0.011
+ 6500.5n 0.0115 6600n 0.0115 6600.5n 0.012 6700n 0.012 6700.5n 0.0125
+ 6800n 0.0125 6800.5n 0.013 6900n 0.013 6900.5n 0.0135 7000n 0.0135
+ 7000.5n 0.014 7100n 0.014 7100.5n 0.0145 7200n 0.0145 7200.5n 0.015
+ 7300n 0.015 7300.5n 0.0155 7400n 0.0155 7400.5n 0.016 7500n 0.016
+ 7500.5n 0.0165 7600n 0.0165 7600.5n 0.017 7700n 0.017 7700.5n 0.0175
+ 7800n 0.0175 7800.5n 0.018 7900n 0.018 7900.5n 0.0185 8000n 0.0185
+ 8000.5n 0.019 8100n 0.019 8100.5n 0.0195 8200n 0.0195 8200.5n 0.02
+ 8400n 0.02 8400.5n 0.0195 8500n 0.0195 8500.5n 0.019 8600n 0.019
+ 8600.5n 0.0185 8700n 0.0185 8700.5n 0.018 8800n 0.018 8800.5n 0.0175
+ 8900n 0.0175 8900.5n 0.017 9000n 0.017 9000.5n 0.0165 9100n 0.0165
+ 9100.5n 0.016 9200n 0.016 9200.5n 0.0155 9300n 0.0155 9300.5n 0.015
+ 9400n 0.015 9400.5n 0.0145 9500n 0.0145 9500.5n 0.014 9600n 0.014
+ 9600.5n 0.0135 9700n 0.0135 9700.5n 0.013 9800n 0.013 9800.5n 0.0125
+ 9900n 0.0125 9900.5n 0.012 10000n 0.012 10000.5n 0.0115 10100n 0.0115
+ 10100.5n 0.011 10200n 0.011 10200.5n 0.0105 10300n 0.0105 10300.5n 0.01
+ 10400n 0.01 10400.5n 0.0095 10500n 0.0095 10500.5n 0.009 10600n 0.009
+ 10600.5n 0.0085 10700n 0.0085 10700.5n 0.008 10800n 0.008 10800.5n 0.0075
+ 10900n 0.0075 10900.5n 0.007 11000n 0.007 11000.5n 0.0065 11100n 0.0065
+ 11100.5n 0.006 11200n 0.006 11200.5n 0.0055 11300n 0.0055 11300.5n 0.005
+ 11400n 0.005 11400.5n 0.0045 11500n 0.0045 11500.5n 0.004 11600n 0.004
+ 11600.5n 0.0035 11700n 0.0035 11700.5n 0.003 11800n 0.003 11800.5n 0.0025
+ 11900n 0.0025 11900.5n 0.002 12000n 0.002 12000.5n 0.0015 12100n 0.0015
+ 12100.5n 0.001 12200n 0.001 12200.5n 0.0005 12300n 0.0005 12300.5n 0
+ 12400n 0 12400.5n -0.0005 12500n -0.0005 12500.5n -0.001 12600n -0.001
+ 12600.5n -0.0015 12700n -0.0015 12700.5n -0.002 12800n -0.002
+ 12800.5n -0.0025 12900n -0.0025 12900.5n -0.003 13000n -0.003
+ 13000.5n -0.0035 13100n -0.0035 13100.5n -0.004 13200n -0.004
+ 13200.5n -0.0045 13300n -0.0045 13300.5n -0.005 13400n -0.005
+ 13400.5n -0.0055 13500n -0.0055 13500.5n -0.006 13600n -0.006
+ 13600.5n -0.0065 13700n -0.0065 13700.5n -0.007 13800n -0.007
+ 13800.5n -0.0075 13900n -0.0075 13900.5n -0.008 14000n -0.008
+ 14000.5n -0.0085 14100n -0.0085 14100.5n -0.009 14200n -0.009
+ 14200.5n -0.0095 14300n -0.0095 14300.5n -0.01 14400n -0.01 14400.5n -0.0105
+ 14500n -0.0105 14500.5n -0.011 14600n -0.011 14600.5n -0.0115 14700n -0.0115
+ 14700.5n -0.012 14800n -0.012 14800.5n -0.0125 14900n -0.0125
+ 14900.5n -0.013 15000n -0.013 15000.5n -0.0135 15100n -0.0135
+ 15100.5n -0.014 15200n -0.014 15200.5n -0.0145 15300n -0.0145
+ 15300.5n -0.015 15400n -0.015 15400.5n -0.0155 15500n -0.0155
+ 15500.5n -0.016 15600n -0.016 15600.5n -0.0165 15700n -0.0165
+ 15700.5n -0.017 15800n -0.017 15800.5n -0.0175 15900n -0.0175
+ 15900.5n -0.018 16000n -0.018 16000.5n -0.0185 16100n -0.0185
+ 16100.5n -0.019 16200n -0.019 16200.5n -0.0195 16300n -0.0195 16300.5n -0.02
+ 16700n -0.02 16700.5n -0.0195 16800n -0.0195 16800.5n -0.019 16900n -0.019
+ 16900.5n -0.0185 17000n -0.0185 17000.5n -0.018 17100n -0.018
+ 17100.5n -0.0175 17200n -0.0175 17200.5n -0.017 17300n -0.017
+ 17300.5n -0.0165 17400n -0.0165 17400.5n -0.016 17500n -0.016
+ 17500.5n -0.0155 17600n -0.0155 17600.5n -0.015 17700n -0.015
+ 17700.5n -0.0145 17800n -0.0145 17800.5n -0.014 17900n -0.014
+ 17900.5n -0.0135 18000n -0.0135 18000.5n -0.013 18100n -0.013
+ 18100.5n -0.0125 18200n -0.0125 18200.5n -0.012 18300n -0.012
+ 18300.5n -0.0115 18400n -0.0115 18400.5n -0.011 18500n -0.011
+ 18500.5n -0.0105 18600n -0.0105 18600.5n -0.01 18700n -0.01 18700.5n -0.0095
+ 18800n -0.0095 18800.5n -0.009 18900n -0.009 18900.5n -0.0085 19000n -0.0085
+ 19000.5n -0.008 19100n -0.008 19100.5n -0.0075 19200n -0.0075
+ 19200.5n -0.007 19300n -0.007 19300.5n -0.0065 19400n -0.0065
+ 19400.5n -0.006 19500n -0.006 19500.5n -0.0055 19600n -0.0055
+ 19600.5n -0.005 19700n -0.005 19700.5n -0.0045 19800n -0.0045
+ 19800.5n -0.004 19900n -0.004 19900.5n -0.0035 20000n -0.0035
+ 20000.5n -0.003 20100n -0.003 20100.5n -0.0025 20200n -0.0025
+ 20200.5n -0.002 20300n -0.002 20300.5n -0.0015 20400n -0.0015
+ 20400.5n -0.001 20500n -0.001 20500.5n -0.0005 20600n -0.0005 20600.5n 0
+ 20700n 0 20700.5n 0.0005 20800n 0.0005 20800.5n 0.001 20900n 0.001
+ 20900.5n 0.0015 21000n 0.0015 21000.5n 0.002 21100n 0.002 21100.5n 0.0025
+ 21200n 0.0025 21200.5n 0.003 21300n 0.003 21300.5n 0.0035 21400n 0.0035
+ 21400.5n 0.004 21500n 0.004 21500.5n 0.0045 21600n 0.0045 21600.5n 0.005
+ 21700n 0.005 21700.5n 0.0055 21800n 0.0055 21800.5n 0.006 21900n 0.006
+ 21900.5n 0.0065 22000n 0.0065 22000.5n 0.007 22100n 0.007 22100.5n 0.0075
+ 22200n 0.0075 22200.5n 0.008 22300n 0.008 22300.5n 0.0085 22400n 0.0085
+ 22400.5n 0.009 22500n 0.009 22500.5n 0.0095 22600n 0.0095 22600.5n 0.01
+ 22700n 0.01 22700.5n 0.0105 22800n 0.0105 22800.5n 0.011 22900n 0.011
+ 22900.5n 0.0115 23000n 0.0115 23000.5n 0.012 23100n 0.012 23100.5n 0.0125
+ 23200n 0.0125 23200.5n 0.013 23300n 0.013 23300.5n 0.0135 23400n 0.0135
+ 23400.5n 0.014 23500n 0.014 23500.5n 0.0145 23600n 0.0145 23600.5n 0.015
+ 23700n 0.015 23700.5n 0.0155 23800n 0.0155 23800.5n 0.016 23900n 0.016
+ 23900.5n 0.0165 24000n 0.0165 24000.5n 0.017 24100n 0.017 24100.5n 0.0175
+ 24200n 0.0175 24200.5n 0.018 24300n 0.018 24300.5n 0.0185 24400n 0.0185
+ 24400.5n 0.019 24500n 0.019 24500.5n 0.0195 24600n 0.0195 24600.5n 0.02
+ 24800n 0.02 24800.5n 0.0195 24900n 0.0195 24900.5n 0.019 25000n 0.019
+ 25000.5n 0.0185 25100n 0.0185 25100.5n 0.018 25200n 0.018 25200.5n 0.0175
+ 25300n 0.0175 25300.5n 0.017 25400n 0.017 25400.5n 0.0165 25500n 0.0165
+ 25500.5n 0.016 25600n 0.016 25600.5n 0.0155 25700n 0.0155 25700.5n 0.015
+ 25800n 0.015 25800.5n 0.0145 25900n 0.0145 25900.5n 0.014 26000n 0.014
+ 26000.5n 0.0135 26100n 0.0135 26100.5n 0.013 26200n 0.013 26200.5n 0.0125
+ 26300n 0.0125 26300.5n 0.012 26400n 0.012 26400.5n 0.0115 26500n 0.0115
+ 26500.5n 0.011 26600n 0.011 26600.5n 0.0105 26700n 0.0105 26700.5n 0.01
+ 26800n 0.01 26800.5n 0.0095 26900n 0.0095 26900.5n 0.009 27000n 0.009
+ 27000.5n 0.0085 27100n 0.0085 27100.5n 0.008 27200n 0.008 27200.5n 0.0075
+ 27300n 0.0075 27300.5n 0.007 27400n 0.007 27400.5n 0.0065 27500n 0.0065
+ 27500.5n 0.006 27600n 0.006 27600.5n 0.0055 27700n 0.0055 27700.5n 0.005
+ 27800n 0.005 27800.5n 0.0045 27900n 0.0045 27900.5n 0.004 28000n 0.004
+ 28000.5n 0.0035 28100n 0.0035 28100.5n 0.003 28200n 0.003 28200.5n 0.0025
+ 28300n 0.0025 28300.5n 0.002 28400n 0.002 28400.5n 0.0015 28500n 0.0015
+ 28500.5n 0.001 28600n 0.001 28600.5n 0.0005 28700n 0.0005 28700.5n 0
+ 28800n 0 28800.5n -0.0005 28900n -0.0005 28900.5n -0.001 29000n -0.001
+ 29000.5n -0.0015 29100n -0.0015 29100.5n -0.002 29200n -0.002
+ 29200.5n -0.0025 29300n -0.0025 29300.5n -0.003 29400n -0.003
+ 29400.5n -0.0035 29500n -0.0035 29500.5n -0.004 29600n -0.004
+ 29600.5n -0.0045 29700n -0.0045 29700.5n -0.005 29800n -0.005
+ 29800.5n -0.0055 29900n -0.0055 29900.5n -0.006 30000n -0.006
+ 30000.5n -0.0065 30100n -0.0065 30100.5n -0.007 30200n -0.007
+ 30200.5n -0.0075 30300n -0.0075 30300.5n -0.008 30400n -0.008
+ 30400.5n -0.0085 30500n -0.0085 30500.5n -0.009 30600n -0.009
+ 30600.5n -0.0095 30700n -0.0095 30700.5n -0.01 30800n -0.01 30800.5n -0.0105
+ 30900n -0.0105 30900.5n -0.011 31000n -0.011 31000.5n -0.0115 31100n -0.0115
+ 31100.5n -0.012 31200n -0.012 31200.5n -0.0125 31300n -0.0125
+ 31300.5n -0.013 31400n -0.013 31400.5n -0.0135 31500n -0.0135
+ 31500.5n -0.014 31600n -0.014 31600.5n -0.0145 31700n -0.0145
+ 31700.5n -0.015 31800n -0.015 31800.5n -0.0155 31900n -0.0155
+ 31900.5n -0.016 32000n -0.016 32000.5n -0.0165 32100n -0.0165
+ 32100.5n -0.017 32200n -0.017 32200.5n -0.0175 32300n -0.0175
+ 32300.5n -0.018 32400n -0.018 32400.5n -0.0185 32500n -0.0185
+ 32500.5n -0.019 32600n -0.019 32600.5n -0.0195 32700n -0.0195 32700.5n -0.02)
Bsense sense_src 0 V = 0.262 + v(diff)
Rsense sense_src inp 1k
Csense inp 0 10p
Cboard inp 0 2p

* DEVICE AND ITS NEXT STAGE
Xdut inp inn swap swap_b strobe out vdd 0 cuadamp_comparator
Xload out 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(out) v(inn) v(strobe) v(vdd)
tran 0.1n 32.85u 0 0.5n
let vmid = 0.5 * v(vdd)
let swing = v(out) - vmid

* CROSSINGS
* Each window opens after the ramp's first decision and closes after its
* last, so an offset beyond the ramp finds no crossing. A failed measure
* keeps the value set here, and then no figure is printed.
let t_up = -1
let t_down = -1
let t_up_swapped = -1
let t_down_swapped = -1
meas tran t_up when swing=0 rise=1 from=270n to=8270n
meas tran t_down when swing=0 fall=1 from=8370n to=16370n
meas tran t_up_swapped when swing=0 fall=1 from=16670n to=24670n
meas tran t_down_swapped when swing=0 rise=1 from=24770n to=32770n

if t_up < 0 | t_down < 0 | t_up_swapped < 0 | t_down_swapped < 0
  echo Error: no crossing inside the +-20 mV ramp
else
  * strobe index of each crossing, and the midpoint of its 0.5 mV step
  let k_up = floor((t_up - 250n) / 100n)
  let k_down = floor((t_down - 250n) / 100n)
  let k_up_swapped = floor((t_up_swapped - 250n) / 100n)
  let k_down_swapped = floor((t_down_swapped - 250n) / 100n)
  let up_mv = -20 + 0.5 * k_up - 0.25
  let down_mv = 20 - 0.5 * (k_down - 81) + 0.25
  let up_swapped_mv = -20 + 0.5 * (k_up_swapped - 164) - 0.25
  let down_swapped_mv = 20 - 0.5 * (k_down_swapped - 245) + 0.25

  * OFFSETS
  * Both are V(rext) - vth where the decision changes, so with the swap high
  * the offset is near minus the one with the swap low, and their mean is
  * what the two searches leave.
  let offset = (up_mv + down_mv) / 2
  let offset_swapped = (up_swapped_mv + down_swapped_mv) / 2
  let offset_chopped = (offset + offset_swapped) / 2
  let hysteresis = up_mv - down_mv
  let hysteresis_swapped = up_swapped_mv - down_swapped_mv
  echo offset_mv = $&offset
  echo offset_swapped_mv = $&offset_swapped
  echo offset_chopped_mv = $&offset_chopped
  echo hysteresis_mv = $&hysteresis
  echo hysteresis_swapped_mv = $&hysteresis_swapped

  * KICKBACK AND DELAY
  meas tran inn_max max v(inn) from=300n to=32.85u
  meas tran inn_min min v(inn) from=300n to=32.85u
  let kick = 1000 * max(inn_max - 0.262, 0.262 - inn_min)
  echo kickback_mv = $&kick
  let t_edge = 250n + k_up * 100n
  meas tran t_strobe when v(strobe)=vmid rise=1 from=$&t_edge
  let delay = (t_up - t_strobe) * 1e9
  echo delay_ns = $&delay
end
.endc
.end
