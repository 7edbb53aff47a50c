v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=end}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=ret}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=trim4}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=trim3}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=trim0}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {FIXED LEGS} 0 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RFIX1
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=end}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ret}
C {devices/lab_pin.sym} -20 0 2 0 {name=l3 lab=vss}
T {three 200 ohm sections (tt), 67 ohm untrimmed} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 0 0 0 {name=RFIX2
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l4 lab=end}
C {devices/lab_pin.sym} 360 30 0 0 {name=l5 lab=ret}
C {devices/lab_pin.sym} 340 0 2 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 0 0 0 {name=RFIX3
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 lab=end}
C {devices/lab_pin.sym} 720 30 0 0 {name=l8 lab=ret}
C {devices/lab_pin.sym} 700 0 2 0 {name=l9 lab=vss}
T {HALF STEP} 0 300 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 380 0 0 {name=RHALF1
L=55.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l10 lab=end}
C {devices/lab_pin.sym} 0 410 0 0 {name=l11 lab=half}
C {devices/lab_pin.sym} -20 380 2 0 {name=l12 lab=vss}
T {two 3.2 kohm units (tt), half the LSB, so the trim rounds} -40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 380 0 0 {name=RHALF2
L=55.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 350 0 0 {name=l13 lab=half}
C {devices/lab_pin.sym} 360 410 0 0 {name=l14 lab=ret}
C {devices/lab_pin.sym} 340 380 2 0 {name=l15 lab=vss}
T {SWITCHED LEGS} 0 680 0 0 0.5 0.5 {}
T {Every switch sits at the return end, which is AC ground, so an off leg leaves only a drain diffusion behind its resistance.} 0 720 0 0 0.2 0.2 {}
T {Widths halve with each bit, as the legs do, so every switch takes the same share of its leg and the steps stay binary.} 0 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 840 0 0 {name=R4_1
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 810 0 0 {name=l16 lab=end}
C {devices/lab_pin.sym} 0 870 0 0 {name=l17 lab=leg4}
C {devices/lab_pin.sym} -20 840 2 0 {name=l18 lab=vss}
T {one section, 16 LSB} -40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 840 0 0 {name=MSW4
W=360
L=0.15
nf=64
mult=1
ad=52.2
pd=378.56
as=53.8312
ps=390.39
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 740 810 0 0 {name=l19 lab=leg4}
C {devices/lab_pin.sym} 700 840 2 0 {name=l20 lab=trim4}
C {devices/lab_pin.sym} 740 870 0 0 {name=l21 lab=ret}
C {devices/lab_pin.sym} 740 840 0 0 {name=l22 lab=vss}
T {lvt, as Vgs is near 0.9 V at ss_cold. 10 ohm at ss_cold, 4.5% of its 222 ohm leg} 680 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1100 0 0 {name=R3_1
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l23 lab=end}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l24 lab=leg3_1}
C {devices/lab_pin.sym} -20 1100 2 0 {name=l25 lab=vss}
T {two sections in series, 8 LSB} -40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 1100 0 0 {name=R3_2
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1070 0 0 {name=l26 lab=leg3_1}
C {devices/lab_pin.sym} 360 1130 0 0 {name=l27 lab=leg3}
C {devices/lab_pin.sym} 340 1100 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1100 0 0 {name=MSW3
W=180
L=0.15
nf=32
mult=1
ad=26.1
pd=189.28
as=27.7312
ps=201.11
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l29 lab=leg3}
C {devices/lab_pin.sym} 700 1100 2 0 {name=l30 lab=trim3}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l31 lab=ret}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l32 lab=vss}
T {lvt, as Vgs is near 0.9 V at ss_cold. 20 ohm at ss_cold, 4.5% of its 444 ohm leg} 680 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1360 0 0 {name=R2_1
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l33 lab=end}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l34 lab=leg2_1}
C {devices/lab_pin.sym} -20 1360 2 0 {name=l35 lab=vss}
T {four sections in series, 4 LSB} -40 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 1360 0 0 {name=R2_2
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1330 0 0 {name=l36 lab=leg2_1}
C {devices/lab_pin.sym} 360 1390 0 0 {name=l37 lab=leg2_2}
C {devices/lab_pin.sym} 340 1360 2 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1360 0 0 {name=R2_3
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l39 lab=leg2_2}
C {devices/lab_pin.sym} 720 1390 0 0 {name=l40 lab=leg2_3}
C {devices/lab_pin.sym} 700 1360 2 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1080 1360 0 0 {name=R2_4
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 1330 0 0 {name=l42 lab=leg2_3}
C {devices/lab_pin.sym} 1080 1390 0 0 {name=l43 lab=leg2}
C {devices/lab_pin.sym} 1060 1360 2 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1360 0 0 {name=MSW2
W=90
L=0.15
nf=16
mult=1
ad=13.05
pd=94.64
as=14.6812
ps=106.47
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1460 1330 0 0 {name=l45 lab=leg2}
C {devices/lab_pin.sym} 1420 1360 2 0 {name=l46 lab=trim2}
C {devices/lab_pin.sym} 1460 1390 0 0 {name=l47 lab=ret}
C {devices/lab_pin.sym} 1460 1360 0 0 {name=l48 lab=vss}
T {lvt, as Vgs is near 0.9 V at ss_cold. 40 ohm at ss_cold, 4.5% of its 888 ohm leg} 1400 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1620 0 0 {name=R1_1
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l49 lab=end}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l50 lab=leg1_1}
C {devices/lab_pin.sym} -20 1620 2 0 {name=l51 lab=vss}
T {eight sections in series, 2 LSB} -40 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 1620 0 0 {name=R1_2
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1590 0 0 {name=l52 lab=leg1_1}
C {devices/lab_pin.sym} 360 1650 0 0 {name=l53 lab=leg1_2}
C {devices/lab_pin.sym} 340 1620 2 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1620 0 0 {name=R1_3
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1590 0 0 {name=l55 lab=leg1_2}
C {devices/lab_pin.sym} 720 1650 0 0 {name=l56 lab=leg1_3}
C {devices/lab_pin.sym} 700 1620 2 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1080 1620 0 0 {name=R1_4
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 1590 0 0 {name=l58 lab=leg1_3}
C {devices/lab_pin.sym} 1080 1650 0 0 {name=l59 lab=leg1_4}
C {devices/lab_pin.sym} 1060 1620 2 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1440 1620 0 0 {name=R1_5
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1590 0 0 {name=l61 lab=leg1_4}
C {devices/lab_pin.sym} 1440 1650 0 0 {name=l62 lab=leg1_5}
C {devices/lab_pin.sym} 1420 1620 2 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 1620 0 0 {name=R1_6
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 1590 0 0 {name=l64 lab=leg1_5}
C {devices/lab_pin.sym} 1800 1650 0 0 {name=l65 lab=leg1_6}
C {devices/lab_pin.sym} 1780 1620 2 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2160 1620 0 0 {name=R1_7
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 1590 0 0 {name=l67 lab=leg1_6}
C {devices/lab_pin.sym} 2160 1650 0 0 {name=l68 lab=leg1_7}
C {devices/lab_pin.sym} 2140 1620 2 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2520 1620 0 0 {name=R1_8
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 1590 0 0 {name=l70 lab=leg1_7}
C {devices/lab_pin.sym} 2520 1650 0 0 {name=l71 lab=leg1}
C {devices/lab_pin.sym} 2500 1620 2 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 1620 0 0 {name=MSW1
W=45
L=0.15
nf=8
mult=1
ad=6.525
pd=47.32
as=8.15625
ps=59.15
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2900 1590 0 0 {name=l73 lab=leg1}
C {devices/lab_pin.sym} 2860 1620 2 0 {name=l74 lab=trim1}
C {devices/lab_pin.sym} 2900 1650 0 0 {name=l75 lab=ret}
C {devices/lab_pin.sym} 2900 1620 0 0 {name=l76 lab=vss}
T {lvt, as Vgs is near 0.9 V at ss_cold. 80 ohm at ss_cold, 4.5% of its 1777 ohm leg} 2840 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1880 0 0 {name=R0_1
L=55.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l77 lab=end}
C {devices/lab_pin.sym} 0 1910 0 0 {name=l78 lab=leg0}
C {devices/lab_pin.sym} -20 1880 2 0 {name=l79 lab=vss}
T {one 3.2 kohm unit (tt), the LSB} -40 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1880 0 0 {name=MSW0
W=22.5
L=0.15
nf=4
mult=1
ad=3.2625
pd=23.66
as=4.89375
ps=35.49
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 740 1850 0 0 {name=l80 lab=leg0}
C {devices/lab_pin.sym} 700 1880 2 0 {name=l81 lab=trim0}
C {devices/lab_pin.sym} 740 1910 0 0 {name=l82 lab=ret}
C {devices/lab_pin.sym} 740 1880 0 0 {name=l83 lab=vss}
T {lvt, as Vgs is near 0.9 V at ss_cold. 160 ohm at ss_cold, 4.5% of its 3558 ohm leg} 680 1930 0 0 0.2 0.2 {}
T {WIRE LOAD} 0 2200 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 2280 0 0 {name=C1
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 2250 0 0 {name=l84 lab=end}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l85 lab=vss}
C {devices/capa.sym} 360 2280 0 0 {name=C2
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 360 2250 0 0 {name=l86 lab=leg4}
C {devices/lab_pin.sym} 360 2310 0 0 {name=l87 lab=vss}
C {devices/capa.sym} 720 2280 0 0 {name=C3
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 720 2250 0 0 {name=l88 lab=leg3}
C {devices/lab_pin.sym} 720 2310 0 0 {name=l89 lab=vss}
C {devices/capa.sym} 1080 2280 0 0 {name=C4
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1080 2250 0 0 {name=l90 lab=leg2}
C {devices/lab_pin.sym} 1080 2310 0 0 {name=l91 lab=vss}
C {devices/capa.sym} 1440 2280 0 0 {name=C5
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1440 2250 0 0 {name=l92 lab=leg1}
C {devices/lab_pin.sym} 1440 2310 0 0 {name=l93 lab=vss}
C {devices/capa.sym} 1800 2280 0 0 {name=C6
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1800 2250 0 0 {name=l94 lab=leg0}
C {devices/lab_pin.sym} 1800 2310 0 0 {name=l95 lab=vss}
