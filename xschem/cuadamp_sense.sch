v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=drain_a}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=drain_b}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=swap}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=swap_b}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=rext}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {FIRST MIRROR} 0 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MFA
W=240
L=1
nf=48
mult=1
ad=34.8
pd=253.92
as=36.25
ps=264.5
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=lD_15_x lab=drain_a}
C {devices/lab_pin.sym} -20 0 2 0 {name=lG_16_x lab=gate_first}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lS_17_x lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=lB_18_x lab=vdd}
T {lvt at L 1 for output resistance with Vsg near 0.85 V at ss_cold} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MFB
W=240
L=1
nf=48
mult=1
ad=34.8
pd=253.92
as=36.25
ps=264.5
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 0 {name=lD_21_x lab=drain_b}
C {devices/lab_pin.sym} 340 0 2 0 {name=lG_22_x lab=gate_first}
C {devices/lab_pin.sym} 380 -30 0 0 {name=lS_23_x lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=lB_24_x lab=vdd}
T {matched to MFA} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNGB
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=lD_27_x lab=gate_first}
C {devices/lab_pin.sym} 700 0 2 0 {name=lG_28_x lab=swap_b}
C {devices/lab_pin.sym} 740 30 0 0 {name=lS_29_x lab=drain_b}
C {devices/lab_pin.sym} 740 0 0 0 {name=lB_30_x lab=vss}
T {gate switches, no DC} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MPGB
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 0 {name=lD_33_x lab=gate_first}
C {devices/lab_pin.sym} 1060 0 2 0 {name=lG_34_x lab=swap}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=lS_35_x lab=drain_b}
C {devices/lab_pin.sym} 1100 0 0 0 {name=lB_36_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MNGA
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=lD_38_x lab=gate_first}
C {devices/lab_pin.sym} 1420 0 2 0 {name=lG_39_x lab=swap}
C {devices/lab_pin.sym} 1460 30 0 0 {name=lS_40_x lab=drain_a}
C {devices/lab_pin.sym} 1460 0 0 0 {name=lB_41_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPGA
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=lD_43_x lab=gate_first}
C {devices/lab_pin.sym} 1780 0 2 0 {name=lG_44_x lab=swap_b}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=lS_45_x lab=drain_a}
C {devices/lab_pin.sym} 1820 0 0 0 {name=lB_46_x lab=vdd}
T {DIFFERENCE MIRROR} 0 380 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=MDA
W=400
L=2
nf=80
mult=1
ad=58
pd=423.2
as=59.45
ps=433.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=lD_49_x lab=drain_a}
C {devices/lab_pin.sym} -20 460 2 0 {name=lG_50_x lab=gate_diff_a}
C {devices/lab_pin.sym} 20 430 0 0 {name=lS_51_x lab=vdd}
C {devices/lab_pin.sym} 20 460 0 0 {name=lB_52_x lab=vdd}
T {L 2 for output resistance, Vsg near that of MFB at lock} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 460 0 0 {name=MDB
W=400
L=2
nf=80
mult=1
ad=58
pd=423.2
as=59.45
ps=433.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 0 {name=lD_55_x lab=drain_b}
C {devices/lab_pin.sym} 340 460 2 0 {name=lG_56_x lab=gate_diff_b}
C {devices/lab_pin.sym} 380 430 0 0 {name=lS_57_x lab=vdd}
C {devices/lab_pin.sym} 380 460 0 0 {name=lB_58_x lab=vdd}
T {matched to MDA} 320 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 460 0 0 {name=MO
W=400
L=2
nf=80
mult=1
ad=58
pd=423.2
as=59.45
ps=433.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 0 {name=lD_61_x lab=out_mid}
C {devices/lab_pin.sym} 700 460 2 0 {name=lG_62_x lab=gate_diff}
C {devices/lab_pin.sym} 740 430 0 0 {name=lS_63_x lab=vdd}
C {devices/lab_pin.sym} 740 460 0 0 {name=lB_64_x lab=vdd}
T {1:1 with MDA and MDB} 680 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 460 0 0 {name=MK
W=100
L=0.5
nf=20
mult=1
ad=14.5
pd=105.8
as=15.95
ps=116.38
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 0 {name=lD_67_x lab=rext}
C {devices/lab_pin.sym} 1060 460 2 0 {name=lG_68_x lab=gate_k}
C {devices/lab_pin.sym} 1100 430 0 0 {name=lS_69_x lab=out_mid}
C {devices/lab_pin.sym} 1100 460 0 0 {name=lB_70_x lab=out_mid}
T {cascode on its own well, Vsg near the follower Vgs} 1040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 460 0 0 {name=MFOL
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 430 0 0 {name=lD_73_x lab=vdd}
C {devices/lab_pin.sym} 1420 460 2 0 {name=lG_74_x lab=gate_diff}
C {devices/lab_pin.sym} 1460 490 0 0 {name=lS_75_x lab=gate_k}
C {devices/lab_pin.sym} 1460 460 0 0 {name=lB_76_x lab=vss}
T {follower, puts out_mid near the diode drain} 1400 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 460 0 0 {name=RFOL
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 430 0 0 {name=lP_79_x lab=gate_k}
C {devices/lab_pin.sym} 1800 490 0 0 {name=lM_80_x lab=vss}
C {devices/lab_pin.sym} 1780 460 2 0 {name=lB_81_x lab=vss}
T {about 40 kohm, a few uA} 1760 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNDA
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=lD_84_x lab=gate_diff}
C {devices/lab_pin.sym} -20 720 2 0 {name=lG_85_x lab=swap_b}
C {devices/lab_pin.sym} 20 750 0 0 {name=lS_86_x lab=drain_a}
C {devices/lab_pin.sym} 20 720 0 0 {name=lB_87_x lab=vss}
T {gate switches, no DC} -40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 720 0 0 {name=MPDA
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 0 {name=lD_90_x lab=gate_diff}
C {devices/lab_pin.sym} 340 720 2 0 {name=lG_91_x lab=swap}
C {devices/lab_pin.sym} 380 690 0 0 {name=lS_92_x lab=drain_a}
C {devices/lab_pin.sym} 380 720 0 0 {name=lB_93_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MNDB
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 0 {name=lD_95_x lab=gate_diff}
C {devices/lab_pin.sym} 700 720 2 0 {name=lG_96_x lab=swap}
C {devices/lab_pin.sym} 740 750 0 0 {name=lS_97_x lab=drain_b}
C {devices/lab_pin.sym} 740 720 0 0 {name=lB_98_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 720 0 0 {name=MPDB
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 750 0 0 {name=lD_100_x lab=gate_diff}
C {devices/lab_pin.sym} 1060 720 2 0 {name=lG_101_x lab=swap_b}
C {devices/lab_pin.sym} 1100 690 0 0 {name=lS_102_x lab=drain_b}
C {devices/lab_pin.sym} 1100 720 0 0 {name=lB_103_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=MNEA
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 690 0 0 {name=lD_105_x lab=gate_diff_a}
C {devices/lab_pin.sym} 1420 720 2 0 {name=lG_106_x lab=swap_b}
C {devices/lab_pin.sym} 1460 750 0 0 {name=lS_107_x lab=gate_diff}
C {devices/lab_pin.sym} 1460 720 0 0 {name=lB_108_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MPEA
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 0 {name=lD_110_x lab=gate_diff_a}
C {devices/lab_pin.sym} 1780 720 2 0 {name=lG_111_x lab=swap}
C {devices/lab_pin.sym} 1820 690 0 0 {name=lS_112_x lab=gate_diff}
C {devices/lab_pin.sym} 1820 720 0 0 {name=lB_113_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MNEB
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=lD_115_x lab=gate_diff_b}
C {devices/lab_pin.sym} -20 980 2 0 {name=lG_116_x lab=swap}
C {devices/lab_pin.sym} 20 1010 0 0 {name=lS_117_x lab=gate_diff}
C {devices/lab_pin.sym} 20 980 0 0 {name=lB_118_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 980 0 0 {name=MPEB
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 1010 0 0 {name=lD_120_x lab=gate_diff_b}
C {devices/lab_pin.sym} 340 980 2 0 {name=lG_121_x lab=swap_b}
C {devices/lab_pin.sym} 380 950 0 0 {name=lS_122_x lab=gate_diff}
C {devices/lab_pin.sym} 380 980 0 0 {name=lB_123_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 980 0 0 {name=MUA
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 1010 0 0 {name=lD_125_x lab=gate_diff_a}
C {devices/lab_pin.sym} 700 980 2 0 {name=lG_126_x lab=swap_b}
C {devices/lab_pin.sym} 740 950 0 0 {name=lS_127_x lab=vdd}
C {devices/lab_pin.sym} 740 980 0 0 {name=lB_128_x lab=vdd}
T {parks MDA off while swap is high} 680 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 980 0 0 {name=MUB
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1010 0 0 {name=lD_131_x lab=gate_diff_b}
C {devices/lab_pin.sym} 1060 980 2 0 {name=lG_132_x lab=swap}
C {devices/lab_pin.sym} 1100 950 0 0 {name=lS_133_x lab=vdd}
C {devices/lab_pin.sym} 1100 980 0 0 {name=lB_134_x lab=vdd}
T {parks MDB off while swap is low} 1040 1030 0 0 0.2 0.2 {}
T {WIRE LOAD} 0 1360 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 1440 0 0 {name=C1
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 1410 0 0 {name=lp_138_x lab=drain_a}
C {devices/lab_pin.sym} 0 1470 0 0 {name=lm_139_x lab=vss}
C {devices/capa.sym} 360 1440 0 0 {name=C2
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 360 1410 0 0 {name=lp_141_x lab=drain_b}
C {devices/lab_pin.sym} 360 1470 0 0 {name=lm_142_x lab=vss}
C {devices/capa.sym} 720 1440 0 0 {name=C3
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 720 1410 0 0 {name=lp_144_x lab=gate_first}
C {devices/lab_pin.sym} 720 1470 0 0 {name=lm_145_x lab=vss}
C {devices/capa.sym} 1080 1440 0 0 {name=C4
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1080 1410 0 0 {name=lp_147_x lab=gate_diff}
C {devices/lab_pin.sym} 1080 1470 0 0 {name=lm_148_x lab=vss}
C {devices/capa.sym} 1440 1440 0 0 {name=C5
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1440 1410 0 0 {name=lp_150_x lab=out_mid}
C {devices/lab_pin.sym} 1440 1470 0 0 {name=lm_151_x lab=vss}
C {devices/capa.sym} 1800 1440 0 0 {name=C6
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1800 1410 0 0 {name=lp_153_x lab=rext}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=lm_154_x lab=vss}
C {devices/capa.sym} 0 1700 0 0 {name=C7
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 1670 0 0 {name=lp_156_x lab=gate_k}
C {devices/lab_pin.sym} 0 1730 0 0 {name=lm_157_x lab=vss}
