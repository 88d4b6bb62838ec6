v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------
* pfd.sch             Tri-state phase-frequency detector
* ----------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -600 -570 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=en}
C {devices/opin.sym} -600 -510 0 0 {name=p4 lab=up}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=up_b}
C {devices/opin.sym} -600 -450 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -600 -420 0 0 {name=p7 lab=dn_b}
C {devices/iopin.sym} -600 -390 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p9 lab=vss}
T {Reference stage} -150 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 sig_type=std_logic lab=ref_pre}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {precharges x while the input is low} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=ref_pre}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=ref_en}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M6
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
C {devices/lab_pin.sym} 20 -110 0 1 {name=l9 sig_type=std_logic lab=ref_en}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l11 sig_type=std_logic lab=ref_x}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {held on: stands for the feedback stage's enable} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=M3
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
C {devices/lab_pin.sym} 440 -230 0 1 {name=l13 sig_type=std_logic lab=ref_x}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l14 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {reset discharges x} 480 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -80 0 0 {name=M10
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
C {devices/lab_pin.sym} 440 -110 0 1 {name=l17 sig_type=std_logic lab=ref_x}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l20 sig_type=std_logic lab=vss}
T {held off, as the feedback stage's clear} 480 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -320 0 0 {name=M4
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
C {devices/lab_pin.sym} 860 -350 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l22 sig_type=std_logic lab=ref_x}
C {devices/lab_pin.sym} 860 -290 0 1 {name=l23 sig_type=std_logic lab=ref_y}
C {devices/lab_pin.sym} 860 -320 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {restores y once x falls} 900 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -320 0 0 {name=M5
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
C {devices/lab_pin.sym} 1280 -350 0 1 {name=l25 sig_type=std_logic lab=ref_y}
C {devices/lab_pin.sym} 1240 -320 0 0 {name=l26 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1280 -290 0 1 {name=l27 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1280 -320 0 1 {name=l28 sig_type=std_logic lab=vss}
T {input edge pulls y down} 1320 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 0 0 {name=M7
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
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l29 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l30 sig_type=std_logic lab=ref_x}
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -320 0 0 {name=M8
L=0.15
W=3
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
C {devices/lab_pin.sym} 1700 -350 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -320 0 0 {name=l34 sig_type=std_logic lab=ref_y}
C {devices/lab_pin.sym} 1700 -290 0 1 {name=l35 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1700 -320 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {output inverter into the pump's first stage} 1740 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l37 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l38 sig_type=std_logic lab=ref_y}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Feedback stage} -150 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M11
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l42 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 130 0 1 {name=l43 sig_type=std_logic lab=fb_pre}
C {devices/lab_pin.sym} 20 100 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M12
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l45 sig_type=std_logic lab=fb_pre}
C {devices/lab_pin.sym} -20 220 0 0 {name=l46 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 250 0 1 {name=l47 sig_type=std_logic lab=fb_en}
C {devices/lab_pin.sym} 20 220 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=M16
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
C {devices/lab_pin.sym} 20 310 0 1 {name=l49 sig_type=std_logic lab=fb_en}
C {devices/lab_pin.sym} -20 340 0 0 {name=l50 sig_type=std_logic lab=en_qb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l51 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 20 340 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {en_q low: no precharge, so fb sets nothing while the pump is off} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=M13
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
C {devices/lab_pin.sym} 440 190 0 1 {name=l53 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 400 220 0 0 {name=l54 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 440 250 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 220 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 340 0 0 {name=M20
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
C {devices/lab_pin.sym} 440 310 0 1 {name=l57 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 400 340 0 0 {name=l58 sig_type=std_logic lab=en_qb}
C {devices/lab_pin.sym} 440 370 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 340 0 1 {name=l60 sig_type=std_logic lab=vss}
T {en_q low holds x low. x precharges only once fb is low, so
en_q rising while fb is high fires nothing} 480 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 0 {name=M14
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
C {devices/lab_pin.sym} 860 70 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 100 0 0 {name=l62 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 860 130 0 1 {name=l63 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 860 100 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 100 0 0 {name=M15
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
C {devices/lab_pin.sym} 1280 70 0 1 {name=l65 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l66 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l67 sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=M17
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
C {devices/lab_pin.sym} 1280 190 0 1 {name=l69 sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l70 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 100 0 0 {name=M18
L=0.15
W=3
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
C {devices/lab_pin.sym} 1700 70 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l74 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l75 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=M19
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l77 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l78 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l80 sig_type=std_logic lab=vss}
T {The kit flip-flops' delays spread widely over the mismatch run, and each picosecond between} -150 560 0 0 0.2 0.2 {}
T {up's and dn's edges moves the static phase error by one. Two transistor stages a side, 2 um} -150 580 0 0 0.2 0.2 {}
T {wide, spread far less and shorten the overlap by a quarter to a third. y floats high only while its} -150 600 0 0 0.2 0.2 {}
T {input is low, and every reset restores it.} -150 620 0 0 0.2 0.2 {}
T {Reset path} -150 700 0 0 0.4 0.4 {}
C {sky130_stdcells/o21ai_1.sym} 0 820 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -80 780 0 0 {name=l81 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -80 820 0 0 {name=l82 sig_type=std_logic lab=en_qb}
C {devices/lab_pin.sym} -80 860 0 0 {name=l83 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 80 820 0 1 {name=l84 sig_type=std_logic lab=reset_n}
C {sky130_stdcells/inv_1.sym} 250 820 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 820 0 0 {name=l85 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 290 820 0 1 {name=l86 sig_type=std_logic lab=rst}
T {rst is up and (dn or en low). While en_q is low up resets itself, so it pulses at the} -150 880 0 0 0.2 0.2 {}
T {reset width every ref cycle, which the pump gives to both halves.} -150 900 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 820 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 820 0 0 {name=l87 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 640 820 0 1 {name=l88 sig_type=std_logic lab=up_b}
C {sky130_stdcells/inv_1.sym} 800 820 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 820 0 0 {name=l89 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 840 820 0 1 {name=l90 sig_type=std_logic lab=dn_b}
T {up_b and dn_b load the pump's dummies only} 560 880 0 0 0.2 0.2 {}
T {Enable retiming} -150 980 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtn_1.sym} 0 1080 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 1060 0 0 {name=l91 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -90 1080 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 1100 0 0 {name=l93 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 90 1060 0 1 {name=l94 sig_type=std_logic lab=en_q}
C {sky130_stdcells/inv_1.sym} 250 1080 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 1080 0 0 {name=l95 sig_type=std_logic lab=en_q}
C {devices/lab_pin.sym} 290 1080 0 1 {name=l96 sig_type=std_logic lab=en_qb}
T {en rises about 1 ns after a ref edge, so it is taken on the falling edge} -150 1140 0 0 0.2 0.2 {}
T {and the first edges after release are read within half a period of their} -150 1160 0 0 0.2 0.2 {}
T {true phase. en low clears en_q through RESET_B without waiting for ref.} -150 1180 0 0 0.2 0.2 {}
T {Wire loads} 2100 -330 0 0 0.4 0.4 {}
C {devices/capa.sym} 2150 -220 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2150 -250 0 0 {name=l97 sig_type=std_logic lab=ref_x}
C {devices/lab_pin.sym} 2150 -190 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2250 -220 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2250 -250 0 0 {name=l99 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 2250 -190 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2350 -220 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2350 -250 0 0 {name=l101 sig_type=std_logic lab=ref_y}
C {devices/lab_pin.sym} 2350 -190 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2450 -220 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2450 -250 0 0 {name=l103 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 2450 -190 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2550 -220 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2550 -250 0 0 {name=l105 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2550 -190 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2150 -60 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2150 -90 0 0 {name=l107 sig_type=std_logic lab=en_q}
C {devices/lab_pin.sym} 2150 -30 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2250 -60 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2250 -90 0 0 {name=l109 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2250 -30 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2350 -60 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2350 -90 0 0 {name=l111 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 2350 -30 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2450 -60 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2450 -90 0 0 {name=l113 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2450 -30 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2550 -60 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2550 -90 0 0 {name=l115 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 2550 -30 0 0 {name=l116 sig_type=std_logic lab=vss}
T {Cw1 to Cw10 are estimated wire loads} 2100 40 0 0 0.2 0.2 {}
