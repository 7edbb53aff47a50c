cuadamp comparator offset and kickback

* SUPPLY
Vdd vdd 0 {vdd}

* STROBE THROUGH A KIT BUFFER
Vclk clk_src 0 PULSE(0 {vdd} 250n 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk 50
Xclkbuf clk 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* THRESHOLD SIDE, 13.1 KOHM AND 10 PF
Vth th_src 0 0.262
Rth th_src inn 13.1k
Cth inn 0 10p

* SENSE SIDE, 1 KOHM WITH 10 PF ON CHIP AND 2 PF OF BOARD
* The difference steps by 0.5 mV at each strobe falling edge, from -6 mV up to +6 mV and back.
Vdiff diff 0 PWL(
+ 0 0 200n -0.006 300n -0.006 300.5n -0.0055 400n -0.0055 400.5n -0.005
+ 500n -0.005 500.5n -0.0045 600n -0.0045 600.5n -0.004 700n -0.004
+ 700.5n -0.0035 800n -0.0035 800.5n -0.003 900n -0.003 900.5n -0.0025
+ 1000n -0.0025 1000.5n -0.002 1100n -0.002 1100.5n -0.0015 1200n -0.0015
+ 1200.5n -0.001 1300n -0.001 1300.5n -0.0005 1400n -0.0005 1400.5n 0
+ 1500n 0 1500.5n 0.0005 1600n 0.0005 1600.5n 0.001 1700n 0.001
+ 1700.5n 0.0015 1800n 0.0015 1800.5n 0.002 1900n 0.002 1900.5n 0.0025
+ 2000n 0.0025 2000.5n 0.003 2100n 0.003 2100.5n 0.0035 2200n 0.0035
+ 2200.5n 0.004 2300n 0.004 2300.5n 0.0045 2400n 0.0045 2400.5n 0.005
+ 2500n 0.005 2500.5n 0.0055 2600n 0.0055 2600.5n 0.006 2700n 0.006
+ 2700.5n 0.006 2800n 0.006 2800.5n 0.0055 2900n 0.0055 2900.5n 0.005
+ 3000n 0.005 3000.5n 0.0045 3100n 0.0045 3100.5n 0.004 3200n 0.004
+ 3200.5n 0.0035 3300n 0.0035 3300.5n 0.003 3400n 0.003 3400.5n 0.0025
+ 3500n 0.0025 3500.5n 0.002 3600n 0.002 3600.5n 0.0015 3700n 0.0015
+ 3700.5n 0.001 3800n 0.001 3800.5n 0.0005 3900n 0.0005 3900.5n 0 4000n 0
+ 4000.5n -0.0005 4100n -0.0005 4100.5n -0.001 4200n -0.001
+ 4200.5n -0.0015 4300n -0.0015 4300.5n -0.002 4400n -0.002
+ 4400.5n -0.0025 4500n -0.0025 4500.5n -0.003 4600n -0.003
+ 4600.5n -0.0035 4700n -0.0035 4700.5n -0.004 4800n -0.004
+ 4800.5n -0.0045 4900n -0.0045 4900.5n -0.005 5000n -0.005
+ 5000.5n -0.0055 5100n -0.0055 5100.5n -0.006)
Bsense sense_src 0 V = 0.262 + v(diff)
Rsense sense_src inp 1k
Csense inp 0 10p
Cboard inp 0 2p

* DEVICE AND ITS NEXT STAGE
Xdut inp inn strobe out vdd 0 cuadamp_comparator
Xload out 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 0.1n 5.2u 0 0.5n
let vmid = 0.5 * v(vdd)
let swing = v(out) - vmid
meas tran t_up when swing=0 rise=1 from=300n
meas tran t_down when swing=0 fall=1 from=2.7u
let k_up = floor((t_up - 250n) / 100n)
let k_down = floor((t_down - 250n) / 100n)
let up_mv = -6 + 0.5 * k_up - 0.25
let down_mv = 6 - 0.5 * (k_down - 25) + 0.25
let offset = (up_mv + down_mv) / 2
let hysteresis = up_mv - down_mv
echo offset_mv = $&offset
echo hysteresis_mv = $&hysteresis
meas tran inn_max max v(inn) from=300n to=5.2u
meas tran inn_min min v(inn) from=300n to=5.2u
let kick = 1000 * max(inn_max - 0.262, 0.262 - inn_min)
echo kickback_mv = $&kick
let t_edge = 250n + k_up * 100n
meas tran t_strobe when v(strobe)=vmid rise=1 from=$&t_edge
let delay = (t_up - t_strobe) * 1e9
echo delay_ns = $&delay
.endc
.end
