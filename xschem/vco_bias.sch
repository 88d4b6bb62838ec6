v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vco_bias.sch   Oscillator tail and filtered references
----------------------------------------------------------------} -40 -760 0 0 0.25 0.25 {}
C {devices/ipin.sym} -40 -620 0 0 {name=p1 lab=bias_en}
C {devices/ipin.sym} 60 -620 0 0 {name=p2 lab=vco_en}
C {devices/ipin.sym} 160 -620 0 0 {name=p3 lab=fast}
C {devices/ipin.sym} 260 -620 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} 360 -620 0 0 {name=p5 lab=tail}
C {devices/opin.sym} 460 -620 0 0 {name=p6 lab=vgate}
C {devices/opin.sym} 560 -620 0 0 {name=p7 lab=vvar}
C {devices/opin.sym} 660 -620 0 0 {name=p8 lab=vmid}
C {devices/iopin.sym} 760 -620 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 860 -620 0 0 {name=p10 lab=vss}
C {devices/ipin.sym} 960 -620 0 0 {name=p11 lab=band0}
C {devices/ipin.sym} 1060 -620 0 0 {name=p12 lab=band1}
C {devices/ipin.sym} 1160 -620 0 0 {name=p13 lab=band2}
T {Control logic} 0 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -440 0 0 {name=MI1P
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
spiceprefix=X}
C {devices/lab_pin.sym} 60 -410 0 1 {name=l1 sig_type=std_logic lab=bias_en_b}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l2 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 60 -470 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -440 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 -320 0 0 {name=MI1N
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
spiceprefix=X}
C {devices/lab_pin.sym} 60 -350 0 1 {name=l5 sig_type=std_logic lab=bias_en_b}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l6 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 60 -290 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -320 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -440 0 0 {name=MI2P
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
spiceprefix=X}
C {devices/lab_pin.sym} 360 -410 0 1 {name=l9 sig_type=std_logic lab=vco_en_b}
C {devices/lab_pin.sym} 320 -440 0 0 {name=l10 sig_type=std_logic lab=vco_en}
C {devices/lab_pin.sym} 360 -470 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -440 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -320 0 0 {name=MI2N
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
spiceprefix=X}
C {devices/lab_pin.sym} 360 -350 0 1 {name=l13 sig_type=std_logic lab=vco_en_b}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l14 sig_type=std_logic lab=vco_en}
C {devices/lab_pin.sym} 360 -290 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -320 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -440 0 0 {name=MI3P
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
spiceprefix=X}
C {devices/lab_pin.sym} 660 -410 0 1 {name=l17 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 620 -440 0 0 {name=l18 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 660 -470 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -440 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 -320 0 0 {name=MI3N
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
spiceprefix=X}
C {devices/lab_pin.sym} 660 -350 0 1 {name=l21 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l22 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 660 -290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -320 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 -440 0 0 {name=MI4P
L=4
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
spiceprefix=X}
C {devices/lab_pin.sym} 960 -410 0 1 {name=l25 sig_type=std_logic lab=fast_late}
C {devices/lab_pin.sym} 920 -440 0 0 {name=l26 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 960 -470 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 -440 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {Long devices delay fast_late by about 1 ns} 1010 -460 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 940 -320 0 0 {name=MI4N
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 960 -350 0 1 {name=l29 sig_type=std_logic lab=fast_late}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l30 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 960 -290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 -320 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -440 0 0 {name=MN1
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
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -410 0 1 {name=l33 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 1260 -440 0 0 {name=l34 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1300 -470 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -440 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {bypass closes late and opens early around the boost chain} 1350 -460 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -440 0 0 {name=MN2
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
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -410 0 1 {name=l37 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 1460 -440 0 0 {name=l38 sig_type=std_logic lab=fast_late}
C {devices/lab_pin.sym} 1500 -470 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -440 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -320 0 0 {name=MN3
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
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -350 0 1 {name=l41 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 1260 -320 0 0 {name=l42 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1300 -290 0 1 {name=l43 sig_type=std_logic lab=nand_stack}
C {devices/lab_pin.sym} 1300 -320 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -320 0 0 {name=MN4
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
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -350 0 1 {name=l45 sig_type=std_logic lab=nand_stack}
C {devices/lab_pin.sym} 1460 -320 0 0 {name=l46 sig_type=std_logic lab=fast_late}
C {devices/lab_pin.sym} 1500 -290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -320 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -440 0 0 {name=MI5P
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
spiceprefix=X}
C {devices/lab_pin.sym} 1800 -410 0 1 {name=l49 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 1760 -440 0 0 {name=l50 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 1800 -470 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -440 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -320 0 0 {name=MI5N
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
spiceprefix=X}
C {devices/lab_pin.sym} 1800 -350 0 1 {name=l53 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 1760 -320 0 0 {name=l54 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 1800 -290 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -320 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -440 0 0 {name=MO1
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
spiceprefix=X}
C {devices/lab_pin.sym} 2100 -410 0 1 {name=l57 sig_type=std_logic lab=oai_stack}
C {devices/lab_pin.sym} 2060 -440 0 0 {name=l58 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 2100 -470 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -440 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {boost_b is low while fast or fast_late, and only with bias_en} 2150 -460 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -440 0 0 {name=MO2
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
spiceprefix=X}
C {devices/lab_pin.sym} 2300 -410 0 1 {name=l61 sig_type=std_logic lab=boost_b}
C {devices/lab_pin.sym} 2260 -440 0 0 {name=l62 sig_type=std_logic lab=fast_late}
C {devices/lab_pin.sym} 2300 -470 0 1 {name=l63 sig_type=std_logic lab=oai_stack}
C {devices/lab_pin.sym} 2300 -440 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -440 0 0 {name=MO3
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
spiceprefix=X}
C {devices/lab_pin.sym} 2500 -410 0 1 {name=l65 sig_type=std_logic lab=boost_b}
C {devices/lab_pin.sym} 2460 -440 0 0 {name=l66 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 2500 -470 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 -440 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -320 0 0 {name=MO4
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
spiceprefix=X}
C {devices/lab_pin.sym} 2100 -350 0 1 {name=l69 sig_type=std_logic lab=boost_b}
C {devices/lab_pin.sym} 2060 -320 0 0 {name=l70 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 2100 -290 0 1 {name=l71 sig_type=std_logic lab=oai_stack_n}
C {devices/lab_pin.sym} 2100 -320 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -320 0 0 {name=MO5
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
spiceprefix=X}
C {devices/lab_pin.sym} 2300 -350 0 1 {name=l73 sig_type=std_logic lab=oai_stack_n}
C {devices/lab_pin.sym} 2260 -320 0 0 {name=l74 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 2300 -290 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -320 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -320 0 0 {name=MO6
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
spiceprefix=X}
C {devices/lab_pin.sym} 2500 -350 0 1 {name=l77 sig_type=std_logic lab=oai_stack_n}
C {devices/lab_pin.sym} 2460 -320 0 0 {name=l78 sig_type=std_logic lab=fast_late}
C {devices/lab_pin.sym} 2500 -290 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 -320 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Reference chains} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -40 0 0 {name=MS1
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
spiceprefix=X}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l81 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l82 sig_type=std_logic lab=bias_en_b}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -40 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {Main chain switch, the boost switch is the same device times the boost ratio} 110 -60 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 640 -40 0 0 {name=MS2
L=0.15
W=4
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -10 0 1 {name=l85 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l86 sig_type=std_logic lab=boost_b}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -40 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 60 120 0 0 {name=R1
W=1.41
L=47.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 90 0 1 {name=l89 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 60 150 0 1 {name=l90 sig_type=std_logic lab=gate_tap}
C {devices/lab_pin.sym} 40 120 0 0 {name=l91 sig_type=std_logic lab=vss}
T {Lengths set vgate 0.7 and vmid 0.472 of vdd} 100 100 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 660 120 0 0 {name=R5
W=1.41
L=47.7
model=res_high_po
spiceprefix=X
mult=24}
C {devices/lab_pin.sym} 660 90 0 1 {name=l92 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 660 150 0 1 {name=l93 sig_type=std_logic lab=boost_gate}
C {devices/lab_pin.sym} 640 120 0 0 {name=l94 sig_type=std_logic lab=vss}
T {Scaled copy of the main chain, on only while fast} 700 100 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 60 240 0 0 {name=R2
W=1.41
L=39.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 210 0 1 {name=l95 sig_type=std_logic lab=gate_tap}
C {devices/lab_pin.sym} 60 270 0 1 {name=l96 sig_type=std_logic lab=mid_tap}
C {devices/lab_pin.sym} 40 240 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 240 0 0 {name=R6
W=1.41
L=39.1
model=res_high_po
spiceprefix=X
mult=24}
C {devices/lab_pin.sym} 660 210 0 1 {name=l98 sig_type=std_logic lab=boost_gate}
C {devices/lab_pin.sym} 660 270 0 1 {name=l99 sig_type=std_logic lab=boost_mid}
C {devices/lab_pin.sym} 640 240 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 60 360 0 0 {name=R3
W=1.41
L=82.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 330 0 1 {name=l101 sig_type=std_logic lab=mid_tap}
C {devices/lab_pin.sym} 60 390 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 360 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 360 0 0 {name=R7
W=1.41
L=82.4
model=res_high_po
spiceprefix=X
mult=24}
C {devices/lab_pin.sym} 660 330 0 1 {name=l104 sig_type=std_logic lab=boost_mid}
C {devices/lab_pin.sym} 660 390 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 360 0 0 {name=l106 sig_type=std_logic lab=vss}
T {Both chains have identical geometry per unit, so their taps agree at every corner} 60 620 0 0 0.16 0.16 {layer=4}
T {Filters and bypass} 1240 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1280 0 0 0 {name=RF1
W=0.35
L=12
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l107 sig_type=std_logic lab=gate_tap}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l108 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 140 0 0 {name=CF1 model=cap_mim_m3_1 W=55 L=55 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1280 110 0 1 {name=l110 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l111 sig_type=std_logic lab=vss}
T {Four units absorb the pair gate charge at vco_en} 1320 120 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MB1
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l112 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l113 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l114 sig_type=std_logic lab=boost_gate}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l115 sig_type=std_logic lab=vss}
T {Wide for the four CF units} 1530 -20 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1460 160 0 0 {name=MB2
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
spiceprefix=X}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l116 sig_type=std_logic lab=boost_gate}
C {devices/lab_pin.sym} 1440 160 0 0 {name=l117 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l118 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1480 160 0 1 {name=l119 sig_type=std_logic lab=gate_tap}
T {Well on the main tap, because a well at vdd leaves this switch off at ss and -40 C} 1530 140 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1460 320 0 0 {name=MC1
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
spiceprefix=X}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l120 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l121 sig_type=std_logic lab=bias_en_b}
C {devices/lab_pin.sym} 1480 350 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l123 sig_type=std_logic lab=vss}
T {Empties the reference while bias_en is low} 1530 300 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 0 0 0 {name=RF2
W=0.35
L=47
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l124 sig_type=std_logic lab=mid_tap}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l125 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l126 sig_type=std_logic lab=vss}
T {Corner near 80 kHz with CF} 1840 -20 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 140 0 0 {name=CF2 model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 110 0 1 {name=l127 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 0 0 0 {name=MB3
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l129 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l130 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l131 sig_type=std_logic lab=boost_mid}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l132 sig_type=std_logic lab=vss}
T {Wide for C1 and C2 of the loop filter} 2050 -20 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1980 160 0 0 {name=MB4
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2000 190 0 1 {name=l133 sig_type=std_logic lab=boost_mid}
C {devices/lab_pin.sym} 1960 160 0 0 {name=l134 sig_type=std_logic lab=bypass_b}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l135 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2000 160 0 1 {name=l136 sig_type=std_logic lab=mid_tap}
C {sky130_fd_pr/nfet_01v8.sym} 1980 320 0 0 {name=MC2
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
spiceprefix=X}
C {devices/lab_pin.sym} 2000 290 0 1 {name=l137 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1960 320 0 0 {name=l138 sig_type=std_logic lab=bias_en_b}
C {devices/lab_pin.sym} 2000 350 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 320 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_m1.sym} 2320 0 0 0 {name=RV
W=1
L=1
model=res_generic_m1
mult=1}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l141 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l142 sig_type=std_logic lab=vss}
T {Metal strap. vvar is held at vss because a higher level folds the tuning curve inside the vctrl window.} 2360 -20 0 0 0.16 0.16 {layer=4}
T {Tail mirror} 0 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 880 0 0 {name=MI6P
L=2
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
spiceprefix=X}
C {devices/lab_pin.sym} 60 910 0 1 {name=l143 sig_type=std_logic lab=tail_on}
C {devices/lab_pin.sym} 20 880 0 0 {name=l144 sig_type=std_logic lab=vco_en_b}
C {devices/lab_pin.sym} 60 850 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 880 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {Weak pull-up ramps the tail on over tens of ns. A fast step rings the tank's common mode onto vctrl through the varactors} 110 860 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 40 1000 0 0 {name=MI6N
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
spiceprefix=X}
C {devices/lab_pin.sym} 60 970 0 1 {name=l147 sig_type=std_logic lab=tail_on}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l148 sig_type=std_logic lab=vco_en_b}
C {devices/lab_pin.sym} 60 1030 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 1000 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 360 880 0 0 {name=RT
W=0.35
L=188
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 850 0 1 {name=l151 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 360 910 0 1 {name=l152 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 340 880 0 0 {name=l153 sig_type=std_logic lab=vss}
T {Corner near 15 kHz with CT and the mirror gates, which puts reference flicker and the body noise of RT below the mirror's own flicker at 1 MHz} 400 860 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1040 0 0 {name=CT model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l154 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1200 0 0 {name=MB5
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
spiceprefix=X}
C {devices/lab_pin.sym} 360 1170 0 1 {name=l172 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l173 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 360 1230 0 1 {name=l174 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 360 1200 0 1 {name=l175 sig_type=std_logic lab=vss}
T {Bypass of RT while fast, as for the references} 400 1180 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 700 1040 0 0 {name=MT1
L=0.5
W=5
nf=1
mult=75
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 1010 0 1 {name=l156 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 680 1040 0 0 {name=l157 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1040 0 1 {name=l159 sig_type=std_logic lab=vss}
T {75 units hold band 0 under 0.6 V per side at ff on the extracted core} 770 1020 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 700 880 0 0 {name=MT2
L=0.15
W=150
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 850 0 1 {name=l160 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 880 0 0 {name=l161 sig_type=std_logic lab=tail_on}
C {devices/lab_pin.sym} 720 910 0 1 {name=l162 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 720 880 0 1 {name=l163 sig_type=std_logic lab=vss}
T {Series switch, so the mirror gate never leaves nbias and the line is not disturbed at vco_en} 770 860 0 0 0.16 0.16 {layer=4}
T {Band steps} 0 1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1440 0 0 {name=MT3
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 60 1410 0 1 {name=l176 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l177 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 60 1470 0 1 {name=l178 sig_type=std_logic lab=leg0_drain}
C {devices/lab_pin.sym} 60 1440 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 40 1600 0 0 {name=MT4
L=0.5
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 60 1570 0 1 {name=l180 sig_type=std_logic lab=leg0_drain}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l181 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 60 1630 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 1600 0 1 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 1440 0 0 {name=MT5
L=0.15
W=25
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 1410 0 1 {name=l184 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l185 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 460 1470 0 1 {name=l186 sig_type=std_logic lab=leg1_drain}
C {devices/lab_pin.sym} 460 1440 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 1600 0 0 {name=MT6
L=0.5
W=5
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 1570 0 1 {name=l188 sig_type=std_logic lab=leg1_drain}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l189 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 460 1630 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1600 0 1 {name=l191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1440 0 0 {name=MT7
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l192 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l193 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l194 sig_type=std_logic lab=leg2_drain}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=MT8
L=0.5
W=5
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l196 sig_type=std_logic lab=leg2_drain}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l197 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l199 sig_type=std_logic lab=vss}
T {Series switch in each leg's drain, as for MT2, so the band code never reaches the filtered gate} 90 1340 0 0 0.16 0.16 {layer=4}
T {Legs of 2, 5 and 11 units, each code at what ff allows on the extracted core} 90 1660 0 0 0.16 0.16 {layer=4}
T {Wiring} 1240 760 0 0 0.3 0.3 {}
C {devices/capa.sym} 1280 880 0 0 {name=Cw1
m=1
value=20f
footprint=1206
device=\"ceramic capacitor\"}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l164 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1420 880 0 0 {name=Cw2
m=1
value=30f
footprint=1206
device=\"ceramic capacitor\"}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l166 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1560 880 0 0 {name=Cw3
m=1
value=30f
footprint=1206
device=\"ceramic capacitor\"}
C {devices/lab_pin.sym} 1560 850 0 1 {name=l168 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1560 910 0 1 {name=l169 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 880 0 0 {name=Cw4
m=1
value=30f
footprint=1206
device=\"ceramic capacitor\"}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l170 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1840 880 0 0 {name=Cw5
m=1
value=5f
footprint=1206
device=\"ceramic capacitor\"}
C {devices/lab_pin.sym} 1840 850 0 1 {name=l200 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1840 910 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1980 880 0 0 {name=Cw6
m=1
value=5f
footprint=1206
device=\"ceramic capacitor\"}
C {devices/lab_pin.sym} 1980 850 0 1 {name=l202 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1980 910 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2120 880 0 0 {name=Cw7
m=1
value=5f
footprint=1206
device=\"ceramic capacitor\"}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l204 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l205 sig_type=std_logic lab=vss}
T {Estimated wire loads to the core, the loop filter and the band lines} 1280 940 0 0 0.16 0.16 {layer=4}
