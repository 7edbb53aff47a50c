v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d5}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=d4}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=d3}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=d2}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=d1}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=d0}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vg_cal}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vss}
T {FIXED CURRENT AND BIAS DIODE} 0 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS0F
W=560
L=1
nf=280
mult=1
ad=81.2
pd=641.2
as=81.78
ps=645.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=lD_18_x lab=tail_fixed}
C {devices/lab_pin.sym} -20 0 2 0 {name=lG_19_x lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lS_20_x lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=lB_21_x lab=vdd}
T {I_0 = 280 uA, 280 unit fingers of 2 x 1 um; code 63 gives 1.5 times the current of ss at 85 C and 1.71 V} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MOF
W=24
L=0.15
nf=4
mult=1
ad=3.48
pd=25.16
as=5.22
ps=37.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 0 {name=lD_24_x lab=vg_cal}
C {devices/lab_pin.sym} 340 0 2 0 {name=lG_25_x lab=vss}
C {devices/lab_pin.sym} 380 -30 0 0 {name=lS_26_x lab=tail_fixed}
C {devices/lab_pin.sym} 380 0 0 0 {name=lB_27_x lab=vdd}
T {always on, matches the bit switches} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MDIODE
W=90
L=0.15
nf=24
mult=1
ad=13.05
pd=96.96
as=14.1375
ps=105.04
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=lD_30_x lab=vg_cal}
C {devices/lab_pin.sym} 700 0 2 0 {name=lG_31_x lab=vg_cal}
C {devices/lab_pin.sym} 740 30 0 0 {name=lS_32_x lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=lB_33_x lab=vss}
T {a quarter of the cell CS, 24 x 3.75 um, so vg_line settles fast after hold} 680 50 0 0 0.2 0.2 {}
T {BIT CELLS} 0 380 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=MS0
W=44
L=1
nf=22
mult=1
ad=6.38
pd=50.38
as=6.96
ps=54.96
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=lD_37_x lab=tail0}
C {devices/lab_pin.sym} -20 460 2 0 {name=lG_38_x lab=vbp}
C {devices/lab_pin.sym} 20 430 0 0 {name=lS_39_x lab=vdd}
C {devices/lab_pin.sym} 20 460 0 0 {name=lB_40_x lab=vdd}
T {22 uA, 22 unit fingers} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 460 0 0 {name=MO0
W=4
L=0.15
nf=4
mult=1
ad=0.58
pd=5.16
as=0.87
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 0 {name=lD_43_x lab=vg_cal}
C {devices/lab_pin.sym} 340 460 2 0 {name=lG_44_x lab=d0_b}
C {devices/lab_pin.sym} 380 430 0 0 {name=lS_45_x lab=tail0}
C {devices/lab_pin.sym} 380 460 0 0 {name=lB_46_x lab=vdd}
T {switch W scales with current} 320 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 460 0 0 {name=MD0
W=4
L=0.15
nf=4
mult=1
ad=0.58
pd=5.16
as=0.87
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 0 {name=lD_49_x lab=vss}
C {devices/lab_pin.sym} 700 460 2 0 {name=lG_50_x lab=d0}
C {devices/lab_pin.sym} 740 430 0 0 {name=lS_51_x lab=tail0}
C {devices/lab_pin.sym} 740 460 0 0 {name=lB_52_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 460 0 0 {name=MS1
W=88
L=1
nf=44
mult=1
ad=12.76
pd=100.76
as=13.34
ps=105.34
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 0 {name=lD_54_x lab=tail1}
C {devices/lab_pin.sym} 1060 460 2 0 {name=lG_55_x lab=vbp}
C {devices/lab_pin.sym} 1100 430 0 0 {name=lS_56_x lab=vdd}
C {devices/lab_pin.sym} 1100 460 0 0 {name=lB_57_x lab=vdd}
T {44 uA, 44 unit fingers} 1040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 460 0 0 {name=MO1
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
C {devices/lab_pin.sym} 1460 490 0 0 {name=lD_60_x lab=vg_cal}
C {devices/lab_pin.sym} 1420 460 2 0 {name=lG_61_x lab=d1_b}
C {devices/lab_pin.sym} 1460 430 0 0 {name=lS_62_x lab=tail1}
C {devices/lab_pin.sym} 1460 460 0 0 {name=lB_63_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 460 0 0 {name=MD1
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
C {devices/lab_pin.sym} 1820 490 0 0 {name=lD_65_x lab=vss}
C {devices/lab_pin.sym} 1780 460 2 0 {name=lG_66_x lab=d1}
C {devices/lab_pin.sym} 1820 430 0 0 {name=lS_67_x lab=tail1}
C {devices/lab_pin.sym} 1820 460 0 0 {name=lB_68_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MS2
W=176
L=1
nf=88
mult=1
ad=25.52
pd=201.52
as=26.1
ps=206.1
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=lD_70_x lab=tail2}
C {devices/lab_pin.sym} -20 720 2 0 {name=lG_71_x lab=vbp}
C {devices/lab_pin.sym} 20 690 0 0 {name=lS_72_x lab=vdd}
C {devices/lab_pin.sym} 20 720 0 0 {name=lB_73_x lab=vdd}
T {88 uA, 88 unit fingers} -40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 720 0 0 {name=MO2
W=16
L=0.15
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 0 {name=lD_76_x lab=vg_cal}
C {devices/lab_pin.sym} 340 720 2 0 {name=lG_77_x lab=d2_b}
C {devices/lab_pin.sym} 380 690 0 0 {name=lS_78_x lab=tail2}
C {devices/lab_pin.sym} 380 720 0 0 {name=lB_79_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MD2
W=16
L=0.15
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 750 0 0 {name=lD_81_x lab=vss}
C {devices/lab_pin.sym} 700 720 2 0 {name=lG_82_x lab=d2}
C {devices/lab_pin.sym} 740 690 0 0 {name=lS_83_x lab=tail2}
C {devices/lab_pin.sym} 740 720 0 0 {name=lB_84_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 720 0 0 {name=MS3
W=352
L=1
nf=176
mult=1
ad=51.04
pd=403.04
as=51.62
ps=407.62
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 750 0 0 {name=lD_86_x lab=tail3}
C {devices/lab_pin.sym} 1060 720 2 0 {name=lG_87_x lab=vbp}
C {devices/lab_pin.sym} 1100 690 0 0 {name=lS_88_x lab=vdd}
C {devices/lab_pin.sym} 1100 720 0 0 {name=lB_89_x lab=vdd}
T {176 uA, 176 unit fingers} 1040 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 720 0 0 {name=MO3
W=32
L=0.15
nf=8
mult=1
ad=4.64
pd=34.32
as=5.8
ps=42.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 750 0 0 {name=lD_92_x lab=vg_cal}
C {devices/lab_pin.sym} 1420 720 2 0 {name=lG_93_x lab=d3_b}
C {devices/lab_pin.sym} 1460 690 0 0 {name=lS_94_x lab=tail3}
C {devices/lab_pin.sym} 1460 720 0 0 {name=lB_95_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MD3
W=32
L=0.15
nf=8
mult=1
ad=4.64
pd=34.32
as=5.8
ps=42.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 0 {name=lD_97_x lab=vss}
C {devices/lab_pin.sym} 1780 720 2 0 {name=lG_98_x lab=d3}
C {devices/lab_pin.sym} 1820 690 0 0 {name=lS_99_x lab=tail3}
C {devices/lab_pin.sym} 1820 720 0 0 {name=lB_100_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 980 0 0 {name=MS4
W=704
L=1
nf=352
mult=1
ad=102.08
pd=806.08
as=102.66
ps=810.66
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=lD_102_x lab=tail4}
C {devices/lab_pin.sym} -20 980 2 0 {name=lG_103_x lab=vbp}
C {devices/lab_pin.sym} 20 950 0 0 {name=lS_104_x lab=vdd}
C {devices/lab_pin.sym} 20 980 0 0 {name=lB_105_x lab=vdd}
T {352 uA, 352 unit fingers} -40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 980 0 0 {name=MO4
W=64
L=0.15
nf=16
mult=1
ad=9.28
pd=68.64
as=10.44
ps=77.22
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 1010 0 0 {name=lD_108_x lab=vg_cal}
C {devices/lab_pin.sym} 340 980 2 0 {name=lG_109_x lab=d4_b}
C {devices/lab_pin.sym} 380 950 0 0 {name=lS_110_x lab=tail4}
C {devices/lab_pin.sym} 380 980 0 0 {name=lB_111_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 980 0 0 {name=MD4
W=64
L=0.15
nf=16
mult=1
ad=9.28
pd=68.64
as=10.44
ps=77.22
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 1010 0 0 {name=lD_113_x lab=vss}
C {devices/lab_pin.sym} 700 980 2 0 {name=lG_114_x lab=d4}
C {devices/lab_pin.sym} 740 950 0 0 {name=lS_115_x lab=tail4}
C {devices/lab_pin.sym} 740 980 0 0 {name=lB_116_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 980 0 0 {name=MS5
W=1408
L=1
nf=704
mult=1
ad=204.16
pd=1612.16
as=204.74
ps=1616.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1010 0 0 {name=lD_118_x lab=tail5}
C {devices/lab_pin.sym} 1060 980 2 0 {name=lG_119_x lab=vbp}
C {devices/lab_pin.sym} 1100 950 0 0 {name=lS_120_x lab=vdd}
C {devices/lab_pin.sym} 1100 980 0 0 {name=lB_121_x lab=vdd}
T {704 uA, 704 unit fingers} 1040 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 980 0 0 {name=MO5
W=128
L=0.15
nf=32
mult=1
ad=18.56
pd=137.3
as=19.72
ps=145.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 1010 0 0 {name=lD_124_x lab=vg_cal}
C {devices/lab_pin.sym} 1420 980 2 0 {name=lG_125_x lab=d5_b}
C {devices/lab_pin.sym} 1460 950 0 0 {name=lS_126_x lab=tail5}
C {devices/lab_pin.sym} 1460 980 0 0 {name=lB_127_x lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 980 0 0 {name=MD5
W=128
L=0.15
nf=32
mult=1
ad=18.56
pd=137.3
as=19.72
ps=145.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=lD_129_x lab=vss}
C {devices/lab_pin.sym} 1780 980 2 0 {name=lG_130_x lab=d5}
C {devices/lab_pin.sym} 1820 950 0 0 {name=lS_131_x lab=tail5}
C {devices/lab_pin.sym} 1820 980 0 0 {name=lB_132_x lab=vdd}
T {COMPLEMENTS} 0 1360 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MIN0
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
C {devices/lab_pin.sym} 20 1410 0 0 {name=lD_135_x lab=d0_b}
C {devices/lab_pin.sym} -20 1440 2 0 {name=lG_136_x lab=d0}
C {devices/lab_pin.sym} 20 1470 0 0 {name=lS_137_x lab=vss}
C {devices/lab_pin.sym} 20 1440 0 0 {name=lB_138_x lab=vss}
T {complement for the steering pair} -40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1440 0 0 {name=MIP0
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
C {devices/lab_pin.sym} 380 1470 0 0 {name=lD_141_x lab=d0_b}
C {devices/lab_pin.sym} 340 1440 2 0 {name=lG_142_x lab=d0}
C {devices/lab_pin.sym} 380 1410 0 0 {name=lS_143_x lab=vdd}
C {devices/lab_pin.sym} 380 1440 0 0 {name=lB_144_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1440 0 0 {name=MIN1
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
C {devices/lab_pin.sym} 740 1410 0 0 {name=lD_146_x lab=d1_b}
C {devices/lab_pin.sym} 700 1440 2 0 {name=lG_147_x lab=d1}
C {devices/lab_pin.sym} 740 1470 0 0 {name=lS_148_x lab=vss}
C {devices/lab_pin.sym} 740 1440 0 0 {name=lB_149_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1440 0 0 {name=MIP1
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
C {devices/lab_pin.sym} 1100 1470 0 0 {name=lD_151_x lab=d1_b}
C {devices/lab_pin.sym} 1060 1440 2 0 {name=lG_152_x lab=d1}
C {devices/lab_pin.sym} 1100 1410 0 0 {name=lS_153_x lab=vdd}
C {devices/lab_pin.sym} 1100 1440 0 0 {name=lB_154_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1440 0 0 {name=MIN2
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
C {devices/lab_pin.sym} 1460 1410 0 0 {name=lD_156_x lab=d2_b}
C {devices/lab_pin.sym} 1420 1440 2 0 {name=lG_157_x lab=d2}
C {devices/lab_pin.sym} 1460 1470 0 0 {name=lS_158_x lab=vss}
C {devices/lab_pin.sym} 1460 1440 0 0 {name=lB_159_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=MIP2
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
C {devices/lab_pin.sym} 1820 1470 0 0 {name=lD_161_x lab=d2_b}
C {devices/lab_pin.sym} 1780 1440 2 0 {name=lG_162_x lab=d2}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=lS_163_x lab=vdd}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=lB_164_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MIN3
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
C {devices/lab_pin.sym} 20 1670 0 0 {name=lD_166_x lab=d3_b}
C {devices/lab_pin.sym} -20 1700 2 0 {name=lG_167_x lab=d3}
C {devices/lab_pin.sym} 20 1730 0 0 {name=lS_168_x lab=vss}
C {devices/lab_pin.sym} 20 1700 0 0 {name=lB_169_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 1700 0 0 {name=MIP3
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
C {devices/lab_pin.sym} 380 1730 0 0 {name=lD_171_x lab=d3_b}
C {devices/lab_pin.sym} 340 1700 2 0 {name=lG_172_x lab=d3}
C {devices/lab_pin.sym} 380 1670 0 0 {name=lS_173_x lab=vdd}
C {devices/lab_pin.sym} 380 1700 0 0 {name=lB_174_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=MIN4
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
C {devices/lab_pin.sym} 740 1670 0 0 {name=lD_176_x lab=d4_b}
C {devices/lab_pin.sym} 700 1700 2 0 {name=lG_177_x lab=d4}
C {devices/lab_pin.sym} 740 1730 0 0 {name=lS_178_x lab=vss}
C {devices/lab_pin.sym} 740 1700 0 0 {name=lB_179_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1700 0 0 {name=MIP4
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
C {devices/lab_pin.sym} 1100 1730 0 0 {name=lD_181_x lab=d4_b}
C {devices/lab_pin.sym} 1060 1700 2 0 {name=lG_182_x lab=d4}
C {devices/lab_pin.sym} 1100 1670 0 0 {name=lS_183_x lab=vdd}
C {devices/lab_pin.sym} 1100 1700 0 0 {name=lB_184_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1700 0 0 {name=MIN5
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
C {devices/lab_pin.sym} 1460 1670 0 0 {name=lD_186_x lab=d5_b}
C {devices/lab_pin.sym} 1420 1700 2 0 {name=lG_187_x lab=d5}
C {devices/lab_pin.sym} 1460 1730 0 0 {name=lS_188_x lab=vss}
C {devices/lab_pin.sym} 1460 1700 0 0 {name=lB_189_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1700 0 0 {name=MIP5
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
C {devices/lab_pin.sym} 1820 1730 0 0 {name=lD_191_x lab=d5_b}
C {devices/lab_pin.sym} 1780 1700 2 0 {name=lG_192_x lab=d5}
C {devices/lab_pin.sym} 1820 1670 0 0 {name=lS_193_x lab=vdd}
C {devices/lab_pin.sym} 1820 1700 0 0 {name=lB_194_x lab=vdd}
T {WIRE LOAD} 0 2080 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 2160 0 0 {name=C1
m=1
value=30f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 2130 0 0 {name=lp_197_x lab=vbp}
C {devices/lab_pin.sym} 0 2190 0 0 {name=lm_198_x lab=vss}
C {devices/capa.sym} 360 2160 0 0 {name=C2
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 360 2130 0 0 {name=lp_200_x lab=vg_cal}
C {devices/lab_pin.sym} 360 2190 0 0 {name=lm_201_x lab=vss}
C {devices/capa.sym} 720 2160 0 0 {name=C3
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 720 2130 0 0 {name=lp_203_x lab=tail0}
C {devices/lab_pin.sym} 720 2190 0 0 {name=lm_204_x lab=vss}
C {devices/capa.sym} 1080 2160 0 0 {name=C4
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1080 2130 0 0 {name=lp_206_x lab=tail1}
C {devices/lab_pin.sym} 1080 2190 0 0 {name=lm_207_x lab=vss}
C {devices/capa.sym} 1440 2160 0 0 {name=C5
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1440 2130 0 0 {name=lp_209_x lab=tail2}
C {devices/lab_pin.sym} 1440 2190 0 0 {name=lm_210_x lab=vss}
C {devices/capa.sym} 1800 2160 0 0 {name=C6
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1800 2130 0 0 {name=lp_212_x lab=tail3}
C {devices/lab_pin.sym} 1800 2190 0 0 {name=lm_213_x lab=vss}
C {devices/capa.sym} 0 2420 0 0 {name=C7
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 2390 0 0 {name=lp_215_x lab=tail4}
C {devices/lab_pin.sym} 0 2450 0 0 {name=lm_216_x lab=vss}
C {devices/capa.sym} 360 2420 0 0 {name=C8
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 360 2390 0 0 {name=lp_218_x lab=tail5}
C {devices/lab_pin.sym} 360 2450 0 0 {name=lm_219_x lab=vss}
