v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=drain_a}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=drain_b}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=step_p}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=step_n}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=swap}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=swap_b}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=vcas}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vss}
T {REPLICA PAIR} 0 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCA
W=45
L=0.15
nf=12
mult=1
ad=6.525
pd=48.48
as=7.6125
ps=56.56
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lD_17_x lab=src_a}
C {devices/lab_pin.sym} -20 0 2 0 {name=lG_18_x lab=gate_a}
C {devices/lab_pin.sym} 20 30 0 0 {name=lS_19_x lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=lB_20_x lab=vss}
T {one eighth of the cell CS, 12 x 3.75 um} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MCB
W=45
L=0.15
nf=12
mult=1
ad=6.525
pd=48.48
as=7.6125
ps=56.56
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=lD_23_x lab=src_b}
C {devices/lab_pin.sym} 340 0 2 0 {name=lG_24_x lab=gate_b}
C {devices/lab_pin.sym} 380 30 0 0 {name=lS_25_x lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=lB_26_x lab=vss}
T {matched to MCA, same fingers} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MKA
W=45
L=0.15
nf=12
mult=1
ad=6.525
pd=48.48
as=7.6125
ps=56.56
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=lD_29_x lab=drain_a}
C {devices/lab_pin.sym} 700 0 2 0 {name=lG_30_x lab=vcas}
C {devices/lab_pin.sym} 740 30 0 0 {name=lS_31_x lab=src_a}
C {devices/lab_pin.sym} 740 0 0 0 {name=lB_32_x lab=vss}
T {one eighth of the cell cascode} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MKB
W=45
L=0.15
nf=12
mult=1
ad=6.525
pd=48.48
as=7.6125
ps=56.56
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=lD_35_x lab=drain_b}
C {devices/lab_pin.sym} 1060 0 2 0 {name=lG_36_x lab=vcas}
C {devices/lab_pin.sym} 1100 30 0 0 {name=lS_37_x lab=src_b}
C {devices/lab_pin.sym} 1100 0 0 0 {name=lB_38_x lab=vss}
T {matched to MKA} 1040 50 0 0 0.2 0.2 {}
T {GATE SWAP} 0 380 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MNAP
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
C {devices/lab_pin.sym} 20 430 0 0 {name=lD_42_x lab=step_p}
C {devices/lab_pin.sym} -20 460 2 0 {name=lG_43_x lab=swap_b}
C {devices/lab_pin.sym} 20 490 0 0 {name=lS_44_x lab=gate_a}
C {devices/lab_pin.sym} 20 460 0 0 {name=lB_45_x lab=vss}
T {gate switches carry no DC, minimum size} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 460 0 0 {name=MPAP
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 0 {name=lD_48_x lab=step_p}
C {devices/lab_pin.sym} 340 460 2 0 {name=lG_49_x lab=swap}
C {devices/lab_pin.sym} 380 430 0 0 {name=lS_50_x lab=gate_a}
C {devices/lab_pin.sym} 380 460 0 0 {name=lB_51_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 0 {name=MNAN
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
C {devices/lab_pin.sym} 740 430 0 0 {name=lD_53_x lab=step_n}
C {devices/lab_pin.sym} 700 460 2 0 {name=lG_54_x lab=swap}
C {devices/lab_pin.sym} 740 490 0 0 {name=lS_55_x lab=gate_a}
C {devices/lab_pin.sym} 740 460 0 0 {name=lB_56_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 460 0 0 {name=MPAN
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 0 {name=lD_58_x lab=step_n}
C {devices/lab_pin.sym} 1060 460 2 0 {name=lG_59_x lab=swap_b}
C {devices/lab_pin.sym} 1100 430 0 0 {name=lS_60_x lab=gate_a}
C {devices/lab_pin.sym} 1100 460 0 0 {name=lB_61_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 460 0 0 {name=MNBN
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
C {devices/lab_pin.sym} 1460 430 0 0 {name=lD_63_x lab=step_n}
C {devices/lab_pin.sym} 1420 460 2 0 {name=lG_64_x lab=swap_b}
C {devices/lab_pin.sym} 1460 490 0 0 {name=lS_65_x lab=gate_b}
C {devices/lab_pin.sym} 1460 460 0 0 {name=lB_66_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 460 0 0 {name=MPBN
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=lD_68_x lab=step_n}
C {devices/lab_pin.sym} 1780 460 2 0 {name=lG_69_x lab=swap}
C {devices/lab_pin.sym} 1820 430 0 0 {name=lS_70_x lab=gate_b}
C {devices/lab_pin.sym} 1820 460 0 0 {name=lB_71_x lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNBP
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
C {devices/lab_pin.sym} 20 690 0 0 {name=lD_73_x lab=step_p}
C {devices/lab_pin.sym} -20 720 2 0 {name=lG_74_x lab=swap}
C {devices/lab_pin.sym} 20 750 0 0 {name=lS_75_x lab=gate_b}
C {devices/lab_pin.sym} 20 720 0 0 {name=lB_76_x lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 720 0 0 {name=MPBP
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 0 {name=lD_78_x lab=step_p}
C {devices/lab_pin.sym} 340 720 2 0 {name=lG_79_x lab=swap_b}
C {devices/lab_pin.sym} 380 690 0 0 {name=lS_80_x lab=gate_b}
C {devices/lab_pin.sym} 380 720 0 0 {name=lB_81_x lab=vdd}
