v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
cml_to_cmos.sch     CML to rail-to-rail CMOS converter
----------------------------------------------------------------} -400 -560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
T {Input amplifier} -150 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {isolates the divider from the couplers} -120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {about 0.4 V swing at 100 uA} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R2
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=l13 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3
L=0.5
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {100 uA from nbias} 1080 50 0 0 0.2 0.2 {}
T {Couplers and self-biased inverters} -150 150 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l19 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 0 290 0 0 {name=l20 sig_type=std_logic lab=gate_a}
T {large against the inverter gate} -120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l21 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 300 290 0 0 {name=l22 sig_type=std_logic lab=gate_b}
C {sky130_fd_pr/res_xhigh_po.sym} 600 260 0 0 {name=R3
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l23 sig_type=std_logic lab=stage_a}
C {devices/lab_pin.sym} 600 290 0 0 {name=l24 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 580 260 0 0 {name=l25 sig_type=std_logic lab=vss}
T {self-bias at the trip point keeps the duty cycle near 50%} 480 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 900 260 0 0 {name=R4
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l26 sig_type=std_logic lab=stage_b}
C {devices/lab_pin.sym} 900 290 0 0 {name=l27 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 880 260 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M4
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l29 sig_type=std_logic lab=stage_a}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l30 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {wide enough for gain at ss and -40 C, where both devices are barely on} 1080 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M5
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l33 sig_type=std_logic lab=stage_a}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l34 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M6
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 550 0 1 {name=l37 sig_type=std_logic lab=stage_b}
C {devices/lab_pin.sym} -20 520 0 0 {name=l38 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 20 490 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M7
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 490 0 1 {name=l41 sig_type=std_logic lab=stage_b}
C {devices/lab_pin.sym} 280 520 0 0 {name=l42 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 320 550 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Squaring inverters and keeper} -150 670 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M8
L=0.15
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 810 0 1 {name=l45 sig_type=std_logic lab=square_a}
C {devices/lab_pin.sym} -20 780 0 0 {name=l46 sig_type=std_logic lab=stage_a}
C {devices/lab_pin.sym} 20 750 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {ratio sets the output duty cycle to 50% over corners} -120 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M9
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 750 0 1 {name=l49 sig_type=std_logic lab=square_a}
C {devices/lab_pin.sym} 280 780 0 0 {name=l50 sig_type=std_logic lab=stage_a}
C {devices/lab_pin.sym} 320 810 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 780 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=M10
L=0.15
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 810 0 1 {name=l53 sig_type=std_logic lab=square_b}
C {devices/lab_pin.sym} 580 780 0 0 {name=l54 sig_type=std_logic lab=stage_b}
C {devices/lab_pin.sym} 620 750 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 780 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M11
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 750 0 1 {name=l57 sig_type=std_logic lab=square_b}
C {devices/lab_pin.sym} 880 780 0 0 {name=l58 sig_type=std_logic lab=stage_b}
C {devices/lab_pin.sym} 920 810 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 780 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=M12
L=0.3
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l61 sig_type=std_logic lab=square_a}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l62 sig_type=std_logic lab=square_b}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {weak cross-coupled pair aligns the two edges} 1080 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=M13
L=0.3
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l65 sig_type=std_logic lab=square_a}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l66 sig_type=std_logic lab=square_b}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M14
L=0.3
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l69 sig_type=std_logic lab=square_b}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l70 sig_type=std_logic lab=square_a}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=M15
L=0.3
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l73 sig_type=std_logic lab=square_b}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l74 sig_type=std_logic lab=square_a}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1040 0 0 {name=R5
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l206 sig_type=std_logic lab=square_a}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 1040 0 0 {name=R6
W=0.35
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l208 sig_type=std_logic lab=square_b}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l210 sig_type=std_logic lab=vss}
T {R5 and R6 give the keeper a state at DC. Both inverters rest at one trip point,} 480 1100 0 0 0.2 0.2 {}
T {so without them the keeper sits at its metastable point and the operating point} 480 1120 0 0 0.2 0.2 {}
T {fails at ff. Their 10 uA is small against the switching current.} 480 1140 0 0 0.2 0.2 {}
T {Output drivers} -150 1190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M16
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l78 sig_type=std_logic lab=square_a}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {drives one TSPC clock input} -120 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M17
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l81 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l82 sig_type=std_logic lab=square_a}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=M18
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l85 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l86 sig_type=std_logic lab=square_b}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {matches the load on square_a} 480 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M19
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l89 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l90 sig_type=std_logic lab=square_b}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l92 sig_type=std_logic lab=vss}
T {Estimated wire loads} -150 1450 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1560 0 0 {name=Cw_pre_n
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l93 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1560 0 0 {name=Cw_pre_p
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l95 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 300 1590 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1560 0 0 {name=Cw_stage_a
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l97 sig_type=std_logic lab=stage_a}
C {devices/lab_pin.sym} 600 1590 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 1560 0 0 {name=Cw_stage_b
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l99 sig_type=std_logic lab=stage_b}
C {devices/lab_pin.sym} 900 1590 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1560 0 0 {name=Cw_square_a
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l101 sig_type=std_logic lab=square_a}
C {devices/lab_pin.sym} 1200 1590 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 1560 0 0 {name=Cw_square_b
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l103 sig_type=std_logic lab=square_b}
C {devices/lab_pin.sym} 1500 1590 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1820 0 0 {name=Cw_out
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l105 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1820 0 0 {name=Cw_dummy
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1790 0 0 {name=l107 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 300 1850 0 0 {name=l108 sig_type=std_logic lab=vss}
T {Cw capacitors are estimated wire loads} -150 1880 0 0 0.25 0.25 {}
