v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
charge_pump.sch   Cascoded pump with source switches and replica
------------------------------------------------------------} 0 -900 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -800 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 0 -770 0 0 {name=p2 lab=up_b}
C {devices/ipin.sym} 0 -740 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} 0 -710 0 0 {name=p4 lab=dn_b}
C {devices/ipin.sym} 0 -680 0 0 {name=p5 lab=en}
C {devices/ipin.sym} 0 -650 0 0 {name=p6 lab=trim0}
C {devices/ipin.sym} 0 -620 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} 0 -590 0 0 {name=p8 lab=trim2}
C {devices/ipin.sym} 0 -560 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} 0 -530 0 0 {name=p10 lab=out}
C {devices/iopin.sym} 0 -500 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 0 -470 0 0 {name=p12 lab=vss}
T {Enable} 0 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l15 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=M2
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
C {devices/lab_pin.sym} 540 -330 0 1 {name=l17 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -300 0 0 {name=M3
L=0.15
W=32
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
C {devices/lab_pin.sym} 860 -330 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l23 sig_type=std_logic lab=sink_en}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {sink leg enable above its cascode} 920 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -300 0 0 {name=M4
L=0.15
W=64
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
C {devices/lab_pin.sym} 1180 -330 0 1 {name=l25 sig_type=std_logic lab=source_en}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l26 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1180 -270 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {source leg enable above its cascode} 1240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -170 0 0 {name=M57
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
C {devices/lab_pin.sym} 220 -200 0 1 {name=l262 sig_type=std_logic lab=sink_en}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l263 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l264 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l265 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -170 0 0 {name=M58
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
C {devices/lab_pin.sym} 540 -200 0 1 {name=l266 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l267 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 -140 0 1 {name=l268 sig_type=std_logic lab=sink_en}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -170 0 0 {name=M59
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
C {devices/lab_pin.sym} 860 -200 0 1 {name=l270 sig_type=std_logic lab=source_en}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l271 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 860 -140 0 1 {name=l272 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l273 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -170 0 0 {name=M60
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
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l274 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1140 -170 0 0 {name=l275 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1180 -140 0 1 {name=l276 sig_type=std_logic lab=source_en}
C {devices/lab_pin.sym} 1180 -170 0 1 {name=l277 sig_type=std_logic lab=vdd}
T {While en is low each cascode drain is parked on the replica node, which the amplifier holds at out.
Without it the node between an off enable switch and its idle leg has no DC path, the operating point
rests on leakage, and the enable dumps that node's charge onto out.} 0 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -360 0 0 {name=M49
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
C {devices/lab_pin.sym} 1500 -390 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -360 0 0 {name=l30 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l31 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 1500 -360 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -240 0 0 {name=M50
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
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l33 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l34 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -360 0 0 {name=M51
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
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -360 0 0 {name=l38 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l39 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1820 -360 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -240 0 0 {name=M52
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
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l41 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l42 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -360 0 0 {name=M53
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
C {devices/lab_pin.sym} 2140 -390 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -360 0 0 {name=l46 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2140 -330 0 1 {name=l47 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 2140 -360 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -240 0 0 {name=M54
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
C {devices/lab_pin.sym} 2140 -270 0 1 {name=l49 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 2100 -240 0 0 {name=l50 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2140 -210 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 -240 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Reference current} 0 -20 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 100 0 0 {name=R1
W=0.69
L=36
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 70 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 130 0 1 {name=l54 sig_type=std_logic lab=vdd_half}
C {devices/lab_pin.sym} 180 100 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 200 220 0 0 {name=R2
W=0.69
L=36
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 190 0 1 {name=l56 sig_type=std_logic lab=vdd_half}
C {devices/lab_pin.sym} 200 250 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 220 0 0 {name=l58 sig_type=std_logic lab=vss}
T {equal pair sets vdd/2} 230 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 70 0 1 {name=l59 sig_type=std_logic lab=ref_mirror}
C {devices/lab_pin.sym} 500 100 0 0 {name=l60 sig_type=std_logic lab=ref_sense}
C {devices/lab_pin.sym} 540 130 0 1 {name=l61 sig_type=std_logic lab=ref_tail}
C {devices/lab_pin.sym} 540 100 0 1 {name=l62 sig_type=std_logic lab=vss}
T {long pair for low offset} 600 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 70 0 1 {name=l63 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 820 100 0 0 {name=l64 sig_type=std_logic lab=vdd_half}
C {devices/lab_pin.sym} 860 130 0 1 {name=l65 sig_type=std_logic lab=ref_tail}
C {devices/lab_pin.sym} 860 100 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -60 0 0 {name=M7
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
C {devices/lab_pin.sym} 540 -90 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l68 sig_type=std_logic lab=ref_mirror}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l69 sig_type=std_logic lab=ref_mirror}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 -60 0 0 {name=M8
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
C {devices/lab_pin.sym} 860 -90 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l72 sig_type=std_logic lab=ref_mirror}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l73 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 860 -60 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=M9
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
C {devices/lab_pin.sym} 540 230 0 1 {name=l75 sig_type=std_logic lab=ref_tail}
C {devices/lab_pin.sym} 500 260 0 0 {name=l76 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 290 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 260 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -40 0 0 {name=M55
L=0.15
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -70 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -10 0 1 {name=l81 sig_type=std_logic lab=ref_sw}
C {devices/lab_pin.sym} 1180 -40 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=M10
L=1
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l83 sig_type=std_logic lab=ref_sw}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l84 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l85 sig_type=std_logic lab=ref_sense}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {two units keep R3 short} 1240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1480 100 0 0 {name=R3
W=1.41
L=32.5
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 70 0 1 {name=l87 sig_type=std_logic lab=ref_sense}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l89 sig_type=std_logic lab=vss}
T {same type and width as the filter R1} 1510 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l91 sig_type=std_logic lab=ref_gate}
T {dominant pole of the reference loop} 1830 80 0 0 0.2 0.2 {}
T {Trim mirror and master leg} 0 380 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M11
L=1
W=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 470 0 1 {name=l92 sig_type=std_logic lab=fixed_sw}
C {devices/lab_pin.sym} 180 500 0 0 {name=l93 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 220 530 0 1 {name=l94 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 500 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {four units give the 300 uA base} 280 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=M12
L=1
W=8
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
C {devices/lab_pin.sym} 540 470 0 1 {name=l96 sig_type=std_logic lab=trim_sw0}
C {devices/lab_pin.sym} 500 500 0 0 {name=l97 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 540 530 0 1 {name=l98 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 500 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=M13
L=1
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 470 0 1 {name=l100 sig_type=std_logic lab=trim_sw1}
C {devices/lab_pin.sym} 820 500 0 0 {name=l101 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 860 530 0 1 {name=l102 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 500 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 500 0 0 {name=M14
L=1
W=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l104 sig_type=std_logic lab=trim_sw2}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l105 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l106 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 360 0 0 {name=M15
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
C {devices/lab_pin.sym} 540 330 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 360 0 0 {name=l109 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 540 390 0 1 {name=l110 sig_type=std_logic lab=trim_sw0}
C {devices/lab_pin.sym} 540 360 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 360 0 0 {name=M16
L=0.15
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 330 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 360 0 0 {name=l113 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 860 390 0 1 {name=l114 sig_type=std_logic lab=trim_sw1}
C {devices/lab_pin.sym} 860 360 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 360 0 0 {name=M17
L=0.15
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 360 0 0 {name=l117 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 1180 390 0 1 {name=l118 sig_type=std_logic lab=trim_sw2}
C {devices/lab_pin.sym} 1180 360 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {switches at the leg sources keep the legs in saturation} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=M56
L=0.15
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 330 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 360 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 390 0 1 {name=l122 sig_type=std_logic lab=fixed_sw}
C {devices/lab_pin.sym} 220 360 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {always on, matches the trim switch drop} 280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 500 0 0 {name=M18
L=0.25
W=10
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
C {devices/lab_pin.sym} 1500 470 0 1 {name=l124 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l125 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l126 sig_type=std_logic lab=master_cs}
C {devices/lab_pin.sym} 1500 500 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 640 0 0 {name=M19
L=0.5
W=10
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
C {devices/lab_pin.sym} 1500 610 0 1 {name=l128 sig_type=std_logic lab=master_cs}
C {devices/lab_pin.sym} 1460 640 0 0 {name=l129 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l130 sig_type=std_logic lab=master_sw}
C {devices/lab_pin.sym} 1500 640 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 780 0 0 {name=M20
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1500 750 0 1 {name=l132 sig_type=std_logic lab=master_sw}
C {devices/lab_pin.sym} 1460 780 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 810 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l135 sig_type=std_logic lab=vss}
T {master is one eighth of the output leg} 1560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M21
L=1
W=8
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
C {devices/lab_pin.sym} 1820 470 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l137 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l138 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=M22
L=2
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
C {devices/lab_pin.sym} 1820 610 0 1 {name=l140 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l141 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l143 sig_type=std_logic lab=vss}
T {long, lifts vcn above the source switch and current source} 1880 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 640 0 0 {name=M23
L=0.5
W=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 610 0 1 {name=l144 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2100 640 0 0 {name=l145 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2140 670 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 640 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 500 0 0 {name=M24
L=1
W=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 470 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 500 0 0 {name=l149 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2140 530 0 1 {name=l150 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2140 500 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {long, drops vcp below the source switch and current source} 2200 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 500 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 470 0 1 {name=l152 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2440 530 0 1 {name=l153 sig_type=std_logic lab=vss}
T {soaks the sink switch kick} 2470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 700 0 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 670 0 1 {name=l154 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2440 730 0 1 {name=l155 sig_type=std_logic lab=vss}
T {Replica leg and amplifier} 0 780 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M25
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 220 870 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 900 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 930 0 1 {name=l158 sig_type=std_logic lab=replica_sw}
C {devices/lab_pin.sym} 220 900 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M26
L=0.25
W=30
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
C {devices/lab_pin.sym} 220 970 0 1 {name=l160 sig_type=std_logic lab=replica_sw}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l161 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l162 sig_type=std_logic lab=replica_cp}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=M27
L=0.15
W=30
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
C {devices/lab_pin.sym} 220 1070 0 1 {name=l164 sig_type=std_logic lab=replica_cp}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l165 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l166 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=M28
L=0.25
W=10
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
C {devices/lab_pin.sym} 540 870 0 1 {name=l168 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 500 900 0 0 {name=l169 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 540 930 0 1 {name=l170 sig_type=std_logic lab=replica_cn}
C {devices/lab_pin.sym} 540 900 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=M29
L=0.5
W=10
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
C {devices/lab_pin.sym} 540 970 0 1 {name=l172 sig_type=std_logic lab=replica_cn}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l173 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l174 sig_type=std_logic lab=replica_sn}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=M30
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 540 1070 0 1 {name=l176 sig_type=std_logic lab=replica_sn}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l179 sig_type=std_logic lab=vss}
T {replica is one eighth of the output legs} 600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 900 0 0 {name=M31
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
C {devices/lab_pin.sym} 860 870 0 1 {name=l180 sig_type=std_logic lab=amp_nmirror}
C {devices/lab_pin.sym} 820 900 0 0 {name=l181 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 860 930 0 1 {name=l182 sig_type=std_logic lab=amp_ntail}
C {devices/lab_pin.sym} 860 900 0 1 {name=l183 sig_type=std_logic lab=vss}
T {nmos pair covers the top of the window} 920 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 900 0 0 {name=M32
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
C {devices/lab_pin.sym} 1180 870 0 1 {name=l184 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l185 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 930 0 1 {name=l186 sig_type=std_logic lab=amp_ntail}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 760 0 0 {name=M33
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
C {devices/lab_pin.sym} 860 730 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 760 0 0 {name=l189 sig_type=std_logic lab=amp_nmirror}
C {devices/lab_pin.sym} 860 790 0 1 {name=l190 sig_type=std_logic lab=amp_nmirror}
C {devices/lab_pin.sym} 860 760 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 760 0 0 {name=M34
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
C {devices/lab_pin.sym} 1180 730 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 760 0 0 {name=l193 sig_type=std_logic lab=amp_nmirror}
C {devices/lab_pin.sym} 1180 790 0 1 {name=l194 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 760 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=M35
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
C {devices/lab_pin.sym} 860 1010 0 1 {name=l196 sig_type=std_logic lab=amp_ntail}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l197 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 900 0 0 {name=M36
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
C {devices/lab_pin.sym} 1500 870 0 1 {name=l200 sig_type=std_logic lab=amp_ptail}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l201 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l202 sig_type=std_logic lab=amp_pmirror}
C {devices/lab_pin.sym} 1500 900 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {pmos pair covers the bottom of the window} 1560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=M37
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
C {devices/lab_pin.sym} 1820 870 0 1 {name=l204 sig_type=std_logic lab=amp_ptail}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l205 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l206 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1040 0 0 {name=M38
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
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l208 sig_type=std_logic lab=amp_pmirror}
C {devices/lab_pin.sym} 1460 1040 0 0 {name=l209 sig_type=std_logic lab=amp_pmirror}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1040 0 1 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=M39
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
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l212 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l213 sig_type=std_logic lab=amp_pmirror}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 760 0 0 {name=M40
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
C {devices/lab_pin.sym} 1500 730 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 760 0 0 {name=l217 sig_type=std_logic lab=amp_pbias}
C {devices/lab_pin.sym} 1500 790 0 1 {name=l218 sig_type=std_logic lab=amp_ptail}
C {devices/lab_pin.sym} 1500 760 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 760 0 0 {name=M41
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
C {devices/lab_pin.sym} 2140 730 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 760 0 0 {name=l221 sig_type=std_logic lab=amp_pbias}
C {devices/lab_pin.sym} 2140 790 0 1 {name=l222 sig_type=std_logic lab=amp_pbias}
C {devices/lab_pin.sym} 2140 760 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 900 0 0 {name=M42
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
C {devices/lab_pin.sym} 2140 870 0 1 {name=l224 sig_type=std_logic lab=amp_pbias}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l225 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2140 930 0 1 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 900 0 1 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1100 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l228 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l229 sig_type=std_logic lab=vbp}
T {Miller, splits the amplifier and replica poles} 2150 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1100 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1070 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2440 1130 0 1 {name=l231 sig_type=std_logic lab=vbp}
T {soaks the source switch kick} 2470 1080 0 0 0.2 0.2 {}
T {Output halves} 0 1180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=M43
L=0.15
W=1.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l233 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l234 sig_type=std_logic lab=source_sw}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l235 sig_type=std_logic lab=vdd}
T {gate near 20 fF for the pfd inverter} 280 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M44
L=0.25
W=30
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l236 sig_type=std_logic lab=source_sw}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l237 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l238 sig_type=std_logic lab=source_cp}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l239 sig_type=std_logic lab=vdd}
T {wide for headroom at 1.25 V and 1.71 V supply} 280 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=M45
L=0.15
W=30
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l240 sig_type=std_logic lab=source_cp}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l241 sig_type=std_logic lab=source_cg}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l242 sig_type=std_logic lab=source_en}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=M46
L=0.25
W=10
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l244 sig_type=std_logic lab=sink_en}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l245 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l246 sig_type=std_logic lab=sink_cn}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l247 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=M47
L=0.5
W=10
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l248 sig_type=std_logic lab=sink_cn}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l249 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l250 sig_type=std_logic lab=sink_sn}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l251 sig_type=std_logic lab=vss}
T {wide for headroom at 0.45 V} 600 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=M48
L=0.15
W=1.0
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l252 sig_type=std_logic lab=sink_sn}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l253 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l254 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l255 sig_type=std_logic lab=vss}
T {gate near 15 fF} 600 1480 0 0 0.2 0.2 {}
T {The switches sit at the sources of the current sources, so their charge injection stays off out.
up sinks and dn_b sources. dn also switches the source cascode gate, and up_b and up drive the sink dumps,
which lift sink_sn past cutoff the moment the sink switch opens.
The amplifier sets vbp so that the replica node follows out, which matches the halves over the window.} 0 1600 0 0 0.25 0.25 {}
C {devices/capa.sym} 1160 1300 0 0 {name=Cw1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 1270 0 1 {name=l256 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1160 1330 0 1 {name=l257 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1480 1300 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1480 1270 0 1 {name=l258 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1480 1330 0 1 {name=l259 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1300 0 0 {name=Cw3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l260 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l261 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2120 1300 0 0 {name=Cw4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l270 sig_type=std_logic lab=sink_en}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l271 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2440 1300 0 0 {name=Cw5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2440 1270 0 1 {name=l272 sig_type=std_logic lab=source_en}
C {devices/lab_pin.sym} 2440 1330 0 1 {name=l273 sig_type=std_logic lab=vss}
T {Cw1 to Cw6 are estimated wire loads} 1190 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=M62
L=0.15
W=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1370 0 1 {name=lM62t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1400 0 0 {name=lM62g sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 860 1430 0 1 {name=lM62b sig_type=std_logic lab=sink_sn}
C {devices/lab_pin.sym} 860 1400 0 1 {name=lM62w sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1500 0 0 {name=M65
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1470 0 1 {name=lM65t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 0 {name=lM65g sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 860 1530 0 1 {name=lM65b sig_type=std_logic lab=sink_sn}
C {devices/lab_pin.sym} 860 1500 0 1 {name=lM65w sig_type=std_logic lab=vdd}
T {dumps, lift sink_sn above cutoff while up is low} 920 1380 0 0 0.2 0.2 {}
T {M65 trims the sink turn-on delay against the source} 920 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1100 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1070 0 1 {name=l274 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2760 1130 0 1 {name=l275 sig_type=std_logic lab=vcp}
T {holds the cascode gate against the output kicks} 2790 1080 0 0 0.2 0.2 {}
T {Source cascode gate} 840 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1800 0 0 {name=M63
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1770 0 1 {name=lM63t sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 1800 0 0 {name=lM63g sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 860 1830 0 1 {name=lM63b sig_type=std_logic lab=source_cg}
C {devices/lab_pin.sym} 860 1800 0 1 {name=lM63w sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=M64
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
C {devices/lab_pin.sym} 1060 1770 0 1 {name=lM64t sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=lM64g sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=lM64b sig_type=std_logic lab=source_cg}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=lM64w sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1800 0 0 {name=M61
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
C {devices/lab_pin.sym} 1260 1770 0 1 {name=lM61t sig_type=std_logic lab=source_cp}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=lM61g sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=lM61b sig_type=std_logic lab=source_cg}
C {devices/lab_pin.sym} 1260 1800 0 1 {name=lM61w sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1900 0 0 {name=M66
L=8
W=0.42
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
C {devices/lab_pin.sym} 1260 1870 0 1 {name=lM66t sig_type=std_logic lab=replica_cp}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=lM66g sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1930 0 1 {name=lM66b sig_type=std_logic lab=source_cp}
C {devices/lab_pin.sym} 1260 1900 0 1 {name=lM66w sig_type=std_logic lab=vdd}
T {keeper, holds the idle source_cp near the replica's level at the operating point} 1320 1880 0 0 0.2 0.2 {}
T {While dn is low the cascode gate is tied to its own source, so source_cp keeps its level
instead of draining into out through the cascode for the whole period.
Each turn-on returns about 250 fC to vcp, hence the ten-unit vcp leg and C6.} 1320 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 2760 1300 0 0 {name=Cw6
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2760 1270 0 1 {name=l276 sig_type=std_logic lab=source_cg}
C {devices/lab_pin.sym} 2760 1330 0 1 {name=l277 sig_type=std_logic lab=vss}
