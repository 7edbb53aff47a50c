v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=hold}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=hold_b}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {TRANSMISSION GATE} 0 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN
W=80
L=0.15
nf=16
mult=1
ad=11.6
pd=84.64
as=13.05
ps=95.22
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lD_14_x lab=a}
C {devices/lab_pin.sym} -20 0 2 0 {name=lG_15_x lab=hold}
C {devices/lab_pin.sym} 20 30 0 0 {name=lS_16_x lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=lB_17_x lab=vss}
T {lvt, because at 1.71 V and -40 C both standard devices are near threshold with vg_cal at 0.9 V} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MP
W=80
L=0.35
nf=16
mult=1
ad=11.6
pd=84.64
as=13.05
ps=95.22
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 0 {name=lD_20_x lab=a}
C {devices/lab_pin.sym} 340 0 2 0 {name=lG_21_x lab=hold_b}
C {devices/lab_pin.sym} 380 -30 0 0 {name=lS_22_x lab=b}
C {devices/lab_pin.sym} 380 0 0 0 {name=lB_23_x lab=vdd}
T {lvt at its least length} 320 50 0 0 0.2 0.2 {}
T {WIRE LOAD} 0 380 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 460 0 0 {name=C1
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 430 0 0 {name=lp_27_x lab=b}
C {devices/lab_pin.sym} 0 490 0 0 {name=lm_28_x lab=vss}
