cuadamp trim bench: copy ratio, comparator offset and recovery, replica codes

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
iref iref 0 dc 20u
rref iref 0 100meg
Xbias iref vbp step_p step_n vg_cal vth vdd 0 cuadamp_bias

* CONTROLS
* The trim bits are set from the control block, at the supply's level.
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Von trim_on 0 {vdd}
Vonb trim_on_b 0 0
Vbias trim_bias 0 {vdd}
Vbiasb trim_bias_b 0 0

* R_EXT WITH 10 PF ON CHIP AND 2 PF OF BOARD
* ibal adds to V(rext) for the balance and offset sweeps.
rext rext 0 1k
Cchip rext 0 10p
Cboard rext 0 2p
ibal 0 rext dc 0

* STEP SOURCE
* rforce stays at 1 Tohm until the recovery transient, which sets it to
* 0.1 ohm so that V(rext) follows V(replica) less the offset plus v(step).
* I_T drops 50 uV in it.
Vos vos 0 0
Vstep step 0 PWL(0 0.15 100n 0.15 100.2n -0.001 200n -0.001 200.2n -0.15 300n -0.15 300.2n 0.001)
Bforce force 0 V = v(xdut.replica) - v(vos) + v(step)
rforce force rext 1e12

* DEVICE AND ITS NEXT STAGE
* The device has a supply of its own, so its current can be read while off.
Vddt vdd_trim 0 {vdd}
Xdut iref rext trim4 trim3 trim2 trim1 trim0 trim_on trim_on_b trim_bias trim_bias_b trim_cmp vdd_trim 0 cuadamp_trim
Xload trim_cmp 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
let vmid = 0.5 * v(vdd)
set vmid = "$&vmid"

* OFF AND PARKED
alter vbias dc = 0
alter vbiasb dc = $vhigh
alter von dc = 0
alter vonb dc = $vhigh
op
let off_na = -i(vddt) * 1e9
let off_cmp_mv = v(trim_cmp) * 1000
echo off_current_na = $&off_na
echo off_cmp_mv = $&off_cmp_mv
alter vbias dc = $vhigh
alter vbiasb dc = 0
op
let parked_mv = v(rext) * 1000
echo rext_parked_mv = $&parked_mv
alter von dc = $vhigh
alter vonb dc = 0

* REPLICA AT CODES 0, 16 AND 31
* Its current is read from the replica copy's own device.
op
let r = v(xdut.replica) / @m.xdut.xmpr.msky130_fd_pr__pfet_01v8[id]
let i_t = @m.xdut.xmpe.msky130_fd_pr__pfet_01v8[id] * 1e6
echo i_t_ua = $&i_t
echo r_code0_ohm = $&r
alter vt4 dc = $vhigh
op
let r = v(xdut.replica) / @m.xdut.xmpr.msky130_fd_pr__pfet_01v8[id]
echo r_code16_ohm = $&r
alter vt3 dc = $vhigh
alter vt2 dc = $vhigh
alter vt1 dc = $vhigh
alter vt0 dc = $vhigh
op
let r = v(xdut.replica) / @m.xdut.xmpr.msky130_fd_pr__pfet_01v8[id]
echo r_code31_ohm = $&r

* SAR ON THE COMPARATOR
* Each trial keeps its bit while trim_cmp is high, as the calibrator does.
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
set code = 0
alter vt4 dc = $vhigh
op
if v(trim_cmp) > $vmid
  let code = $code + 16
  set code = "$&code"
else
  alter vt4 dc = 0
end
alter vt3 dc = $vhigh
op
if v(trim_cmp) > $vmid
  let code = $code + 8
  set code = "$&code"
else
  alter vt3 dc = 0
end
alter vt2 dc = $vhigh
op
if v(trim_cmp) > $vmid
  let code = $code + 4
  set code = "$&code"
else
  alter vt2 dc = 0
end
alter vt1 dc = $vhigh
op
if v(trim_cmp) > $vmid
  let code = $code + 2
  set code = "$&code"
else
  alter vt1 dc = 0
end
alter vt0 dc = $vhigh
op
if v(trim_cmp) > $vmid
  let code = $code + 1
  set code = "$&code"
else
  alter vt0 dc = 0
end
echo sar_code = $code

* BALANCE AND OFFSET AT THE SAR CODE
* ibal moves V(rext) by 1 mV a uA across the trip point and the balance.
save all @m.xdut.xmpr.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmpe.msky130_fd_pr__pfet_01v8[id]
dc ibal -15u 15u 0.05u
let vdiff = v(xdut.replica) - v(rext)
let copy = 100 * (@m.xdut.xmpr.msky130_fd_pr__pfet_01v8[id] / (5 * @m.xdut.xmpe.msky130_fd_pr__pfet_01v8[id]) - 1)
meas dc copy_error_pct find copy when vdiff=0
meas dc trip_v find vdiff when v(trim_cmp)=$vmid
let offset_mv = 1000 * trip_v
echo offset_mv = $&offset_mv

* RECOVERY FROM 150 MV
* V(rext) is forced to 150 mV on either side, then to 1 mV past the trip point.
alter vos dc = $&trip_v
alter rforce = 0.1
tran 0.05n 400n
meas tran t_up when v(trim_cmp)=$vmid rise=1 from=100n to=200n
meas tran t_down when v(trim_cmp)=$vmid fall=1 from=300n to=400n
let delay_up_ns = (t_up - 100n) * 1e9
let delay_down_ns = (t_down - 300n) * 1e9
let decision_ns = max(delay_up_ns, delay_down_ns)
echo delay_up_ns = $&delay_up_ns
echo delay_down_ns = $&delay_down_ns
echo decision_ns = $&decision_ns
.endc
.end
