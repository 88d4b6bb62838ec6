v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
charge_pump.sch   Cascoded pump of source-switched legs
------------------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -900 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 0 -870 0 0 {name=p2 lab=up_b}
C {devices/ipin.sym} 0 -840 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} 0 -810 0 0 {name=p4 lab=dn_b}
C {devices/ipin.sym} 0 -780 0 0 {name=p5 lab=en}
C {devices/ipin.sym} 0 -750 0 0 {name=p6 lab=trim0}
C {devices/ipin.sym} 0 -720 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} 0 -690 0 0 {name=p8 lab=trim2}
C {devices/ipin.sym} 0 -660 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} 0 -630 0 0 {name=p10 lab=out}
C {devices/iopin.sym} 0 -600 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 0 -570 0 0 {name=p12 lab=vss}
T {Legs of 56 uA units at tt and 27 C: 7 fixed, and 2, 4 and 8 units on trim0, trim1 and trim2, so code c runs
7 + 2c units, about 390 uA to 1.18 mA, rising with absolute temperature. Each leg switches its own current at the sources of its
current devices, and its cascodes keep the switches' charge off out. While en is low the PFD pulses up
alone at its reset width every reference cycle and the drivers give it to both halves, so the legs'
nodes stay in their running state through preset and the first pulse after enable is a settled one.
en switches only the drivers, never the current path.} 120 -900 0 0 0.2 0.2 {}
T {Trim inverters} 0 -180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l2 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l3 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 -40 0 0 {name=M2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l5 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l6 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 640 -10 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {static, minimum size} 680 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -40 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l10 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l11 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -40 0 0 {name=M4
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -70 0 1 {name=l13 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=l14 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1480 -10 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -40 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -40 0 0 {name=M5
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 -40 0 0 {name=l18 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1900 -10 0 1 {name=l19 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 1900 -40 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -40 0 0 {name=M6
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l21 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 2280 -40 0 0 {name=l22 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2320 -10 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Reference current: a PTAT source of R1's type, so Icp x R1 follows absolute temperature and holds over process} 0 180 0 0 0.35 0.35 {}
C {pump_reference.sym} 300 360 0 0 {name=x8}
C {devices/lab_pin.sym} 220 340 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 380 340 0 1 {name=l26 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 220 360 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 380 0 0 {name=l28 sig_type=std_logic lab=vss}
T {unit current rises 1.73 times from -40 to 125 C, as the varactors' peak slope falls} 420 330 0 0 0.2 0.2 {}
T {Sink master and cascode biases: six reference units each} 0 900 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=M14
L=0.15
W=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l66 sig_type=std_logic lab=master_sw}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 1040 0 0 {name=M15
L=1
W=8
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l68 sig_type=std_logic lab=master_sw}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l69 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l70 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 640 1040 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {about 56 uA at tt and 27 C} 680 990 0 0 0.2 0.2 {}
C {pump_leg.sym} 1040 1040 0 0 {name=x1 m=1}
C {devices/lab_pin.sym} 960 940 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 960 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 980 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 1020 0 0 {name=l76 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 1060 0 0 {name=l78 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 960 1080 0 0 {name=l79 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l80 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 960 1120 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 1140 0 0 {name=l82 sig_type=std_logic lab=vss}
T {one leg unit, sink on and gate from its own
cascode drain, so every leg runs at its density} 980 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1040 0 0 {name=C2 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1010 0 1 {name=l83 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1660 1070 0 1 {name=l84 sig_type=std_logic lab=vss}
T {holds vbn against the current
devices' source swings} 1690 1020 0 0 0.2 0.2 {}
T {} 0 1260 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M16
L=0.15
W=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l87 sig_type=std_logic lab=vcn_sw}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 1400 0 0 {name=M17
L=1
W=8
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1370 0 1 {name=l89 sig_type=std_logic lab=vcn_sw}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l90 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 640 1430 0 1 {name=l91 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 640 1400 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=M18
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l93 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l94 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l95 sig_type=std_logic lab=vcn_s}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {cascode's density, so nc sits at
the drop across R4} 1100 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1460 1400 0 0 {name=R4
W=1.41
L=3.6
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 1370 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1430 0 1 {name=l98 sig_type=std_logic lab=vcn_s}
C {devices/lab_pin.sym} 1440 1400 0 0 {name=l99 sig_type=std_logic lab=vss}
T {about 0.3 V at 27 C: switch, current device and 50 mV over
its saturation voltage; rises with the PTAT current} 1490 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1400 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1370 0 1 {name=l100 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1880 1430 0 1 {name=l101 sig_type=std_logic lab=vss}
T {} 0 1620 0 0 0.35 0.35 {}
C {pump_leg.sym} 200 1760 0 0 {name=x2 m=1}
C {devices/lab_pin.sym} 120 1660 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1680 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1700 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1720 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1740 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 1760 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1780 0 0 {name=l108 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 120 1800 0 0 {name=l109 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 120 1820 0 0 {name=l110 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 120 1840 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1860 0 0 {name=l112 sig_type=std_logic lab=vss}
T {one sink unit draws the vcp diode's current} 140 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1760 0 0 {name=M19
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1730 0 1 {name=l113 sig_type=std_logic lab=vcp_s}
C {devices/lab_pin.sym} 800 1760 0 0 {name=l114 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 840 1790 0 1 {name=l115 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 840 1760 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {cascode's density} 880 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1240 1760 0 0 {name=R5
W=1.41
L=3.7
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 1730 0 1 {name=l117 sig_type=std_logic lab=vcp_s}
C {devices/lab_pin.sym} 1240 1790 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1760 0 0 {name=l119 sig_type=std_logic lab=vss}
T {splits the 0.46 V stack at 1.25 V between current device and
cascode; the cascode runs out of room at the top code at 125 C} 1270 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1760 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1730 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 1790 0 1 {name=l121 sig_type=std_logic lab=vcp}
T {Replica and amplifier: sets the source half against out} 0 1980 0 0 0.35 0.35 {}
C {pump_leg.sym} 200 2120 0 0 {name=x3 m=8}
C {devices/lab_pin.sym} 120 2020 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 2040 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 2060 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 2100 0 0 {name=l126 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 2120 0 0 {name=l127 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 2140 0 0 {name=l128 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 120 2160 0 0 {name=l129 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 120 2180 0 0 {name=l130 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 120 2200 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 2220 0 0 {name=l132 sig_type=std_logic lab=vss}
T {eight units, both halves on; fewer
units put the replica's noise on every leg} 140 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2120 0 0 {name=M20
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2090 0 1 {name=l133 sig_type=std_logic lab=amp_nmirror}
C {devices/lab_pin.sym} 800 2120 0 0 {name=l134 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 840 2150 0 1 {name=l135 sig_type=std_logic lab=amp_ntail}
C {devices/lab_pin.sym} 840 2120 0 1 {name=l136 sig_type=std_logic lab=vss}
T {nmos pair covers the top of the window} 880 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2120 0 0 {name=M21
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 2090 0 1 {name=l137 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 2120 0 0 {name=l138 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1260 2150 0 1 {name=l139 sig_type=std_logic lab=amp_ntail}
C {devices/lab_pin.sym} 1260 2120 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2120 0 0 {name=M22
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 2090 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 2120 0 0 {name=l142 sig_type=std_logic lab=amp_nmirror}
C {devices/lab_pin.sym} 1680 2150 0 1 {name=l143 sig_type=std_logic lab=amp_nmirror}
C {devices/lab_pin.sym} 1680 2120 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2120 0 0 {name=M23
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 2090 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 2120 0 0 {name=l146 sig_type=std_logic lab=amp_nmirror}
C {devices/lab_pin.sym} 2100 2150 0 1 {name=l147 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2100 2120 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {} 0 2340 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2480 0 0 {name=M24
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2450 0 1 {name=l149 sig_type=std_logic lab=amp_ntail}
C {devices/lab_pin.sym} 180 2480 0 0 {name=l150 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 2510 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2480 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 2480 0 0 {name=M25
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2450 0 1 {name=l153 sig_type=std_logic lab=amp_ptail}
C {devices/lab_pin.sym} 600 2480 0 0 {name=l154 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 640 2510 0 1 {name=l155 sig_type=std_logic lab=amp_pmirror}
C {devices/lab_pin.sym} 640 2480 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {pmos pair covers the bottom of the window} 680 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2480 0 0 {name=M26
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2450 0 1 {name=l157 sig_type=std_logic lab=amp_ptail}
C {devices/lab_pin.sym} 1020 2480 0 0 {name=l158 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1060 2510 0 1 {name=l159 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1060 2480 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2480 0 0 {name=M27
L=1
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 2450 0 1 {name=l161 sig_type=std_logic lab=amp_pmirror}
C {devices/lab_pin.sym} 1440 2480 0 0 {name=l162 sig_type=std_logic lab=amp_pmirror}
C {devices/lab_pin.sym} 1480 2510 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 2480 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2480 0 0 {name=M28
L=1
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 2450 0 1 {name=l165 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1860 2480 0 0 {name=l166 sig_type=std_logic lab=amp_pmirror}
C {devices/lab_pin.sym} 1900 2510 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 2480 0 1 {name=l168 sig_type=std_logic lab=vss}
T {} 0 2700 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2840 0 0 {name=M29
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2810 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2840 0 0 {name=l170 sig_type=std_logic lab=amp_pbias}
C {devices/lab_pin.sym} 220 2870 0 1 {name=l171 sig_type=std_logic lab=amp_ptail}
C {devices/lab_pin.sym} 220 2840 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 2840 0 0 {name=M30
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2810 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 2840 0 0 {name=l174 sig_type=std_logic lab=amp_pbias}
C {devices/lab_pin.sym} 640 2870 0 1 {name=l175 sig_type=std_logic lab=amp_pbias}
C {devices/lab_pin.sym} 640 2840 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2840 0 0 {name=M31
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2810 0 1 {name=l177 sig_type=std_logic lab=amp_pbias}
C {devices/lab_pin.sym} 1020 2840 0 0 {name=l178 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 2870 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2840 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 2840 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2810 0 1 {name=l181 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1460 2870 0 1 {name=l182 sig_type=std_logic lab=vbp}
T {Miller, splits the amplifier
and replica poles} 1490 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 2840 0 0 {name=C6 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 2810 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 2870 0 1 {name=l184 sig_type=std_logic lab=vbp}
T {holds vbp against the current
devices' source swings} 1910 2820 0 0 0.2 0.2 {}
T {Drivers: three stages for each half} 0 3060 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3200 0 0 {name=M32
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3170 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l186 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 3230 0 1 {name=l187 sig_type=std_logic lab=up_i}
C {devices/lab_pin.sym} 220 3200 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 3200 0 0 {name=M33
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3170 0 1 {name=l189 sig_type=std_logic lab=up_i}
C {devices/lab_pin.sym} 600 3200 0 0 {name=l190 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 640 3230 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 3200 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3200 0 0 {name=M34
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 3170 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 3200 0 0 {name=l194 sig_type=std_logic lab=up_i}
C {devices/lab_pin.sym} 1060 3230 0 1 {name=l195 sig_type=std_logic lab=up_m}
C {devices/lab_pin.sym} 1060 3200 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3200 0 0 {name=M35
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 3170 0 1 {name=l197 sig_type=std_logic lab=up_m}
C {devices/lab_pin.sym} 1440 3200 0 0 {name=l198 sig_type=std_logic lab=up_i}
C {devices/lab_pin.sym} 1480 3230 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 3200 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 3200 0 0 {name=M36
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 3170 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 3200 0 0 {name=l202 sig_type=std_logic lab=up_m}
C {devices/lab_pin.sym} 1900 3230 0 1 {name=l203 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1900 3200 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {drives 21 NOR inputs} 1940 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3200 0 0 {name=M37
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 3170 0 1 {name=l205 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 2280 3200 0 0 {name=l206 sig_type=std_logic lab=up_m}
C {devices/lab_pin.sym} 2320 3230 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 3200 0 1 {name=l208 sig_type=std_logic lab=vss}
T {} 0 3420 0 0 0.35 0.35 {}
T {twice up's first stage: it drives the gate
and the 10/5 stage} 260 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3560 0 0 {name=M38
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3530 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 3560 0 0 {name=l210 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 3590 0 1 {name=l211 sig_type=std_logic lab=dn_i}
C {devices/lab_pin.sym} 220 3560 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 3560 0 0 {name=M39
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3530 0 1 {name=l213 sig_type=std_logic lab=dn_i}
C {devices/lab_pin.sym} 600 3560 0 0 {name=l214 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 640 3590 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 3560 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3560 0 0 {name=M40
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 3530 0 1 {name=l217 sig_type=std_logic lab=dn_i}
C {devices/lab_pin.sym} 1020 3560 0 0 {name=l218 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 3590 0 1 {name=l219 sig_type=std_logic lab=dn_t}
C {devices/lab_pin.sym} 1060 3560 0 1 {name=l220 sig_type=std_logic lab=vss}
T {en selects dn, else up, for the source half;
the gate stands in for a third inverter} 1100 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3560 0 0 {name=M41
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 3530 0 1 {name=l221 sig_type=std_logic lab=dn_t}
C {devices/lab_pin.sym} 1440 3560 0 0 {name=l222 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1480 3590 0 1 {name=l223 sig_type=std_logic lab=dn_i}
C {devices/lab_pin.sym} 1480 3560 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3560 0 0 {name=M48
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 3530 0 1 {name=l225 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 1860 3560 0 0 {name=l226 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1900 3590 0 1 {name=l227 sig_type=std_logic lab=dn_t}
C {devices/lab_pin.sym} 1900 3560 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3560 0 0 {name=M49
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 3530 0 1 {name=l229 sig_type=std_logic lab=dn_t}
C {devices/lab_pin.sym} 2280 3560 0 0 {name=l230 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2320 3590 0 1 {name=l231 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 2320 3560 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2720 3560 0 0 {name=M50
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 3530 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2700 3560 0 0 {name=l234 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2740 3590 0 1 {name=l235 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2740 3560 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3140 3560 0 0 {name=M51
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 3530 0 1 {name=l237 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3120 3560 0 0 {name=l238 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3160 3590 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3160 3560 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3560 3560 0 0 {name=M42
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 3530 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3540 3560 0 0 {name=l242 sig_type=std_logic lab=dn_t}
C {devices/lab_pin.sym} 3580 3590 0 1 {name=l243 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 3580 3560 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {drives 21 NAND inputs of 3 um, so sw_p's edges keep pace with sw_n's} 3620 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 3560 0 0 {name=M43
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4000 3530 0 1 {name=l245 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 3960 3560 0 0 {name=l246 sig_type=std_logic lab=dn_t}
C {devices/lab_pin.sym} 4000 3590 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4000 3560 0 1 {name=l248 sig_type=std_logic lab=vss}
T {} 0 3780 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3920 0 0 {name=M44
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3890 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 3920 0 0 {name=l250 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 220 3950 0 1 {name=l251 sig_type=std_logic lab=up_b_load}
C {devices/lab_pin.sym} 220 3920 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 3920 0 0 {name=M52
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 3890 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 3920 0 0 {name=l320 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1900 3950 0 1 {name=l321 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 1900 3920 0 1 {name=l322 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3920 0 0 {name=M53
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 3890 0 1 {name=l323 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 2280 3920 0 0 {name=l324 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2320 3950 0 1 {name=l325 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 3920 0 1 {name=l326 sig_type=std_logic lab=vss}
T {up's own inverter for the source half while en is low,
sized as dn_i so both modes time the source alike} 1940 3870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 3920 0 0 {name=M54
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 3890 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2700 3920 0 0 {name=l328 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2740 3950 0 1 {name=l329 sig_type=std_logic lab=dn_d}
C {devices/lab_pin.sym} 2740 3920 0 1 {name=l330 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3140 3920 0 0 {name=M55
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 3890 0 1 {name=l331 sig_type=std_logic lab=dn_d}
C {devices/lab_pin.sym} 3120 3920 0 0 {name=l332 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 3160 3950 0 1 {name=l333 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3160 3920 0 1 {name=l334 sig_type=std_logic lab=vss}
T {loads dn as up_i loads up} 2780 3870 0 0 0.2 0.2 {}
T {loads up_b and dn_b alike} 260 3870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3920 0 0 {name=M45
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3890 0 1 {name=l253 sig_type=std_logic lab=up_b_load}
C {devices/lab_pin.sym} 600 3920 0 0 {name=l254 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 640 3950 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 3920 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3920 0 0 {name=M46
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 3890 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 3920 0 0 {name=l258 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 1060 3950 0 1 {name=l259 sig_type=std_logic lab=dn_b_load}
C {devices/lab_pin.sym} 1060 3920 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3920 0 0 {name=M47
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 3890 0 1 {name=l261 sig_type=std_logic lab=dn_b_load}
C {devices/lab_pin.sym} 1440 3920 0 0 {name=l262 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 1480 3950 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 3920 0 1 {name=l264 sig_type=std_logic lab=vss}
T {Legs} 0 4140 0 0 0.35 0.35 {}
C {pump_leg.sym} 200 4280 0 0 {name=x4 m=7}
C {devices/lab_pin.sym} 120 4180 0 0 {name=l265 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 120 4200 0 0 {name=l266 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 120 4220 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 4240 0 0 {name=l268 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 4260 0 0 {name=l269 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 4280 0 0 {name=l270 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 4300 0 0 {name=l271 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 120 4320 0 0 {name=l272 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 120 4340 0 0 {name=l273 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 4360 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 4380 0 0 {name=l275 sig_type=std_logic lab=vss}
T {fixed, 7 units} 140 4420 0 0 0.2 0.2 {}
C {pump_leg.sym} 820 4280 0 0 {name=x5 m=2}
C {devices/lab_pin.sym} 740 4180 0 0 {name=l276 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 740 4200 0 0 {name=l277 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 740 4220 0 0 {name=l278 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 740 4240 0 0 {name=l279 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 740 4260 0 0 {name=l280 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 4280 0 0 {name=l281 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 740 4300 0 0 {name=l282 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 740 4320 0 0 {name=l283 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 740 4340 0 0 {name=l284 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 740 4360 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 4380 0 0 {name=l286 sig_type=std_logic lab=vss}
T {2 units on trim0} 760 4420 0 0 0.2 0.2 {}
C {pump_leg.sym} 1440 4280 0 0 {name=x6 m=4}
C {devices/lab_pin.sym} 1360 4180 0 0 {name=l287 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1360 4200 0 0 {name=l288 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 1360 4220 0 0 {name=l289 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1360 4240 0 0 {name=l290 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1360 4260 0 0 {name=l291 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1360 4280 0 0 {name=l292 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1360 4300 0 0 {name=l293 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1360 4320 0 0 {name=l294 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1360 4340 0 0 {name=l295 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1360 4360 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 4380 0 0 {name=l297 sig_type=std_logic lab=vss}
T {4 units on trim1} 1380 4420 0 0 0.2 0.2 {}
C {pump_leg.sym} 2060 4280 0 0 {name=x7 m=8}
C {devices/lab_pin.sym} 1980 4180 0 0 {name=l298 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1980 4200 0 0 {name=l299 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 1980 4220 0 0 {name=l300 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1980 4240 0 0 {name=l301 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 1980 4260 0 0 {name=l302 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1980 4280 0 0 {name=l303 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 4300 0 0 {name=l304 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1980 4320 0 0 {name=l305 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1980 4340 0 0 {name=l306 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 4360 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 4380 0 0 {name=l308 sig_type=std_logic lab=vss}
T {8 units on trim2} 2000 4420 0 0 0.2 0.2 {}
T {Wire loads, estimated} 0 4500 0 0 0.35 0.35 {}
C {devices/capa.sym} 200 4640 0 0 {name=Cw1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 4610 0 1 {name=l309 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 4670 0 1 {name=l310 sig_type=std_logic lab=vss}
T {out to the filter} 230 4620 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 4640 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 4610 0 1 {name=l311 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 4670 0 1 {name=l312 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 4640 0 0 {name=Cw3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 4610 0 1 {name=l313 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1040 4670 0 1 {name=l314 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1460 4640 0 0 {name=Cw4
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 4610 0 1 {name=l315 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1460 4670 0 1 {name=l316 sig_type=std_logic lab=vss}
T {driver lines across the legs} 1490 4620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 4640 0 0 {name=Cw5
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 4610 0 1 {name=l317 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 1880 4670 0 1 {name=l318 sig_type=std_logic lab=vss}
