v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {96 x 3.75 um, four times the bias diode.
35 mS at 2.6 mA, gm/Id near 13, so the cell
still gains gm at 1.5 times its current at
ss, 85 C and 1.71 V (headroom for the loop).} 360 -100 0 0 0.2 0.2 {}
T {Same 96 x 3.75 um as the CS, so the two share
diffusion. At ss, 1.71 V, 85 C the CS still has
0.42 V across it at 37 mS.} 360 -240 0 0 0.2 0.2 {}
T {100 ohm damps the resonance of the
vcas route with the local MIM.} 20 -340 0 0 0.2 0.2 {}
T {1 pF, about eight times the
cascode gate capacitance.} 20 -100 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -480 0 0 {name=p1 lab=in}
C {devices/opin.sym} 120 -480 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 40 -450 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} 120 -450 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M1
L=0.15
W=360
nf=96
ad=52.2
as=53.2875
pd=387.84
ps=395.92
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M2
L=0.15
W=360
nf=96
ad=52.2
as=53.2875
pd=387.84
ps=395.92
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l20 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l21 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l5 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 150 -260 0 0 {name=R1
L=0.52
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -290 0 1 {name=l7 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 150 -230 0 1 {name=l8 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 130 -260 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -150 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -180 0 1 {name=l10 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 150 -120 0 1 {name=l11 sig_type=std_logic lab=vss}
