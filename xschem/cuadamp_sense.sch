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
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=park_b}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=rext}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {CROSSBAR} 0 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNAH
W=20
L=0.15
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=drain_a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=high}
C {devices/lab_pin.sym} -20 0 2 0 {name=l3 lab=swap_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {in series with the current, never in a diode loop} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MPAH
W=40
L=0.35
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=drain_a}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l6 lab=high}
C {devices/lab_pin.sym} 340 0 2 0 {name=l7 lab=swap}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {lvt, Vsg near 1 V at ss_cold} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNBL
W=20
L=0.15
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=drain_b}
C {devices/lab_pin.sym} 740 30 0 0 {name=l10 lab=low}
C {devices/lab_pin.sym} 700 0 2 0 {name=l11 lab=swap_b}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=MPBL
W=40
L=0.35
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l13 lab=drain_b}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l14 lab=low}
C {devices/lab_pin.sym} 1060 0 2 0 {name=l15 lab=swap}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNAL
W=20
L=0.15
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=drain_a}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 lab=low}
C {devices/lab_pin.sym} -20 200 2 0 {name=l19 lab=swap}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 200 0 0 {name=MPAL
W=40
L=0.35
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 0 {name=l21 lab=drain_a}
C {devices/lab_pin.sym} 380 170 0 0 {name=l22 lab=low}
C {devices/lab_pin.sym} 340 200 2 0 {name=l23 lab=swap_b}
C {devices/lab_pin.sym} 380 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNBH
W=20
L=0.15
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l25 lab=drain_b}
C {devices/lab_pin.sym} 740 230 0 0 {name=l26 lab=high}
C {devices/lab_pin.sym} 700 200 2 0 {name=l27 lab=swap}
C {devices/lab_pin.sym} 740 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 200 0 0 {name=MPBH
W=40
L=0.35
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l29 lab=drain_b}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l30 lab=high}
C {devices/lab_pin.sym} 1060 200 2 0 {name=l31 lab=swap_b}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l32 lab=vdd}
T {FIRST MIRROR} 0 380 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=MFL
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
C {devices/lab_pin.sym} 20 490 0 0 {name=l33 lab=low}
C {devices/lab_pin.sym} 20 430 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -20 460 2 0 {name=l35 lab=low}
C {devices/lab_pin.sym} 20 460 0 0 {name=l36 lab=vdd}
T {diode on the smaller current} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 460 0 0 {name=MFH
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
C {devices/lab_pin.sym} 380 490 0 0 {name=l37 lab=high}
C {devices/lab_pin.sym} 380 430 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 340 460 2 0 {name=l39 lab=low}
C {devices/lab_pin.sym} 380 460 0 0 {name=l40 lab=vdd}
T {matched to MFL} 320 510 0 0 0.2 0.2 {}
T {DIFFERENCE MIRROR} 0 640 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MD
W=400
L=2
nf=80
mult=1
ad=58.0
pd=423.2
as=59.45
ps=433.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l41 lab=high}
C {devices/lab_pin.sym} 20 690 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -20 720 2 0 {name=l43 lab=high}
C {devices/lab_pin.sym} 20 720 0 0 {name=l44 lab=vdd}
T {L 2, because L 4 slowed the trials at -40 C} -40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 720 0 0 {name=MO
W=400
L=2
nf=80
mult=1
ad=58.0
pd=423.2
as=59.45
ps=433.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 0 {name=l45 lab=out_mid}
C {devices/lab_pin.sym} 380 690 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 340 720 2 0 {name=l47 lab=high}
C {devices/lab_pin.sym} 380 720 0 0 {name=l48 lab=vdd}
T {1:1 with MD} 320 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 720 0 0 {name=MK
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
C {devices/lab_pin.sym} 740 750 0 0 {name=l49 lab=rext}
C {devices/lab_pin.sym} 740 690 0 0 {name=l50 lab=out_mid}
C {devices/lab_pin.sym} 700 720 2 0 {name=l51 lab=gate_k}
C {devices/lab_pin.sym} 740 720 0 0 {name=l52 lab=out_mid}
T {cascode on its own well} 680 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 720 0 0 {name=MFOL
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
C {devices/lab_pin.sym} 1100 690 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l54 lab=gate_k}
C {devices/lab_pin.sym} 1060 720 2 0 {name=l55 lab=high}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l56 lab=vss}
T {follower, puts out_mid near high} 1040 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 720 0 0 {name=RFOL
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 690 0 0 {name=l57 lab=gate_k}
C {devices/lab_pin.sym} 1440 750 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1420 720 2 0 {name=l59 lab=vss}
T {about 40 kohm, a few uA} 1400 770 0 0 0.2 0.2 {}
T {PARK} 1800 640 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MPARK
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
C {devices/lab_pin.sym} 1820 690 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l91 lab=gate_k}
C {devices/lab_pin.sym} 1780 720 2 0 {name=l92 lab=park_b}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l93 lab=vdd}
T {turns MK off while the trim's current owns the rext pin, against RFOL's 40 uA} 1760 770 0 0 0.2 0.2 {}
T {WIRE LOAD} 0 900 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 980 0 0 {name=C1
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 950 0 0 {name=l60 lab=drain_a}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l61 lab=vss}
C {devices/capa.sym} 360 980 0 0 {name=C2
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 360 950 0 0 {name=l62 lab=drain_b}
C {devices/lab_pin.sym} 360 1010 0 0 {name=l63 lab=vss}
C {devices/capa.sym} 720 980 0 0 {name=C3
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 720 950 0 0 {name=l64 lab=low}
C {devices/lab_pin.sym} 720 1010 0 0 {name=l65 lab=vss}
C {devices/capa.sym} 1080 980 0 0 {name=C4
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l66 lab=high}
C {devices/lab_pin.sym} 1080 1010 0 0 {name=l67 lab=vss}
C {devices/capa.sym} 1440 980 0 0 {name=C5
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1440 950 0 0 {name=l68 lab=out_mid}
C {devices/lab_pin.sym} 1440 1010 0 0 {name=l69 lab=vss}
C {devices/capa.sym} 1800 980 0 0 {name=C6
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1800 950 0 0 {name=l70 lab=rext}
C {devices/lab_pin.sym} 1800 1010 0 0 {name=l71 lab=vss}
C {devices/capa.sym} 2160 980 0 0 {name=C7
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2160 950 0 0 {name=l72 lab=gate_k}
C {devices/lab_pin.sym} 2160 1010 0 0 {name=l73 lab=vss}
