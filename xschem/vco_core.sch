v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vco_core.sch   Capacitive-feedback LC oscillator core
----------------------------------------------------------------} -40 -760 0 0 0.25 0.25 {}
C {devices/iopin.sym} -40 -620 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 60 -620 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} 160 -620 0 0 {name=p3 lab=tail}
C {devices/ipin.sym} 260 -620 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} 360 -620 0 0 {name=p5 lab=vvar}
C {devices/ipin.sym} 460 -620 0 0 {name=p6 lab=vgate}
C {devices/ipin.sym} 560 -620 0 0 {name=p7 lab=band0}
C {devices/ipin.sym} 660 -620 0 0 {name=p8 lab=band1}
C {devices/ipin.sym} 760 -620 0 0 {name=p9 lab=band2}
C {devices/iopin.sym} 860 -620 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 960 -620 0 0 {name=p11 lab=vss}
T {Cross-coupled pair} 0 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -420 0 0 {name=M1
L=0.15
W=160
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 80 -450 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 40 -420 0 0 {name=l2 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 80 -390 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -420 0 0 {name=M2
L=0.15
W=160
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 -450 0 1 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 240 -420 0 0 {name=l6 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 280 -390 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -420 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Wide for a sure start in band 7 at ss through the feedback divider} 0 -490 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -420 0 0 {name=CF1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -450 0 1 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 -390 0 1 {name=l10 sig_type=std_logic lab=gate_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -420 0 0 {name=CF2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -450 0 1 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 600 -390 0 1 {name=l12 sig_type=std_logic lab=gate_n}
T {Gate swing about 0.6 of the drain swing} 460 -490 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/res_xhigh_po.sym} 780 -420 0 0 {name=RG1
W=0.35
L=8
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 -450 0 1 {name=l13 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 780 -390 0 1 {name=l14 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 760 -420 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 -420 0 0 {name=RG2
W=0.35
L=8
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l16 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l17 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l18 sig_type=std_logic lab=vss}
T {Large, so the gate bias does not load the tank} 760 -490 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -420 0 0 {name=CT model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -450 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 -390 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Holds the tail at 2f, so the pair conducts in pulses} 1060 -490 0 0 0.16 0.16 {layer=4}
T {and the slow bands gain swing} 1060 -470 0 0 0.16 0.16 {layer=4}
T {Varactors} 0 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -160 0 0 {name=CC1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -190 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 60 -130 0 1 {name=l22 sig_type=std_logic lab=var_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -160 0 0 {name=CC2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -190 0 1 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 -130 0 1 {name=l24 sig_type=std_logic lab=var_n}
T {Large against the varactor, so little range is lost in series} 0 -230 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MV1
L=0.25
W=280
nf=56
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l25 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l26 sig_type=std_logic lab=var_p}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l27 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l28 sig_type=std_logic lab=vctrl}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MV2
L=0.25
W=280
nf=56
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l29 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l30 sig_type=std_logic lab=var_n}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l31 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l32 sig_type=std_logic lab=vctrl}
T {Area sets Kvco, length 0.25 keeps the gain within 30% over the central window} 340 -230 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/res_xhigh_po.sym} 800 -160 0 0 {name=RV1
W=0.69
L=1.3
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -190 0 1 {name=l33 sig_type=std_logic lab=var_p}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l34 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 920 -160 0 0 {name=RV2
W=0.69
L=1.3
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l36 sig_type=std_logic lab=var_n}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l37 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 900 -160 0 0 {name=l38 sig_type=std_logic lab=vss}
T {About 4 kohm, below 5 kohm at ss for the noise budget} 760 -230 0 0 0.16 0.16 {layer=4}
T {Switched bank} 0 -20 0 0 0.3 0.3 {}
T {Code 0 is the fastest band. Units are at least 10 um on a side against the MIM edge term.} 0 10 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 100 0 0 {name=C0PA model=cap_mim_m3_1 W=10.9 L=10.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 70 0 1 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 60 130 0 1 {name=l44 sig_type=std_logic lab=bank0_mid_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 200 0 0 {name=C0PB model=cap_mim_m3_1 W=10.9 L=10.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 170 0 1 {name=l45 sig_type=std_logic lab=bank0_mid_p}
C {devices/lab_pin.sym} 60 230 0 1 {name=l46 sig_type=std_logic lab=bank0_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 100 0 0 {name=C0NA model=cap_mim_m3_1 W=10.9 L=10.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 70 0 1 {name=l47 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 130 0 1 {name=l48 sig_type=std_logic lab=bank0_mid_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 200 0 0 {name=C0NB model=cap_mim_m3_1 W=10.9 L=10.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 170 0 1 {name=l49 sig_type=std_logic lab=bank0_mid_n}
C {devices/lab_pin.sym} 180 230 0 1 {name=l50 sig_type=std_logic lab=bank0_n}
T {Two units in series make the half step} 0 40 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 340 150 0 0 {name=MS0P
L=0.15
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 120 0 1 {name=l51 sig_type=std_logic lab=bank0_p}
C {devices/lab_pin.sym} 320 150 0 0 {name=l52 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 360 180 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 150 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MS0N
L=0.15
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=l55 sig_type=std_logic lab=bank0_n}
C {devices/lab_pin.sym} 480 150 0 0 {name=l56 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 520 180 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 150 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 150 0 0 {name=C1P model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 120 0 1 {name=l59 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 180 0 1 {name=l60 sig_type=std_logic lab=bank1_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 150 0 0 {name=C1N model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 1 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 180 0 1 {name=l62 sig_type=std_logic lab=bank1_n}
C {sky130_fd_pr/nfet_01v8.sym} 980 150 0 0 {name=MS1P
L=0.15
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 120 0 1 {name=l63 sig_type=std_logic lab=bank1_p}
C {devices/lab_pin.sym} 960 150 0 0 {name=l64 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 150 0 0 {name=MS1N
L=0.15
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1160 120 0 1 {name=l67 sig_type=std_logic lab=bank1_n}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l68 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1160 180 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 150 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 150 0 0 {name=C2P model=cap_mim_m3_1 W=11 L=11 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l71 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1340 180 0 1 {name=l72 sig_type=std_logic lab=bank2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 150 0 0 {name=C2N model=cap_mim_m3_1 W=11 L=11 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1460 120 0 1 {name=l73 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l74 sig_type=std_logic lab=bank2_n}
C {sky130_fd_pr/nfet_01v8.sym} 1620 150 0 0 {name=MS2P
L=0.15
W=240
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 120 0 1 {name=l75 sig_type=std_logic lab=bank2_p}
C {devices/lab_pin.sym} 1600 150 0 0 {name=l76 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1640 180 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 150 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 150 0 0 {name=MS2N
L=0.15
W=240
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1800 120 0 1 {name=l79 sig_type=std_logic lab=bank2_n}
C {devices/lab_pin.sym} 1760 150 0 0 {name=l80 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1800 180 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 150 0 1 {name=l82 sig_type=std_logic lab=vss}
T {Switch widths scale with their units, so every bit has the same Q} 320 40 0 0 0.16 0.16 {layer=4}
T {Bank bias} 0 300 0 0 0.3 0.3 {}
T {Each switch node has its own divider from vdd, so an off drain sits near vdd/2 whatever the code.} 0 330 0 0 0.16 0.16 {layer=4}
T {The junctions stay reverse-biased and gate to drain stays within 1.8 V at ff.} 0 350 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/res_xhigh_po.sym} 60 440 0 0 {name=RT0P
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 410 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 470 0 1 {name=l84 sig_type=std_logic lab=bank0_p}
C {devices/lab_pin.sym} 40 440 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 60 560 0 0 {name=RD0P
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 530 0 1 {name=l86 sig_type=std_logic lab=bank0_p}
C {devices/lab_pin.sym} 60 590 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 560 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 180 440 0 0 {name=RT0N
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 410 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 470 0 1 {name=l90 sig_type=std_logic lab=bank0_n}
C {devices/lab_pin.sym} 160 440 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 180 560 0 0 {name=RD0N
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 530 0 1 {name=l92 sig_type=std_logic lab=bank0_n}
C {devices/lab_pin.sym} 180 590 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 560 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 440 0 0 {name=RT1P
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 410 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 470 0 1 {name=l96 sig_type=std_logic lab=bank1_p}
C {devices/lab_pin.sym} 280 440 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 560 0 0 {name=RD1P
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 530 0 1 {name=l98 sig_type=std_logic lab=bank1_p}
C {devices/lab_pin.sym} 300 590 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 560 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 420 440 0 0 {name=RT1N
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 410 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 470 0 1 {name=l102 sig_type=std_logic lab=bank1_n}
C {devices/lab_pin.sym} 400 440 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 420 560 0 0 {name=RD1N
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 530 0 1 {name=l104 sig_type=std_logic lab=bank1_n}
C {devices/lab_pin.sym} 420 590 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 560 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 540 440 0 0 {name=RT2P
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 410 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 470 0 1 {name=l108 sig_type=std_logic lab=bank2_p}
C {devices/lab_pin.sym} 520 440 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 540 560 0 0 {name=RD2P
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 530 0 1 {name=l110 sig_type=std_logic lab=bank2_p}
C {devices/lab_pin.sym} 540 590 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 560 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 660 440 0 0 {name=RT2N
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 410 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 470 0 1 {name=l114 sig_type=std_logic lab=bank2_n}
C {devices/lab_pin.sym} 640 440 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 660 560 0 0 {name=RD2N
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 530 0 1 {name=l116 sig_type=std_logic lab=bank2_n}
C {devices/lab_pin.sym} 660 590 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 560 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 780 500 0 0 {name=RM0P
W=0.35
L=10
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 470 0 1 {name=l119 sig_type=std_logic lab=bank0_mid_p}
C {devices/lab_pin.sym} 780 530 0 1 {name=l120 sig_type=std_logic lab=bank0_p}
C {devices/lab_pin.sym} 760 500 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 500 0 0 {name=RM0N
W=0.35
L=10
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 470 0 1 {name=l122 sig_type=std_logic lab=bank0_mid_n}
C {devices/lab_pin.sym} 900 530 0 1 {name=l123 sig_type=std_logic lab=bank0_n}
C {devices/lab_pin.sym} 880 500 0 0 {name=l124 sig_type=std_logic lab=vss}
T {Middle of the series units follows its drain} 760 400 0 0 0.16 0.16 {layer=4}
T {Fixed capacitance} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 760 0 0 {name=CFIXP model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 730 0 1 {name=l125 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 60 790 0 1 {name=l126 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 760 0 0 {name=CFIXN model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 730 0 1 {name=l127 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 790 0 1 {name=l128 sig_type=std_logic lab=outp}
T {Sized on the extracted core, so the ss top and ff bottom have equal margin. Two halves with opposite plates keep the bottom plate's load even} 0 700 0 0 0.16 0.16 {layer=4}
