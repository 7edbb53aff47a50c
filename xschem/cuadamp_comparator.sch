v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=swap}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=swap_b}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {STROBE} 0 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSN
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=lD_14_x lab=strobe_b}
C {devices/lab_pin.sym} -20 0 2 0 {name=lG_15_x lab=strobe}
C {devices/lab_pin.sym} 20 30 0 0 {name=lS_16_x lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=lB_17_x lab=vss}
T {drives the tail and four reset gates} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MSP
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
C {devices/lab_pin.sym} 380 30 0 0 {name=lD_20_x lab=strobe_b}
C {devices/lab_pin.sym} 340 0 2 0 {name=lG_21_x lab=strobe}
C {devices/lab_pin.sym} 380 -30 0 0 {name=lS_22_x lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=lB_23_x lab=vdd}
T {STRONGARM} 0 380 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=MTAIL
W=8
L=0.15
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=lD_26_x lab=tail}
C {devices/lab_pin.sym} -20 460 2 0 {name=lG_27_x lab=strobe_b}
C {devices/lab_pin.sym} 20 430 0 0 {name=lS_28_x lab=vdd}
C {devices/lab_pin.sym} 20 460 0 0 {name=lB_29_x lab=vdd}
T {tail on while strobe is high} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 460 0 0 {name=M1
W=48
L=0.15
nf=8
mult=1
ad=6.96
pd=50.32
as=8.7
ps=62.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 0 {name=lD_32_x lab=node_p}
C {devices/lab_pin.sym} 340 460 2 0 {name=lG_33_x lab=gate_p}
C {devices/lab_pin.sym} 380 430 0 0 {name=lS_34_x lab=tail}
C {devices/lab_pin.sym} 380 460 0 0 {name=lB_35_x lab=vdd}
T {48 x 0.15 um for about 2.5 mV offset sigma} 320 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 460 0 0 {name=M2
W=48
L=0.15
nf=8
mult=1
ad=6.96
pd=50.32
as=8.7
ps=62.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 0 {name=lD_38_x lab=node_q}
C {devices/lab_pin.sym} 700 460 2 0 {name=lG_39_x lab=gate_n}
C {devices/lab_pin.sym} 740 430 0 0 {name=lS_40_x lab=tail}
C {devices/lab_pin.sym} 740 460 0 0 {name=lB_41_x lab=vdd}
T {matched to M1} 680 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 460 0 0 {name=M3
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
C {devices/lab_pin.sym} 1100 490 0 0 {name=lD_44_x lab=out_x}
C {devices/lab_pin.sym} 1060 460 2 0 {name=lG_45_x lab=out_y}
C {devices/lab_pin.sym} 1100 430 0 0 {name=lS_46_x lab=node_p}
C {devices/lab_pin.sym} 1100 460 0 0 {name=lB_47_x lab=vdd}
T {cross-coupled PMOS} 1040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 460 0 0 {name=M4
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
C {devices/lab_pin.sym} 1460 490 0 0 {name=lD_50_x lab=out_y}
C {devices/lab_pin.sym} 1420 460 2 0 {name=lG_51_x lab=out_x}
C {devices/lab_pin.sym} 1460 430 0 0 {name=lS_52_x lab=node_q}
C {devices/lab_pin.sym} 1460 460 0 0 {name=lB_53_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=M5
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
C {devices/lab_pin.sym} 1820 430 0 0 {name=lD_55_x lab=out_x}
C {devices/lab_pin.sym} 1780 460 2 0 {name=lG_56_x lab=out_y}
C {devices/lab_pin.sym} 1820 490 0 0 {name=lS_57_x lab=vss}
C {devices/lab_pin.sym} 1820 460 0 0 {name=lB_58_x lab=vss}
T {cross-coupled NMOS} 1760 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M6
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
C {devices/lab_pin.sym} 20 690 0 0 {name=lD_61_x lab=out_y}
C {devices/lab_pin.sym} -20 720 2 0 {name=lG_62_x lab=out_x}
C {devices/lab_pin.sym} 20 750 0 0 {name=lS_63_x lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=lB_64_x lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=MRP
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 690 0 0 {name=lD_66_x lab=node_p}
C {devices/lab_pin.sym} 340 720 2 0 {name=lG_67_x lab=strobe_b}
C {devices/lab_pin.sym} 380 750 0 0 {name=lS_68_x lab=vss}
C {devices/lab_pin.sym} 380 720 0 0 {name=lB_69_x lab=vss}
T {reset to vss while strobe is low} 320 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MRQ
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 0 {name=lD_72_x lab=node_q}
C {devices/lab_pin.sym} 700 720 2 0 {name=lG_73_x lab=strobe_b}
C {devices/lab_pin.sym} 740 750 0 0 {name=lS_74_x lab=vss}
C {devices/lab_pin.sym} 740 720 0 0 {name=lB_75_x lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 720 0 0 {name=MRX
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 690 0 0 {name=lD_77_x lab=out_x}
C {devices/lab_pin.sym} 1060 720 2 0 {name=lG_78_x lab=strobe_b}
C {devices/lab_pin.sym} 1100 750 0 0 {name=lS_79_x lab=vss}
C {devices/lab_pin.sym} 1100 720 0 0 {name=lB_80_x lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=MRY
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 690 0 0 {name=lD_82_x lab=out_y}
C {devices/lab_pin.sym} 1420 720 2 0 {name=lG_83_x lab=strobe_b}
C {devices/lab_pin.sym} 1460 750 0 0 {name=lS_84_x lab=vss}
C {devices/lab_pin.sym} 1460 720 0 0 {name=lB_85_x lab=vss}
T {SR LATCH} 0 1100 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=MXN
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=lD_88_x lab=set_x}
C {devices/lab_pin.sym} -20 1180 2 0 {name=lG_89_x lab=out_x}
C {devices/lab_pin.sym} 20 1210 0 0 {name=lS_90_x lab=vss}
C {devices/lab_pin.sym} 20 1180 0 0 {name=lB_91_x lab=vss}
T {equal loads on both latch outputs} -40 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1180 0 0 {name=MXP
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
C {devices/lab_pin.sym} 380 1210 0 0 {name=lD_94_x lab=set_x}
C {devices/lab_pin.sym} 340 1180 2 0 {name=lG_95_x lab=out_x}
C {devices/lab_pin.sym} 380 1150 0 0 {name=lS_96_x lab=vdd}
C {devices/lab_pin.sym} 380 1180 0 0 {name=lB_97_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1180 0 0 {name=MYN
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 1150 0 0 {name=lD_99_x lab=set_y}
C {devices/lab_pin.sym} 700 1180 2 0 {name=lG_100_x lab=out_y}
C {devices/lab_pin.sym} 740 1210 0 0 {name=lS_101_x lab=vss}
C {devices/lab_pin.sym} 740 1180 0 0 {name=lB_102_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1180 0 0 {name=MYP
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
C {devices/lab_pin.sym} 1100 1210 0 0 {name=lD_104_x lab=set_y}
C {devices/lab_pin.sym} 1060 1180 2 0 {name=lG_105_x lab=out_y}
C {devices/lab_pin.sym} 1100 1150 0 0 {name=lS_106_x lab=vdd}
C {devices/lab_pin.sym} 1100 1180 0 0 {name=lB_107_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1180 0 0 {name=MA1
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
C {devices/lab_pin.sym} 1460 1210 0 0 {name=lD_109_x lab=out}
C {devices/lab_pin.sym} 1420 1180 2 0 {name=lG_110_x lab=set_y}
C {devices/lab_pin.sym} 1460 1150 0 0 {name=lS_111_x lab=vdd}
C {devices/lab_pin.sym} 1460 1180 0 0 {name=lB_112_x lab=vdd}
T {NAND latch, out set by out_y} 1400 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1180 0 0 {name=MA2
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
C {devices/lab_pin.sym} 1820 1210 0 0 {name=lD_115_x lab=out}
C {devices/lab_pin.sym} 1780 1180 2 0 {name=lG_116_x lab=out_b}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=lS_117_x lab=vdd}
C {devices/lab_pin.sym} 1820 1180 0 0 {name=lB_118_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MA3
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=lD_120_x lab=out}
C {devices/lab_pin.sym} -20 1440 2 0 {name=lG_121_x lab=set_y}
C {devices/lab_pin.sym} 20 1470 0 0 {name=lS_122_x lab=nand_a}
C {devices/lab_pin.sym} 20 1440 0 0 {name=lB_123_x lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1440 0 0 {name=MA4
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 1410 0 0 {name=lD_125_x lab=nand_a}
C {devices/lab_pin.sym} 340 1440 2 0 {name=lG_126_x lab=out_b}
C {devices/lab_pin.sym} 380 1470 0 0 {name=lS_127_x lab=vss}
C {devices/lab_pin.sym} 380 1440 0 0 {name=lB_128_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1440 0 0 {name=MB1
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
C {devices/lab_pin.sym} 740 1470 0 0 {name=lD_130_x lab=out_b}
C {devices/lab_pin.sym} 700 1440 2 0 {name=lG_131_x lab=set_x}
C {devices/lab_pin.sym} 740 1410 0 0 {name=lS_132_x lab=vdd}
C {devices/lab_pin.sym} 740 1440 0 0 {name=lB_133_x lab=vdd}
T {NAND latch, out cleared by out_x} 680 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1440 0 0 {name=MB2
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
C {devices/lab_pin.sym} 1100 1470 0 0 {name=lD_136_x lab=out_b}
C {devices/lab_pin.sym} 1060 1440 2 0 {name=lG_137_x lab=out}
C {devices/lab_pin.sym} 1100 1410 0 0 {name=lS_138_x lab=vdd}
C {devices/lab_pin.sym} 1100 1440 0 0 {name=lB_139_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1440 0 0 {name=MB3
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 1410 0 0 {name=lD_141_x lab=out_b}
C {devices/lab_pin.sym} 1420 1440 2 0 {name=lG_142_x lab=set_x}
C {devices/lab_pin.sym} 1460 1470 0 0 {name=lS_143_x lab=nand_b}
C {devices/lab_pin.sym} 1460 1440 0 0 {name=lB_144_x lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1440 0 0 {name=MB4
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=lD_146_x lab=nand_b}
C {devices/lab_pin.sym} 1780 1440 2 0 {name=lG_147_x lab=out}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=lS_148_x lab=vss}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=lB_149_x lab=vss}
T {WIRE LOAD} 0 1820 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 1900 0 0 {name=C1
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 1870 0 0 {name=lp_152_x lab=node_p}
C {devices/lab_pin.sym} 0 1930 0 0 {name=lm_153_x lab=vss}
C {devices/capa.sym} 360 1900 0 0 {name=C2
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 360 1870 0 0 {name=lp_155_x lab=node_q}
C {devices/lab_pin.sym} 360 1930 0 0 {name=lm_156_x lab=vss}
C {devices/capa.sym} 720 1900 0 0 {name=C3
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 720 1870 0 0 {name=lp_158_x lab=out_x}
C {devices/lab_pin.sym} 720 1930 0 0 {name=lm_159_x lab=vss}
C {devices/capa.sym} 1080 1900 0 0 {name=C4
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1080 1870 0 0 {name=lp_161_x lab=out_y}
C {devices/lab_pin.sym} 1080 1930 0 0 {name=lm_162_x lab=vss}
C {devices/capa.sym} 1440 1900 0 0 {name=C5
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1440 1870 0 0 {name=lp_164_x lab=tail}
C {devices/lab_pin.sym} 1440 1930 0 0 {name=lm_165_x lab=vss}
C {devices/capa.sym} 1800 1900 0 0 {name=C6
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1800 1870 0 0 {name=lp_167_x lab=strobe_b}
C {devices/lab_pin.sym} 1800 1930 0 0 {name=lm_168_x lab=vss}
C {devices/capa.sym} 0 2160 0 0 {name=C7
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 2130 0 0 {name=lp_170_x lab=out}
C {devices/lab_pin.sym} 0 2190 0 0 {name=lm_171_x lab=vss}
T {SWAP CROSSBAR} 0 -880 0 0 0.5 0.5 {}
T {The NMOS passes the 260 mV inputs at 185 to 230 ohm (4 um, 1.71 V -40 C to 1.89 V 85 C), so} 0 -840 0 0 0.2 0.2 {}
T {the input gates (about 0.1 pF) follow within tens of ps and the kick still lands on the 10 pF.} 0 -825 0 0 0.2 0.2 {}
T {The PMOS is off at 260 mV. It passes an input near vdd (open rext pin) and its overlap} 0 -810 0 0 0.2 0.2 {}
T {charge offsets the NMOS's at the swap edge.} 0 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MNPR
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=lD_MNPR lab=gate_p}
C {devices/lab_pin.sym} -20 -700 2 0 {name=lG_MNPR lab=swap_b}
C {devices/lab_pin.sym} 20 -670 0 0 {name=lS_MNPR lab=inp}
C {devices/lab_pin.sym} 20 -700 0 0 {name=lB_MNPR lab=vss}
T {straight while swap is low} -40 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -700 0 0 {name=MPPR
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
C {devices/lab_pin.sym} 380 -670 0 0 {name=lD_MPPR lab=gate_p}
C {devices/lab_pin.sym} 340 -700 2 0 {name=lG_MPPR lab=swap}
C {devices/lab_pin.sym} 380 -730 0 0 {name=lS_MPPR lab=inp}
C {devices/lab_pin.sym} 380 -700 0 0 {name=lB_MPPR lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 -700 0 0 {name=MNNT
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -730 0 0 {name=lD_MNNT lab=gate_n}
C {devices/lab_pin.sym} 700 -700 2 0 {name=lG_MNNT lab=swap_b}
C {devices/lab_pin.sym} 740 -670 0 0 {name=lS_MNNT lab=inn}
C {devices/lab_pin.sym} 740 -700 0 0 {name=lB_MNNT lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -700 0 0 {name=MPNT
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
C {devices/lab_pin.sym} 1100 -670 0 0 {name=lD_MPNT lab=gate_n}
C {devices/lab_pin.sym} 1060 -700 2 0 {name=lG_MPNT lab=swap}
C {devices/lab_pin.sym} 1100 -730 0 0 {name=lS_MPNT lab=inn}
C {devices/lab_pin.sym} 1100 -700 0 0 {name=lB_MPNT lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MNPT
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=lD_MNPT lab=gate_p}
C {devices/lab_pin.sym} -20 -500 2 0 {name=lG_MNPT lab=swap}
C {devices/lab_pin.sym} 20 -470 0 0 {name=lS_MNPT lab=inn}
C {devices/lab_pin.sym} 20 -500 0 0 {name=lB_MNPT lab=vss}
T {crossed while swap is high} -40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -500 0 0 {name=MPPT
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
C {devices/lab_pin.sym} 380 -470 0 0 {name=lD_MPPT lab=gate_p}
C {devices/lab_pin.sym} 340 -500 2 0 {name=lG_MPPT lab=swap_b}
C {devices/lab_pin.sym} 380 -530 0 0 {name=lS_MPPT lab=inn}
C {devices/lab_pin.sym} 380 -500 0 0 {name=lB_MPPT lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 -500 0 0 {name=MNNR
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -530 0 0 {name=lD_MNNR lab=gate_n}
C {devices/lab_pin.sym} 700 -500 2 0 {name=lG_MNNR lab=swap}
C {devices/lab_pin.sym} 740 -470 0 0 {name=lS_MNNR lab=inp}
C {devices/lab_pin.sym} 740 -500 0 0 {name=lB_MNNR lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -500 0 0 {name=MPNR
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
C {devices/lab_pin.sym} 1100 -470 0 0 {name=lD_MPNR lab=gate_n}
C {devices/lab_pin.sym} 1060 -500 2 0 {name=lG_MPNR lab=swap_b}
C {devices/lab_pin.sym} 1100 -530 0 0 {name=lS_MPNR lab=inp}
C {devices/lab_pin.sym} 1100 -500 0 0 {name=lB_MPNR lab=vdd}
T {every gate node and every input carries two NMOS and two PMOS drains} 0 -390 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 2160 0 0 {name=C8
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 360 2130 0 0 {name=lp_173_x lab=gate_p}
C {devices/lab_pin.sym} 360 2190 0 0 {name=lm_174_x lab=vss}
C {devices/capa.sym} 720 2160 0 0 {name=C9
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 720 2130 0 0 {name=lp_176_x lab=gate_n}
C {devices/lab_pin.sym} 720 2190 0 0 {name=lm_177_x lab=vss}
