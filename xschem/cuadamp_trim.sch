v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=rext}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=trim4}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=trim3}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=trim0}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=trim_on}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=trim_on_b}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=trim_bias}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=trim_bias_b}
C {devices/opin.sym} -300 440 0 0 {name=p12 lab=trim_cmp}
C {devices/iopin.sym} -300 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -300 520 0 0 {name=p14 lab=vss}
T {REFERENCE} 0 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=nref}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 2 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {same device as the IREF diode, so 20 uA. Always on, because switching it kicked iref and with it vth} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNREF
W=4
L=2
nf=1
mult=2
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=nref}
C {devices/lab_pin.sym} 740 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 700 0 2 0 {name=l11 lab=nref}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {two 10 uA units, long for matching} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNOFF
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
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=nref}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1060 0 2 0 {name=l15 lab=trim_bias_b}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {takes MPI's 20 uA and holds the mirror off} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MNU
W=4
L=2
nf=1
mult=5
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l17 lab=unit_gate}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l19 lab=nref}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {five units, 50 uA for the unit diode} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNC
W=4
L=2
nf=1
mult=2
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 lab=comp_gate}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1780 0 2 0 {name=l23 lab=nref}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {two units, 20 uA for the comparator} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MPD
W=48
L=3
nf=4
mult=1
ad=6.96
pd=49.16
as=10.44
ps=73.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l25 lab=unit_gate}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2140 0 2 0 {name=l27 lab=unit_gate}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l28 lab=vdd}
T {one unit at 50 uA. Its gate sits near 0.3 V at ss_cold, which is MNU's headroom} 2120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MPDOFF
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
C {devices/lab_pin.sym} 2540 30 0 0 {name=l29 lab=unit_gate}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2500 0 2 0 {name=l31 lab=trim_bias}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l32 lab=vdd}
T {parks the unit gates at vdd} 2480 50 0 0 0.2 0.2 {}
T {CURRENT COPIES} 0 300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 380 0 0 {name=MPE
W=48
L=3
nf=4
mult=10
ad=6.96
pd=49.16
as=10.44
ps=73.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 lab=ext_drain}
C {devices/lab_pin.sym} 20 350 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -20 380 2 0 {name=l35 lab=unit_gate}
C {devices/lab_pin.sym} 20 380 0 0 {name=l36 lab=vdd}
T {10 units, 500 uA. Units of both copies interleaved in one array} -40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 380 0 0 {name=MPR
W=48
L=3
nf=4
mult=50
ad=6.96
pd=49.16
as=10.44
ps=73.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 410 0 0 {name=l37 lab=rep_drain}
C {devices/lab_pin.sym} 380 350 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 340 380 2 0 {name=l39 lab=unit_gate}
C {devices/lab_pin.sym} 380 380 0 0 {name=l40 lab=vdd}
T {50 units, 2.5 mA. 144 um2 a unit puts the 1 to 5 ratio near 0.1% a sigma by the kit's Vt mismatch} 320 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 380 0 0 {name=MSE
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 350 0 0 {name=l41 lab=ext_drain}
C {devices/lab_pin.sym} 740 410 0 0 {name=l42 lab=rext}
C {devices/lab_pin.sym} 700 380 2 0 {name=l43 lab=trim_on}
C {devices/lab_pin.sym} 740 380 0 0 {name=l44 lab=vss}
T {about 15 mV at 500 uA, small beside the units' headroom} 680 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 380 0 0 {name=MSD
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l45 lab=ext_drain}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1060 380 2 0 {name=l47 lab=trim_on_b}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l48 lab=vss}
T {dumps the rext share while trim_on is low} 1040 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 380 0 0 {name=MSR
W=40
L=0.15
nf=8
mult=5
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 350 0 0 {name=l49 lab=rep_drain}
C {devices/lab_pin.sym} 1460 410 0 0 {name=l50 lab=replica}
C {devices/lab_pin.sym} 1420 380 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l52 lab=vss}
T {five copies of MSE, so both copies see the same drain voltage at balance. Always on, so rep_drain has a DC path while the mirror is off} 1400 430 0 0 0.2 0.2 {}
T {REPLICA} 0 680 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 760 0 0 {name=RF00
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 730 0 0 {name=l53 lab=replica}
C {devices/lab_pin.sym} 0 790 0 0 {name=l54 lab=fixed0_1}
C {devices/lab_pin.sym} -20 760 2 0 {name=l55 lab=vss}
T {fixed string, 4 termination sections} -40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 760 0 0 {name=RF01
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 730 0 0 {name=l56 lab=fixed0_1}
C {devices/lab_pin.sym} 120 790 0 0 {name=l57 lab=fixed0_2}
C {devices/lab_pin.sym} 100 760 2 0 {name=l58 lab=vss}
T {termination section} 80 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 760 0 0 {name=RF02
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 730 0 0 {name=l59 lab=fixed0_2}
C {devices/lab_pin.sym} 240 790 0 0 {name=l60 lab=fixed0_3}
C {devices/lab_pin.sym} 220 760 2 0 {name=l61 lab=vss}
T {termination section} 200 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 760 0 0 {name=RF03
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 730 0 0 {name=l62 lab=fixed0_3}
C {devices/lab_pin.sym} 360 790 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 340 760 2 0 {name=l64 lab=vss}
T {termination section} 320 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 480 760 0 0 {name=RF10
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 730 0 0 {name=l65 lab=replica}
C {devices/lab_pin.sym} 480 790 0 0 {name=l66 lab=fixed1_1}
C {devices/lab_pin.sym} 460 760 2 0 {name=l67 lab=vss}
T {fixed string, 4 termination sections} 440 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 760 0 0 {name=RF11
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 730 0 0 {name=l68 lab=fixed1_1}
C {devices/lab_pin.sym} 600 790 0 0 {name=l69 lab=fixed1_2}
C {devices/lab_pin.sym} 580 760 2 0 {name=l70 lab=vss}
T {termination section} 560 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 760 0 0 {name=RF12
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 730 0 0 {name=l71 lab=fixed1_2}
C {devices/lab_pin.sym} 720 790 0 0 {name=l72 lab=fixed1_3}
C {devices/lab_pin.sym} 700 760 2 0 {name=l73 lab=vss}
T {termination section} 680 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 760 0 0 {name=RF13
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 730 0 0 {name=l74 lab=fixed1_3}
C {devices/lab_pin.sym} 840 790 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 760 2 0 {name=l76 lab=vss}
T {termination section} 800 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 760 0 0 {name=RF20
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 730 0 0 {name=l77 lab=replica}
C {devices/lab_pin.sym} 960 790 0 0 {name=l78 lab=fixed2_1}
C {devices/lab_pin.sym} 940 760 2 0 {name=l79 lab=vss}
T {fixed string, 4 termination sections} 920 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1080 760 0 0 {name=RF21
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 730 0 0 {name=l80 lab=fixed2_1}
C {devices/lab_pin.sym} 1080 790 0 0 {name=l81 lab=fixed2_2}
C {devices/lab_pin.sym} 1060 760 2 0 {name=l82 lab=vss}
T {termination section} 1040 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 760 0 0 {name=RF22
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l83 lab=fixed2_2}
C {devices/lab_pin.sym} 1200 790 0 0 {name=l84 lab=fixed2_3}
C {devices/lab_pin.sym} 1180 760 2 0 {name=l85 lab=vss}
T {termination section} 1160 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1320 760 0 0 {name=RF23
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l86 lab=fixed2_3}
C {devices/lab_pin.sym} 1320 790 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1300 760 2 0 {name=l88 lab=vss}
T {termination section} 1280 810 0 0 0.2 0.2 {}
T {BIT 4} 0 920 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1000 0 0 {name=RB4_0
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l89 lab=replica}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l90 lab=bit4_1}
C {devices/lab_pin.sym} -20 1000 2 0 {name=l91 lab=vss}
T {4 termination sections in series} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1000 0 0 {name=RB4_1
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 970 0 0 {name=l92 lab=bit4_1}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l93 lab=bit4_2}
C {devices/lab_pin.sym} 100 1000 2 0 {name=l94 lab=vss}
T {termination section} 80 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 1000 0 0 {name=RB4_2
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 970 0 0 {name=l95 lab=bit4_2}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l96 lab=bit4_3}
C {devices/lab_pin.sym} 220 1000 2 0 {name=l97 lab=vss}
T {termination section} 200 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 1000 0 0 {name=RB4_3
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 970 0 0 {name=l98 lab=bit4_3}
C {devices/lab_pin.sym} 360 1030 0 0 {name=l99 lab=bit4_end}
C {devices/lab_pin.sym} 340 1000 2 0 {name=l100 lab=vss}
T {termination section} 320 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MB4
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l101 lab=bit4_end}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 580 1000 2 0 {name=l103 lab=trim4}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l104 lab=vss}
T {40 ohm at tt, 5% of its leg as the terminations hold at ss_cold} 560 1050 0 0 0.2 0.2 {}
T {BIT 3} 0 1160 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1240 0 0 {name=RB3_0
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l105 lab=replica}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l106 lab=bit3_1}
C {devices/lab_pin.sym} -20 1240 2 0 {name=l107 lab=vss}
T {8 termination sections in series} -40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1240 0 0 {name=RB3_1
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 1210 0 0 {name=l108 lab=bit3_1}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l109 lab=bit3_2}
C {devices/lab_pin.sym} 100 1240 2 0 {name=l110 lab=vss}
T {termination section} 80 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 1240 0 0 {name=RB3_2
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1210 0 0 {name=l111 lab=bit3_2}
C {devices/lab_pin.sym} 240 1270 0 0 {name=l112 lab=bit3_3}
C {devices/lab_pin.sym} 220 1240 2 0 {name=l113 lab=vss}
T {termination section} 200 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 1240 0 0 {name=RB3_3
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1210 0 0 {name=l114 lab=bit3_3}
C {devices/lab_pin.sym} 360 1270 0 0 {name=l115 lab=bit3_4}
C {devices/lab_pin.sym} 340 1240 2 0 {name=l116 lab=vss}
T {termination section} 320 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 480 1240 0 0 {name=RB3_4
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 1210 0 0 {name=l117 lab=bit3_4}
C {devices/lab_pin.sym} 480 1270 0 0 {name=l118 lab=bit3_5}
C {devices/lab_pin.sym} 460 1240 2 0 {name=l119 lab=vss}
T {termination section} 440 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 1240 0 0 {name=RB3_5
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 1210 0 0 {name=l120 lab=bit3_5}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l121 lab=bit3_6}
C {devices/lab_pin.sym} 580 1240 2 0 {name=l122 lab=vss}
T {termination section} 560 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1240 0 0 {name=RB3_6
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1210 0 0 {name=l123 lab=bit3_6}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l124 lab=bit3_7}
C {devices/lab_pin.sym} 700 1240 2 0 {name=l125 lab=vss}
T {termination section} 680 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 1240 0 0 {name=RB3_7
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1210 0 0 {name=l126 lab=bit3_7}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l127 lab=bit3_end}
C {devices/lab_pin.sym} 820 1240 2 0 {name=l128 lab=vss}
T {termination section} 800 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1240 0 0 {name=MB3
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1210 0 0 {name=l129 lab=bit3_end}
C {devices/lab_pin.sym} 1100 1270 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1060 1240 2 0 {name=l131 lab=trim3}
C {devices/lab_pin.sym} 1100 1240 0 0 {name=l132 lab=vss}
T {80 ohm at tt, 5% of its leg as the terminations hold at ss_cold} 1040 1290 0 0 0.2 0.2 {}
T {BIT 2} 0 1400 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1480 0 0 {name=RB2_0
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1450 0 0 {name=l133 lab=replica}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l134 lab=bit2_1}
C {devices/lab_pin.sym} -20 1480 2 0 {name=l135 lab=vss}
T {16 termination sections in series} -40 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1480 0 0 {name=RB2_1
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l136 lab=bit2_1}
C {devices/lab_pin.sym} 120 1510 0 0 {name=l137 lab=bit2_2}
C {devices/lab_pin.sym} 100 1480 2 0 {name=l138 lab=vss}
T {termination section} 80 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 1480 0 0 {name=RB2_2
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1450 0 0 {name=l139 lab=bit2_2}
C {devices/lab_pin.sym} 240 1510 0 0 {name=l140 lab=bit2_3}
C {devices/lab_pin.sym} 220 1480 2 0 {name=l141 lab=vss}
T {termination section} 200 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 1480 0 0 {name=RB2_3
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1450 0 0 {name=l142 lab=bit2_3}
C {devices/lab_pin.sym} 360 1510 0 0 {name=l143 lab=bit2_4}
C {devices/lab_pin.sym} 340 1480 2 0 {name=l144 lab=vss}
T {termination section} 320 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 480 1480 0 0 {name=RB2_4
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 1450 0 0 {name=l145 lab=bit2_4}
C {devices/lab_pin.sym} 480 1510 0 0 {name=l146 lab=bit2_5}
C {devices/lab_pin.sym} 460 1480 2 0 {name=l147 lab=vss}
T {termination section} 440 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 1480 0 0 {name=RB2_5
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 1450 0 0 {name=l148 lab=bit2_5}
C {devices/lab_pin.sym} 600 1510 0 0 {name=l149 lab=bit2_6}
C {devices/lab_pin.sym} 580 1480 2 0 {name=l150 lab=vss}
T {termination section} 560 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1480 0 0 {name=RB2_6
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1450 0 0 {name=l151 lab=bit2_6}
C {devices/lab_pin.sym} 720 1510 0 0 {name=l152 lab=bit2_7}
C {devices/lab_pin.sym} 700 1480 2 0 {name=l153 lab=vss}
T {termination section} 680 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 1480 0 0 {name=RB2_7
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1450 0 0 {name=l154 lab=bit2_7}
C {devices/lab_pin.sym} 840 1510 0 0 {name=l155 lab=bit2_8}
C {devices/lab_pin.sym} 820 1480 2 0 {name=l156 lab=vss}
T {termination section} 800 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 1480 0 0 {name=RB2_8
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 1450 0 0 {name=l157 lab=bit2_8}
C {devices/lab_pin.sym} 960 1510 0 0 {name=l158 lab=bit2_9}
C {devices/lab_pin.sym} 940 1480 2 0 {name=l159 lab=vss}
T {termination section} 920 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1080 1480 0 0 {name=RB2_9
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 1450 0 0 {name=l160 lab=bit2_9}
C {devices/lab_pin.sym} 1080 1510 0 0 {name=l161 lab=bit2_10}
C {devices/lab_pin.sym} 1060 1480 2 0 {name=l162 lab=vss}
T {termination section} 1040 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 1480 0 0 {name=RB2_10
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 1450 0 0 {name=l163 lab=bit2_10}
C {devices/lab_pin.sym} 1200 1510 0 0 {name=l164 lab=bit2_11}
C {devices/lab_pin.sym} 1180 1480 2 0 {name=l165 lab=vss}
T {termination section} 1160 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1320 1480 0 0 {name=RB2_11
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 1450 0 0 {name=l166 lab=bit2_11}
C {devices/lab_pin.sym} 1320 1510 0 0 {name=l167 lab=bit2_12}
C {devices/lab_pin.sym} 1300 1480 2 0 {name=l168 lab=vss}
T {termination section} 1280 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1440 1480 0 0 {name=RB2_12
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1450 0 0 {name=l169 lab=bit2_12}
C {devices/lab_pin.sym} 1440 1510 0 0 {name=l170 lab=bit2_13}
C {devices/lab_pin.sym} 1420 1480 2 0 {name=l171 lab=vss}
T {termination section} 1400 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1560 1480 0 0 {name=RB2_13
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 1450 0 0 {name=l172 lab=bit2_13}
C {devices/lab_pin.sym} 1560 1510 0 0 {name=l173 lab=bit2_14}
C {devices/lab_pin.sym} 1540 1480 2 0 {name=l174 lab=vss}
T {termination section} 1520 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1680 1480 0 0 {name=RB2_14
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 1450 0 0 {name=l175 lab=bit2_14}
C {devices/lab_pin.sym} 1680 1510 0 0 {name=l176 lab=bit2_15}
C {devices/lab_pin.sym} 1660 1480 2 0 {name=l177 lab=vss}
T {termination section} 1640 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 1480 0 0 {name=RB2_15
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 1450 0 0 {name=l178 lab=bit2_15}
C {devices/lab_pin.sym} 1800 1510 0 0 {name=l179 lab=bit2_end}
C {devices/lab_pin.sym} 1780 1480 2 0 {name=l180 lab=vss}
T {termination section} 1760 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1480 0 0 {name=MB2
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
C {devices/lab_pin.sym} 2060 1450 0 0 {name=l181 lab=bit2_end}
C {devices/lab_pin.sym} 2060 1510 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2020 1480 2 0 {name=l183 lab=trim2}
C {devices/lab_pin.sym} 2060 1480 0 0 {name=l184 lab=vss}
T {161 ohm at tt, 5% of its leg as the terminations hold at ss_cold} 2000 1530 0 0 0.2 0.2 {}
T {BIT 1} 0 1640 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1720 0 0 {name=RB1_0
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1690 0 0 {name=l185 lab=replica}
C {devices/lab_pin.sym} 0 1750 0 0 {name=l186 lab=bit1_1}
C {devices/lab_pin.sym} -20 1720 2 0 {name=l187 lab=vss}
T {32 termination sections in series} -40 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1720 0 0 {name=RB1_1
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 1690 0 0 {name=l188 lab=bit1_1}
C {devices/lab_pin.sym} 120 1750 0 0 {name=l189 lab=bit1_2}
C {devices/lab_pin.sym} 100 1720 2 0 {name=l190 lab=vss}
T {termination section} 80 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 1720 0 0 {name=RB1_2
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1690 0 0 {name=l191 lab=bit1_2}
C {devices/lab_pin.sym} 240 1750 0 0 {name=l192 lab=bit1_3}
C {devices/lab_pin.sym} 220 1720 2 0 {name=l193 lab=vss}
T {termination section} 200 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 1720 0 0 {name=RB1_3
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1690 0 0 {name=l194 lab=bit1_3}
C {devices/lab_pin.sym} 360 1750 0 0 {name=l195 lab=bit1_4}
C {devices/lab_pin.sym} 340 1720 2 0 {name=l196 lab=vss}
T {termination section} 320 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 480 1720 0 0 {name=RB1_4
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 1690 0 0 {name=l197 lab=bit1_4}
C {devices/lab_pin.sym} 480 1750 0 0 {name=l198 lab=bit1_5}
C {devices/lab_pin.sym} 460 1720 2 0 {name=l199 lab=vss}
T {termination section} 440 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 1720 0 0 {name=RB1_5
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 1690 0 0 {name=l200 lab=bit1_5}
C {devices/lab_pin.sym} 600 1750 0 0 {name=l201 lab=bit1_6}
C {devices/lab_pin.sym} 580 1720 2 0 {name=l202 lab=vss}
T {termination section} 560 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1720 0 0 {name=RB1_6
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1690 0 0 {name=l203 lab=bit1_6}
C {devices/lab_pin.sym} 720 1750 0 0 {name=l204 lab=bit1_7}
C {devices/lab_pin.sym} 700 1720 2 0 {name=l205 lab=vss}
T {termination section} 680 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 1720 0 0 {name=RB1_7
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1690 0 0 {name=l206 lab=bit1_7}
C {devices/lab_pin.sym} 840 1750 0 0 {name=l207 lab=bit1_8}
C {devices/lab_pin.sym} 820 1720 2 0 {name=l208 lab=vss}
T {termination section} 800 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 1720 0 0 {name=RB1_8
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 1690 0 0 {name=l209 lab=bit1_8}
C {devices/lab_pin.sym} 960 1750 0 0 {name=l210 lab=bit1_9}
C {devices/lab_pin.sym} 940 1720 2 0 {name=l211 lab=vss}
T {termination section} 920 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1080 1720 0 0 {name=RB1_9
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 1690 0 0 {name=l212 lab=bit1_9}
C {devices/lab_pin.sym} 1080 1750 0 0 {name=l213 lab=bit1_10}
C {devices/lab_pin.sym} 1060 1720 2 0 {name=l214 lab=vss}
T {termination section} 1040 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 1720 0 0 {name=RB1_10
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 1690 0 0 {name=l215 lab=bit1_10}
C {devices/lab_pin.sym} 1200 1750 0 0 {name=l216 lab=bit1_11}
C {devices/lab_pin.sym} 1180 1720 2 0 {name=l217 lab=vss}
T {termination section} 1160 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1320 1720 0 0 {name=RB1_11
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 1690 0 0 {name=l218 lab=bit1_11}
C {devices/lab_pin.sym} 1320 1750 0 0 {name=l219 lab=bit1_12}
C {devices/lab_pin.sym} 1300 1720 2 0 {name=l220 lab=vss}
T {termination section} 1280 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1440 1720 0 0 {name=RB1_12
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1690 0 0 {name=l221 lab=bit1_12}
C {devices/lab_pin.sym} 1440 1750 0 0 {name=l222 lab=bit1_13}
C {devices/lab_pin.sym} 1420 1720 2 0 {name=l223 lab=vss}
T {termination section} 1400 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1560 1720 0 0 {name=RB1_13
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 1690 0 0 {name=l224 lab=bit1_13}
C {devices/lab_pin.sym} 1560 1750 0 0 {name=l225 lab=bit1_14}
C {devices/lab_pin.sym} 1540 1720 2 0 {name=l226 lab=vss}
T {termination section} 1520 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1680 1720 0 0 {name=RB1_14
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 1690 0 0 {name=l227 lab=bit1_14}
C {devices/lab_pin.sym} 1680 1750 0 0 {name=l228 lab=bit1_15}
C {devices/lab_pin.sym} 1660 1720 2 0 {name=l229 lab=vss}
T {termination section} 1640 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 1720 0 0 {name=RB1_15
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 1690 0 0 {name=l230 lab=bit1_15}
C {devices/lab_pin.sym} 1800 1750 0 0 {name=l231 lab=bit1_16}
C {devices/lab_pin.sym} 1780 1720 2 0 {name=l232 lab=vss}
T {termination section} 1760 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1920 1720 0 0 {name=RB1_16
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 1690 0 0 {name=l233 lab=bit1_16}
C {devices/lab_pin.sym} 1920 1750 0 0 {name=l234 lab=bit1_17}
C {devices/lab_pin.sym} 1900 1720 2 0 {name=l235 lab=vss}
T {termination section} 1880 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2040 1720 0 0 {name=RB1_17
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2040 1690 0 0 {name=l236 lab=bit1_17}
C {devices/lab_pin.sym} 2040 1750 0 0 {name=l237 lab=bit1_18}
C {devices/lab_pin.sym} 2020 1720 2 0 {name=l238 lab=vss}
T {termination section} 2000 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2160 1720 0 0 {name=RB1_18
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 1690 0 0 {name=l239 lab=bit1_18}
C {devices/lab_pin.sym} 2160 1750 0 0 {name=l240 lab=bit1_19}
C {devices/lab_pin.sym} 2140 1720 2 0 {name=l241 lab=vss}
T {termination section} 2120 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2280 1720 0 0 {name=RB1_19
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2280 1690 0 0 {name=l242 lab=bit1_19}
C {devices/lab_pin.sym} 2280 1750 0 0 {name=l243 lab=bit1_20}
C {devices/lab_pin.sym} 2260 1720 2 0 {name=l244 lab=vss}
T {termination section} 2240 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 1720 0 0 {name=RB1_20
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 1690 0 0 {name=l245 lab=bit1_20}
C {devices/lab_pin.sym} 2400 1750 0 0 {name=l246 lab=bit1_21}
C {devices/lab_pin.sym} 2380 1720 2 0 {name=l247 lab=vss}
T {termination section} 2360 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2520 1720 0 0 {name=RB1_21
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 1690 0 0 {name=l248 lab=bit1_21}
C {devices/lab_pin.sym} 2520 1750 0 0 {name=l249 lab=bit1_22}
C {devices/lab_pin.sym} 2500 1720 2 0 {name=l250 lab=vss}
T {termination section} 2480 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2640 1720 0 0 {name=RB1_22
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2640 1690 0 0 {name=l251 lab=bit1_22}
C {devices/lab_pin.sym} 2640 1750 0 0 {name=l252 lab=bit1_23}
C {devices/lab_pin.sym} 2620 1720 2 0 {name=l253 lab=vss}
T {termination section} 2600 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2760 1720 0 0 {name=RB1_23
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2760 1690 0 0 {name=l254 lab=bit1_23}
C {devices/lab_pin.sym} 2760 1750 0 0 {name=l255 lab=bit1_24}
C {devices/lab_pin.sym} 2740 1720 2 0 {name=l256 lab=vss}
T {termination section} 2720 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2880 1720 0 0 {name=RB1_24
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2880 1690 0 0 {name=l257 lab=bit1_24}
C {devices/lab_pin.sym} 2880 1750 0 0 {name=l258 lab=bit1_25}
C {devices/lab_pin.sym} 2860 1720 2 0 {name=l259 lab=vss}
T {termination section} 2840 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 1720 0 0 {name=RB1_25
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 1690 0 0 {name=l260 lab=bit1_25}
C {devices/lab_pin.sym} 3000 1750 0 0 {name=l261 lab=bit1_26}
C {devices/lab_pin.sym} 2980 1720 2 0 {name=l262 lab=vss}
T {termination section} 2960 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3120 1720 0 0 {name=RB1_26
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3120 1690 0 0 {name=l263 lab=bit1_26}
C {devices/lab_pin.sym} 3120 1750 0 0 {name=l264 lab=bit1_27}
C {devices/lab_pin.sym} 3100 1720 2 0 {name=l265 lab=vss}
T {termination section} 3080 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3240 1720 0 0 {name=RB1_27
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3240 1690 0 0 {name=l266 lab=bit1_27}
C {devices/lab_pin.sym} 3240 1750 0 0 {name=l267 lab=bit1_28}
C {devices/lab_pin.sym} 3220 1720 2 0 {name=l268 lab=vss}
T {termination section} 3200 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3360 1720 0 0 {name=RB1_28
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3360 1690 0 0 {name=l269 lab=bit1_28}
C {devices/lab_pin.sym} 3360 1750 0 0 {name=l270 lab=bit1_29}
C {devices/lab_pin.sym} 3340 1720 2 0 {name=l271 lab=vss}
T {termination section} 3320 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3480 1720 0 0 {name=RB1_29
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3480 1690 0 0 {name=l272 lab=bit1_29}
C {devices/lab_pin.sym} 3480 1750 0 0 {name=l273 lab=bit1_30}
C {devices/lab_pin.sym} 3460 1720 2 0 {name=l274 lab=vss}
T {termination section} 3440 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3600 1720 0 0 {name=RB1_30
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 1690 0 0 {name=l275 lab=bit1_30}
C {devices/lab_pin.sym} 3600 1750 0 0 {name=l276 lab=bit1_31}
C {devices/lab_pin.sym} 3580 1720 2 0 {name=l277 lab=vss}
T {termination section} 3560 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3720 1720 0 0 {name=RB1_31
L=2.25
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3720 1690 0 0 {name=l278 lab=bit1_31}
C {devices/lab_pin.sym} 3720 1750 0 0 {name=l279 lab=bit1_end}
C {devices/lab_pin.sym} 3700 1720 2 0 {name=l280 lab=vss}
T {termination section} 3680 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 1720 0 0 {name=MB1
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
C {devices/lab_pin.sym} 3980 1690 0 0 {name=l281 lab=bit1_end}
C {devices/lab_pin.sym} 3980 1750 0 0 {name=l282 lab=vss}
C {devices/lab_pin.sym} 3940 1720 2 0 {name=l283 lab=trim1}
C {devices/lab_pin.sym} 3980 1720 0 0 {name=l284 lab=vss}
T {322 ohm at tt, 5% of its leg as the terminations hold at ss_cold} 3920 1770 0 0 0.2 0.2 {}
T {BIT 0} 0 1880 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1960 0 0 {name=RB0_0
L=55.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l285 lab=replica}
C {devices/lab_pin.sym} 0 1990 0 0 {name=l286 lab=bit0_1}
C {devices/lab_pin.sym} -20 1960 2 0 {name=l287 lab=vss}
T {4 termination long units in series} -40 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 1960 0 0 {name=RB0_1
L=55.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 1930 0 0 {name=l288 lab=bit0_1}
C {devices/lab_pin.sym} 120 1990 0 0 {name=l289 lab=bit0_2}
C {devices/lab_pin.sym} 100 1960 2 0 {name=l290 lab=vss}
T {termination long unit} 80 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 1960 0 0 {name=RB0_2
L=55.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1930 0 0 {name=l291 lab=bit0_2}
C {devices/lab_pin.sym} 240 1990 0 0 {name=l292 lab=bit0_3}
C {devices/lab_pin.sym} 220 1960 2 0 {name=l293 lab=vss}
T {termination long unit} 200 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 1960 0 0 {name=RB0_3
L=55.6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1930 0 0 {name=l294 lab=bit0_3}
C {devices/lab_pin.sym} 360 1990 0 0 {name=l295 lab=bit0_end}
C {devices/lab_pin.sym} 340 1960 2 0 {name=l296 lab=vss}
T {termination long unit} 320 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1960 0 0 {name=MB0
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
C {devices/lab_pin.sym} 620 1930 0 0 {name=l297 lab=bit0_end}
C {devices/lab_pin.sym} 620 1990 0 0 {name=l298 lab=vss}
C {devices/lab_pin.sym} 580 1960 2 0 {name=l299 lab=trim0}
C {devices/lab_pin.sym} 620 1960 0 0 {name=l300 lab=vss}
T {645 ohm at tt, 5% of its leg as the terminations hold at ss_cold} 560 2010 0 0 0.2 0.2 {}
T {COMPARATOR BIAS} 0 2180 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2260 0 0 {name=MPCB
W=40
L=1
nf=4
mult=1
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 2290 0 0 {name=l301 lab=comp_gate}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l302 lab=vdd}
C {devices/lab_pin.sym} -20 2260 2 0 {name=l303 lab=comp_gate}
C {devices/lab_pin.sym} 20 2260 0 0 {name=l304 lab=vdd}
T {lvt and wide, so the tails keep over 0.3 V of headroom at ss_cold} -40 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2260 0 0 {name=MPCOFF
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
C {devices/lab_pin.sym} 380 2290 0 0 {name=l305 lab=comp_gate}
C {devices/lab_pin.sym} 380 2230 0 0 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 340 2260 2 0 {name=l307 lab=trim_bias}
C {devices/lab_pin.sym} 380 2260 0 0 {name=l308 lab=vdd}
T {parks the tails off} 320 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2260 0 0 {name=MT1
W=40
L=1
nf=4
mult=4
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 740 2290 0 0 {name=l309 lab=tail1}
C {devices/lab_pin.sym} 740 2230 0 0 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 700 2260 2 0 {name=l311 lab=comp_gate}
C {devices/lab_pin.sym} 740 2260 0 0 {name=l312 lab=vdd}
T {80 uA, for the first stage's bandwidth} 680 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2260 0 0 {name=MT2
W=40
L=1
nf=4
mult=2
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1100 2290 0 0 {name=l313 lab=tail2}
C {devices/lab_pin.sym} 1100 2230 0 0 {name=l314 lab=vdd}
C {devices/lab_pin.sym} 1060 2260 2 0 {name=l315 lab=comp_gate}
C {devices/lab_pin.sym} 1100 2260 0 0 {name=l316 lab=vdd}
T {40 uA, for the slew of the output node} 1040 2310 0 0 0.2 0.2 {}
T {FIRST STAGE} 0 2480 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2560 0 0 {name=M1
W=192
L=2.5
nf=24
mult=1
ad=27.84
pd=198.96
as=30.16
ps=215.54
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l317 lab=first_n}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l318 lab=tail1}
C {devices/lab_pin.sym} -20 2560 2 0 {name=l319 lab=replica}
C {devices/lab_pin.sym} 20 2560 0 0 {name=l320 lab=tail1}
T {lvt in its own well, for headroom at 0.6 V in. 480 um2 for 0.7 mV offset sigma by the kit's Vt mismatch, wide for weak inversion} -40 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2560 0 0 {name=M2
W=192
L=2.5
nf=24
mult=1
ad=27.84
pd=198.96
as=30.16
ps=215.54
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 2590 0 0 {name=l321 lab=first_p}
C {devices/lab_pin.sym} 380 2530 0 0 {name=l322 lab=tail1}
C {devices/lab_pin.sym} 340 2560 2 0 {name=l323 lab=sense_ext}
C {devices/lab_pin.sym} 380 2560 0 0 {name=l324 lab=tail1}
T {matched to M1} 320 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 2560 0 0 {name=RL1
L=58
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 2530 0 0 {name=l325 lab=first_n}
C {devices/lab_pin.sym} 720 2590 0 0 {name=l326 lab=vss}
C {devices/lab_pin.sym} 700 2560 2 0 {name=l327 lab=vss}
T {13.7 kohm, about 0.55 V at 40 uA} 680 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 2560 0 0 {name=RL2
L=58
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 2530 0 0 {name=l328 lab=first_p}
C {devices/lab_pin.sym} 1080 2590 0 0 {name=l329 lab=vss}
C {devices/lab_pin.sym} 1060 2560 2 0 {name=l330 lab=vss}
T {matched to RL1} 1040 2610 0 0 0.2 0.2 {}
T {SECOND STAGE} 0 2780 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2860 0 0 {name=M3
W=24
L=1
nf=4
mult=1
ad=3.48
pd=25.16
as=5.22
ps=37.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l331 lab=mirror}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l332 lab=tail2}
C {devices/lab_pin.sym} -20 2860 2 0 {name=l333 lab=first_n}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l334 lab=tail2}
T {small, to keep the first stage fast. Its offset is divided by the first gain} -40 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2860 0 0 {name=M4
W=24
L=1
nf=4
mult=1
ad=3.48
pd=25.16
as=5.22
ps=37.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 2890 0 0 {name=l335 lab=second}
C {devices/lab_pin.sym} 380 2830 0 0 {name=l336 lab=tail2}
C {devices/lab_pin.sym} 340 2860 2 0 {name=l337 lab=first_p}
C {devices/lab_pin.sym} 380 2860 0 0 {name=l338 lab=tail2}
T {matched to M3} 320 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2860 0 0 {name=M5
W=8
L=2
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 740 2830 0 0 {name=l339 lab=mirror}
C {devices/lab_pin.sym} 740 2890 0 0 {name=l340 lab=vss}
C {devices/lab_pin.sym} 700 2860 2 0 {name=l341 lab=mirror}
C {devices/lab_pin.sym} 740 2860 0 0 {name=l342 lab=vss}
T {lvt, so M4 keeps its drain headroom at ff_hot. Long for gain} 680 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 2860 0 0 {name=M6
W=8
L=2
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1100 2830 0 0 {name=l343 lab=second}
C {devices/lab_pin.sym} 1100 2890 0 0 {name=l344 lab=vss}
C {devices/lab_pin.sym} 1060 2860 2 0 {name=l345 lab=mirror}
C {devices/lab_pin.sym} 1100 2860 0 0 {name=l346 lab=vss}
T {matched to M5} 1040 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2860 0 0 {name=MOFF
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
C {devices/lab_pin.sym} 1460 2830 0 0 {name=l347 lab=second}
C {devices/lab_pin.sym} 1460 2890 0 0 {name=l348 lab=vss}
C {devices/lab_pin.sym} 1420 2860 2 0 {name=l349 lab=trim_bias_b}
C {devices/lab_pin.sym} 1460 2860 0 0 {name=l350 lab=vss}
T {pulled low, not high, to avoid a path back through M4 and M3 while off} 1400 2910 0 0 0.2 0.2 {}
T {OUTPUT} 0 3080 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3160 0 0 {name=M7
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l351 lab=trim_cmp}
C {devices/lab_pin.sym} 20 3190 0 0 {name=l352 lab=vss}
C {devices/lab_pin.sym} -20 3160 2 0 {name=l353 lab=second}
C {devices/lab_pin.sym} 20 3160 0 0 {name=l354 lab=vss}
T {W/L of M6 at its current, so the output switches where M6 balances} -40 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 3160 0 0 {name=M8
W=40
L=1
nf=4
mult=1
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 3190 0 0 {name=l355 lab=trim_cmp}
C {devices/lab_pin.sym} 380 3130 0 0 {name=l356 lab=vdd}
C {devices/lab_pin.sym} 340 3160 2 0 {name=l357 lab=comp_gate}
C {devices/lab_pin.sym} 380 3160 0 0 {name=l358 lab=vdd}
T {20 uA pull-up, about 2 ns into one buf_2 input} 320 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3160 0 0 {name=MCOFF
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
C {devices/lab_pin.sym} 740 3130 0 0 {name=l359 lab=trim_cmp}
C {devices/lab_pin.sym} 740 3190 0 0 {name=l360 lab=vss}
C {devices/lab_pin.sym} 700 3160 2 0 {name=l361 lab=trim_bias_b}
C {devices/lab_pin.sym} 740 3160 0 0 {name=l362 lab=vss}
T {holds trim_cmp low while off} 680 3210 0 0 0.2 0.2 {}
T {INPUT SWITCHES} 1440 3080 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3160 0 0 {name=MSEN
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 3130 0 0 {name=l9ENd lab=rext}
C {devices/lab_pin.sym} 1460 3190 0 0 {name=l9ENs lab=sense_ext}
C {devices/lab_pin.sym} 1420 3160 2 0 {name=l9ENg lab=trim_on}
C {devices/lab_pin.sym} 1460 3160 0 0 {name=l9ENb lab=vss}
T {joins the rext pin only during the trim, so the pair's gate charge stays off it during the gm searches} 1400 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3160 0 0 {name=MSSH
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 3130 0 0 {name=l9SHd lab=replica}
C {devices/lab_pin.sym} 1820 3190 0 0 {name=l9SHs lab=sense_ext}
C {devices/lab_pin.sym} 1780 3160 2 0 {name=l9SHg lab=trim_on_b}
C {devices/lab_pin.sym} 1820 3160 0 0 {name=l9SHb lab=vss}
T {holds the idle input at the replica's level, so little charge moves when MSEN closes} 1760 3210 0 0 0.2 0.2 {}
C {devices/capa.sym} 4320 3540 0 0 {name=CSE
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 4320 3510 0 0 {name=l9se1 lab=sense_ext}
C {devices/lab_pin.sym} 4320 3570 0 0 {name=l9se2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 3160 0 0 {name=MT1OFF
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
C {devices/lab_pin.sym} 2180 3130 0 0 {name=l9MT1OFFd lab=tail1}
C {devices/lab_pin.sym} 2180 3190 0 0 {name=l9MT1OFFs lab=vss}
C {devices/lab_pin.sym} 2140 3160 2 0 {name=l9MT1OFFg lab=trim_bias_b}
C {devices/lab_pin.sym} 2180 3160 0 0 {name=l9MT1OFFb lab=vss}
T {holds the first tail low while off, so the pair's sources are not left to leakage} 2120 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 3160 0 0 {name=MT2OFF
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
C {devices/lab_pin.sym} 2540 3130 0 0 {name=l9MT2OFFd lab=tail2}
C {devices/lab_pin.sym} 2540 3190 0 0 {name=l9MT2OFFs lab=vss}
C {devices/lab_pin.sym} 2500 3160 2 0 {name=l9MT2OFFg lab=trim_bias_b}
C {devices/lab_pin.sym} 2540 3160 0 0 {name=l9MT2OFFb lab=vss}
T {the same for the second tail} 2480 3210 0 0 0.2 0.2 {}
T {WIRE LOAD} 0 3380 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 3540 0 0 {name=C1
m=1
value=50f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 3510 0 0 {name=l363 lab=replica}
C {devices/lab_pin.sym} 0 3570 0 0 {name=l364 lab=vss}
C {devices/capa.sym} 360 3540 0 0 {name=C2
m=1
value=30f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 360 3510 0 0 {name=l365 lab=ext_drain}
C {devices/lab_pin.sym} 360 3570 0 0 {name=l366 lab=vss}
C {devices/capa.sym} 720 3540 0 0 {name=C3
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 720 3510 0 0 {name=l367 lab=nref}
C {devices/lab_pin.sym} 720 3570 0 0 {name=l368 lab=vss}
C {devices/capa.sym} 1080 3540 0 0 {name=C4
m=1
value=60f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1080 3510 0 0 {name=l369 lab=rep_drain}
C {devices/lab_pin.sym} 1080 3570 0 0 {name=l370 lab=vss}
C {devices/capa.sym} 1440 3540 0 0 {name=C5
m=1
value=200f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1440 3510 0 0 {name=l371 lab=unit_gate}
C {devices/lab_pin.sym} 1440 3570 0 0 {name=l372 lab=vss}
C {devices/capa.sym} 1800 3540 0 0 {name=C6
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1800 3510 0 0 {name=l373 lab=first_n}
C {devices/lab_pin.sym} 1800 3570 0 0 {name=l374 lab=vss}
C {devices/capa.sym} 2160 3540 0 0 {name=C7
m=1
value=20f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2160 3510 0 0 {name=l375 lab=first_p}
C {devices/lab_pin.sym} 2160 3570 0 0 {name=l376 lab=vss}
C {devices/capa.sym} 2520 3540 0 0 {name=C8
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2520 3510 0 0 {name=l377 lab=second}
C {devices/lab_pin.sym} 2520 3570 0 0 {name=l378 lab=vss}
C {devices/capa.sym} 2880 3540 0 0 {name=C9
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2880 3510 0 0 {name=l379 lab=mirror}
C {devices/lab_pin.sym} 2880 3570 0 0 {name=l380 lab=vss}
C {devices/capa.sym} 3240 3540 0 0 {name=C10
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 3240 3510 0 0 {name=l381 lab=tail1}
C {devices/lab_pin.sym} 3240 3570 0 0 {name=l382 lab=vss}
C {devices/capa.sym} 3600 3540 0 0 {name=C11
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 3600 3510 0 0 {name=l383 lab=tail2}
C {devices/lab_pin.sym} 3600 3570 0 0 {name=l384 lab=vss}
C {devices/capa.sym} 3960 3540 0 0 {name=C12
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 3960 3510 0 0 {name=l385 lab=comp_gate}
C {devices/lab_pin.sym} 3960 3570 0 0 {name=l386 lab=vss}
