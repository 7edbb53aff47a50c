v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=step_p}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=step_n}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vg_cal}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=vth}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {MIRRORS} 0 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MREF
W=40
L=1
nf=20
mult=1
ad=5.8
pd=45.8
as=6.38
ps=50.38
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=lD_16_x lab=iref}
C {devices/lab_pin.sym} -20 0 2 0 {name=lG_17_x lab=iref}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lS_18_x lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=lB_19_x lab=vdd}
T {IREF diode, 20 fingers, unit 2 x 1 um finger per 1 uA} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 0 0 0 {name=RBP
L=2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=lP_22_x lab=iref}
C {devices/lab_pin.sym} 360 30 0 0 {name=lM_23_x lab=vbp}
C {devices/lab_pin.sym} 340 0 2 0 {name=lB_24_x lab=vss}
T {isolates the DAC gate load from the diode} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MSP
W=112
L=4
nf=56
mult=1
ad=16.24
pd=128.24
as=16.82
ps=132.82
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 0 {name=lD_27_x lab=step_p}
C {devices/lab_pin.sym} 700 0 2 0 {name=lG_28_x lab=iref}
C {devices/lab_pin.sym} 740 -30 0 0 {name=lS_29_x lab=vdd}
C {devices/lab_pin.sym} 740 0 0 0 {name=lB_30_x lab=vdd}
T {I_S near IREF/2, 56 fingers at L = 4, matched to MTH} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MSN
W=112
L=4
nf=56
mult=1
ad=16.24
pd=128.24
as=16.82
ps=132.82
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 0 {name=lD_33_x lab=sink_gate}
C {devices/lab_pin.sym} 1060 0 2 0 {name=lG_34_x lab=iref}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=lS_35_x lab=vdd}
C {devices/lab_pin.sym} 1100 0 0 0 {name=lB_36_x lab=vdd}
T {feeds the I_S sink diode, as MSP} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MND
W=4
L=2
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=lD_39_x lab=sink_gate}
C {devices/lab_pin.sym} 1420 0 2 0 {name=lG_40_x lab=sink_gate}
C {devices/lab_pin.sym} 1460 30 0 0 {name=lS_41_x lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=lB_42_x lab=vss}
T {long L for the I_S sink ratio} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNS
W=4
L=2
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=lD_45_x lab=step_n}
C {devices/lab_pin.sym} 1780 0 2 0 {name=lG_46_x lab=sink_gate}
C {devices/lab_pin.sym} 1820 30 0 0 {name=lS_47_x lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=lB_48_x lab=vss}
T {matched to MND} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MTH
W=896
L=4
nf=448
mult=1
ad=129.92
pd=1025.92
as=130.5
ps=1030.5
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=lD_51_x lab=th_mid}
C {devices/lab_pin.sym} -20 260 2 0 {name=lG_52_x lab=iref}
C {devices/lab_pin.sym} 20 230 0 0 {name=lS_53_x lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=lB_54_x lab=vdd}
T {I_TH over I_S sets the gm target, so L = 4 like MSP for matching; four times 112 fingers for R_TH in four strings} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=MTK
W=40
L=0.15
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 290 0 0 {name=lD_57_x lab=vth}
C {devices/lab_pin.sym} 340 260 2 0 {name=lG_58_x lab=vss}
C {devices/lab_pin.sym} 380 230 0 0 {name=lS_59_x lab=th_mid}
C {devices/lab_pin.sym} 380 260 0 0 {name=lB_60_x lab=vdd}
T {grounded-gate cascode, MTH Vsd near that of MSP; 4x width keeps its density at 4 IREF} 320 310 0 0 0.2 0.2 {}
T {STEP AND THRESHOLD RESISTORS} 0 640 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 720 0 0 {name=RPA
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 690 0 0 {name=lP_64_x lab=step_p}
C {devices/lab_pin.sym} 0 750 0 0 {name=lM_65_x lab=half_p}
C {devices/lab_pin.sym} -20 720 2 0 {name=lB_66_x lab=vss}
T {R_HALF = 2 units of 1.38 kohm, 2.85 um wide for matching} -40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 720 0 0 {name=RPB
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 690 0 0 {name=lP_69_x lab=half_p}
C {devices/lab_pin.sym} 360 750 0 0 {name=lM_70_x lab=vg_cal}
C {devices/lab_pin.sym} 340 720 2 0 {name=lB_71_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 720 0 0 {name=RNA
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 690 0 0 {name=lP_73_x lab=vg_cal}
C {devices/lab_pin.sym} 720 750 0 0 {name=lM_74_x lab=half_n}
C {devices/lab_pin.sym} 700 720 2 0 {name=lB_75_x lab=vss}
T {R_HALF = 2 units of 1.38 kohm, 2.85 um wide for matching} 680 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 720 0 0 {name=RNB
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 690 0 0 {name=lP_78_x lab=half_n}
C {devices/lab_pin.sym} 1080 750 0 0 {name=lM_79_x lab=step_n}
C {devices/lab_pin.sym} 1060 720 2 0 {name=lB_80_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 720 0 0 {name=RT0
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 690 0 0 {name=lP_82_x lab=vth}
C {devices/lab_pin.sym} 1440 750 0 0 {name=lM_83_x lab=th1}
C {devices/lab_pin.sym} 1420 720 2 0 {name=lB_84_x lab=vss}
T {R_TH = four strings of 9 units at 4 IREF, so vth / (IREF R_HALF) = 4.5 at every corner} 1400 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 720 0 0 {name=RT1
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 690 0 0 {name=lP_87_x lab=th1}
C {devices/lab_pin.sym} 1800 750 0 0 {name=lM_88_x lab=th2}
C {devices/lab_pin.sym} 1780 720 2 0 {name=lB_89_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 980 0 0 {name=RT2
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 950 0 0 {name=lP_91_x lab=th2}
C {devices/lab_pin.sym} 0 1010 0 0 {name=lM_92_x lab=th3}
C {devices/lab_pin.sym} -20 980 2 0 {name=lB_93_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 980 0 0 {name=RT3
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 950 0 0 {name=lP_95_x lab=th3}
C {devices/lab_pin.sym} 360 1010 0 0 {name=lM_96_x lab=th4}
C {devices/lab_pin.sym} 340 980 2 0 {name=lB_97_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 980 0 0 {name=RT4
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 950 0 0 {name=lP_99_x lab=th4}
C {devices/lab_pin.sym} 720 1010 0 0 {name=lM_100_x lab=th5}
C {devices/lab_pin.sym} 700 980 2 0 {name=lB_101_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 980 0 0 {name=RT5
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 950 0 0 {name=lP_103_x lab=th5}
C {devices/lab_pin.sym} 1080 1010 0 0 {name=lM_104_x lab=th6}
C {devices/lab_pin.sym} 1060 980 2 0 {name=lB_105_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 980 0 0 {name=RT6
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 950 0 0 {name=lP_107_x lab=th6}
C {devices/lab_pin.sym} 1440 1010 0 0 {name=lM_108_x lab=th7}
C {devices/lab_pin.sym} 1420 980 2 0 {name=lB_109_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 980 0 0 {name=RT7
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 950 0 0 {name=lP_111_x lab=th7}
C {devices/lab_pin.sym} 1800 1010 0 0 {name=lM_112_x lab=th8}
C {devices/lab_pin.sym} 1780 980 2 0 {name=lB_113_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 1240 0 0 {name=RT8
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1210 0 0 {name=lP_115_x lab=th8}
C {devices/lab_pin.sym} 0 1270 0 0 {name=lM_116_x lab=vss}
C {devices/lab_pin.sym} -20 1240 2 0 {name=lB_117_x lab=vss}
T {ninth unit} -40 1290 0 0 0.2 0.2 {}
T {WIRE LOAD} 0 1620 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 1700 0 0 {name=C1
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 1670 0 0 {name=lp_121_x lab=iref}
C {devices/lab_pin.sym} 0 1730 0 0 {name=lm_122_x lab=vss}
C {devices/capa.sym} 360 1700 0 0 {name=C2
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 360 1670 0 0 {name=lp_124_x lab=vth}
C {devices/lab_pin.sym} 360 1730 0 0 {name=lm_125_x lab=vss}
C {devices/capa.sym} 720 1700 0 0 {name=C3
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 720 1670 0 0 {name=lp_127_x lab=step_p}
C {devices/lab_pin.sym} 720 1730 0 0 {name=lm_128_x lab=vss}
C {devices/capa.sym} 1080 1700 0 0 {name=C4
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1080 1670 0 0 {name=lp_130_x lab=step_n}
C {devices/lab_pin.sym} 1080 1730 0 0 {name=lm_131_x lab=vss}
C {devices/capa.sym} 1440 1700 0 0 {name=C5
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1440 1670 0 0 {name=lp_133_x lab=sink_gate}
C {devices/lab_pin.sym} 1440 1730 0 0 {name=lm_134_x lab=vss}
T {R_TH STRINGS 2 TO 4} 0 1920 0 0 0.5 0.5 {}
T {Four strings cut vth's source impedance, and so the decay time of the comparator's kick, to a quarter.} 0 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 2080 0 0 {name=RTB0
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2050 0 0 {name=lP_rtb0_x lab=vth}
C {devices/lab_pin.sym} 0 2110 0 0 {name=lM_rtb0_x lab=thb1}
C {devices/lab_pin.sym} -20 2080 2 0 {name=lB_rtb0_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 2080 0 0 {name=RTB1
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 2050 0 0 {name=lP_rtb1_x lab=thb1}
C {devices/lab_pin.sym} 360 2110 0 0 {name=lM_rtb1_x lab=thb2}
C {devices/lab_pin.sym} 340 2080 2 0 {name=lB_rtb1_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 2080 0 0 {name=RTB2
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 2050 0 0 {name=lP_rtb2_x lab=thb2}
C {devices/lab_pin.sym} 720 2110 0 0 {name=lM_rtb2_x lab=thb3}
C {devices/lab_pin.sym} 700 2080 2 0 {name=lB_rtb2_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 2080 0 0 {name=RTB3
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 2050 0 0 {name=lP_rtb3_x lab=thb3}
C {devices/lab_pin.sym} 1080 2110 0 0 {name=lM_rtb3_x lab=thb4}
C {devices/lab_pin.sym} 1060 2080 2 0 {name=lB_rtb3_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 2080 0 0 {name=RTB4
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 2050 0 0 {name=lP_rtb4_x lab=thb4}
C {devices/lab_pin.sym} 1440 2110 0 0 {name=lM_rtb4_x lab=thb5}
C {devices/lab_pin.sym} 1420 2080 2 0 {name=lB_rtb4_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 2080 0 0 {name=RTB5
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 2050 0 0 {name=lP_rtb5_x lab=thb5}
C {devices/lab_pin.sym} 1800 2110 0 0 {name=lM_rtb5_x lab=thb6}
C {devices/lab_pin.sym} 1780 2080 2 0 {name=lB_rtb5_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 2080 0 0 {name=RTB6
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 2050 0 0 {name=lP_rtb6_x lab=thb6}
C {devices/lab_pin.sym} 2160 2110 0 0 {name=lM_rtb6_x lab=thb7}
C {devices/lab_pin.sym} 2140 2080 2 0 {name=lB_rtb6_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 2080 0 0 {name=RTB7
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 2050 0 0 {name=lP_rtb7_x lab=thb7}
C {devices/lab_pin.sym} 2520 2110 0 0 {name=lM_rtb7_x lab=thb8}
C {devices/lab_pin.sym} 2500 2080 2 0 {name=lB_rtb7_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2880 2080 0 0 {name=RTB8
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2880 2050 0 0 {name=lP_rtb8_x lab=thb8}
C {devices/lab_pin.sym} 2880 2110 0 0 {name=lM_rtb8_x lab=vss}
C {devices/lab_pin.sym} 2860 2080 2 0 {name=lB_rtb8_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 2340 0 0 {name=RTC0
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2310 0 0 {name=lP_rtc0_x lab=vth}
C {devices/lab_pin.sym} 0 2370 0 0 {name=lM_rtc0_x lab=thc1}
C {devices/lab_pin.sym} -20 2340 2 0 {name=lB_rtc0_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 2340 0 0 {name=RTC1
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 2310 0 0 {name=lP_rtc1_x lab=thc1}
C {devices/lab_pin.sym} 360 2370 0 0 {name=lM_rtc1_x lab=thc2}
C {devices/lab_pin.sym} 340 2340 2 0 {name=lB_rtc1_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 2340 0 0 {name=RTC2
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 2310 0 0 {name=lP_rtc2_x lab=thc2}
C {devices/lab_pin.sym} 720 2370 0 0 {name=lM_rtc2_x lab=thc3}
C {devices/lab_pin.sym} 700 2340 2 0 {name=lB_rtc2_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 2340 0 0 {name=RTC3
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 2310 0 0 {name=lP_rtc3_x lab=thc3}
C {devices/lab_pin.sym} 1080 2370 0 0 {name=lM_rtc3_x lab=thc4}
C {devices/lab_pin.sym} 1060 2340 2 0 {name=lB_rtc3_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 2340 0 0 {name=RTC4
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 2310 0 0 {name=lP_rtc4_x lab=thc4}
C {devices/lab_pin.sym} 1440 2370 0 0 {name=lM_rtc4_x lab=thc5}
C {devices/lab_pin.sym} 1420 2340 2 0 {name=lB_rtc4_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 2340 0 0 {name=RTC5
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 2310 0 0 {name=lP_rtc5_x lab=thc5}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=lM_rtc5_x lab=thc6}
C {devices/lab_pin.sym} 1780 2340 2 0 {name=lB_rtc5_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 2340 0 0 {name=RTC6
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 2310 0 0 {name=lP_rtc6_x lab=thc6}
C {devices/lab_pin.sym} 2160 2370 0 0 {name=lM_rtc6_x lab=thc7}
C {devices/lab_pin.sym} 2140 2340 2 0 {name=lB_rtc6_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 2340 0 0 {name=RTC7
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 2310 0 0 {name=lP_rtc7_x lab=thc7}
C {devices/lab_pin.sym} 2520 2370 0 0 {name=lM_rtc7_x lab=thc8}
C {devices/lab_pin.sym} 2500 2340 2 0 {name=lB_rtc7_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2880 2340 0 0 {name=RTC8
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2880 2310 0 0 {name=lP_rtc8_x lab=thc8}
C {devices/lab_pin.sym} 2880 2370 0 0 {name=lM_rtc8_x lab=vss}
C {devices/lab_pin.sym} 2860 2340 2 0 {name=lB_rtc8_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 2600 0 0 {name=RTD0
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2570 0 0 {name=lP_rtd0_x lab=vth}
C {devices/lab_pin.sym} 0 2630 0 0 {name=lM_rtd0_x lab=thd1}
C {devices/lab_pin.sym} -20 2600 2 0 {name=lB_rtd0_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 2600 0 0 {name=RTD1
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 2570 0 0 {name=lP_rtd1_x lab=thd1}
C {devices/lab_pin.sym} 360 2630 0 0 {name=lM_rtd1_x lab=thd2}
C {devices/lab_pin.sym} 340 2600 2 0 {name=lB_rtd1_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 2600 0 0 {name=RTD2
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 2570 0 0 {name=lP_rtd2_x lab=thd2}
C {devices/lab_pin.sym} 720 2630 0 0 {name=lM_rtd2_x lab=thd3}
C {devices/lab_pin.sym} 700 2600 2 0 {name=lB_rtd2_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 2600 0 0 {name=RTD3
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 2570 0 0 {name=lP_rtd3_x lab=thd3}
C {devices/lab_pin.sym} 1080 2630 0 0 {name=lM_rtd3_x lab=thd4}
C {devices/lab_pin.sym} 1060 2600 2 0 {name=lB_rtd3_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 2600 0 0 {name=RTD4
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 2570 0 0 {name=lP_rtd4_x lab=thd4}
C {devices/lab_pin.sym} 1440 2630 0 0 {name=lM_rtd4_x lab=thd5}
C {devices/lab_pin.sym} 1420 2600 2 0 {name=lB_rtd4_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 2600 0 0 {name=RTD5
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 2570 0 0 {name=lP_rtd5_x lab=thd5}
C {devices/lab_pin.sym} 1800 2630 0 0 {name=lM_rtd5_x lab=thd6}
C {devices/lab_pin.sym} 1780 2600 2 0 {name=lB_rtd5_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 2600 0 0 {name=RTD6
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 2570 0 0 {name=lP_rtd6_x lab=thd6}
C {devices/lab_pin.sym} 2160 2630 0 0 {name=lM_rtd6_x lab=thd7}
C {devices/lab_pin.sym} 2140 2600 2 0 {name=lB_rtd6_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2520 2600 0 0 {name=RTD7
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 2570 0 0 {name=lP_rtd7_x lab=thd7}
C {devices/lab_pin.sym} 2520 2630 0 0 {name=lM_rtd7_x lab=thd8}
C {devices/lab_pin.sym} 2500 2600 2 0 {name=lB_rtd7_x lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2880 2600 0 0 {name=RTD8
L=11
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2880 2570 0 0 {name=lP_rtd8_x lab=thd8}
C {devices/lab_pin.sym} 2880 2630 0 0 {name=lM_rtd8_x lab=vss}
C {devices/lab_pin.sym} 2860 2600 2 0 {name=lB_rtd8_x lab=vss}
