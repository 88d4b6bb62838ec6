v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pump_leg.sch   One pump unit, source-switched and cascoded
------------------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -900 0 0 {name=p1 lab=up_n}
C {devices/ipin.sym} 0 -870 0 0 {name=p2 lab=dn_p}
C {devices/ipin.sym} 0 -840 0 0 {name=p3 lab=on}
C {devices/ipin.sym} 0 -810 0 0 {name=p4 lab=off}
C {devices/ipin.sym} 0 -780 0 0 {name=p5 lab=gn}
C {devices/ipin.sym} 0 -750 0 0 {name=p6 lab=gp}
C {devices/ipin.sym} 0 -720 0 0 {name=p7 lab=vcn}
C {devices/ipin.sym} 0 -690 0 0 {name=p8 lab=vcp}
C {devices/iopin.sym} 0 -660 0 0 {name=p9 lab=out}
C {devices/iopin.sym} 0 -630 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 0 -600 0 0 {name=p11 lab=vss}
T {One unit of 56 uA at tt and 27 C for each half. The charge_pump instances it with m set to the leg's
unit count, so every device and its switch gates scale with the leg's current.} 120 -900 0 0 0.2 0.2 {}
T {Sink half} 0 -180 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=M1
L=0.15
W=2.5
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
C {devices/lab_pin.sym} 220 -70 0 1 {name=l1 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l2 sig_type=std_logic lab=sw_n}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l4 sig_type=std_logic lab=vss}
T {switch at the source, about 25 mV drop} 260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -40 0 0 {name=M2
L=0.5
W=24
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
C {devices/lab_pin.sym} 640 -70 0 1 {name=l5 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l6 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 640 -10 0 1 {name=l7 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {current device; its narrow middle diffusion faces ns,
and its size sets the tail after each pulse to match the source's} 680 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -40 0 0 {name=M3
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
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l11 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l12 sig_type=std_logic lab=vss}
T {short cascode, small nc for a fast start} 1100 -90 0 0 0.2 0.2 {}
T {Source half} 0 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 290 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 320 0 0 {name=l14 sig_type=std_logic lab=sw_p}
C {devices/lab_pin.sym} 220 350 0 1 {name=l15 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 220 320 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {switch at the source, about 28 mV drop} 260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 320 0 0 {name=M5
L=0.18
W=30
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
C {devices/lab_pin.sym} 640 290 0 1 {name=l17 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 600 320 0 0 {name=l18 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 640 350 0 1 {name=l19 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 640 320 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {short: its node settles like the sink's at four times
lower mobility, and keeps 0.46 V of stack at 1.25 V and 1.71 V} 680 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=M6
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
C {devices/lab_pin.sym} 1060 290 0 1 {name=l21 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {short cascode} 1100 270 0 0 0.2 0.2 {}
T {Switch gates} 0 540 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 680 0 0 {name=M7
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
C {devices/lab_pin.sym} 220 650 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 680 0 0 {name=l26 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 220 710 0 1 {name=l27 sig_type=std_logic lab=nor_m}
C {devices/lab_pin.sym} 220 680 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {NOR of up_n and off, series pull-up
sized for the leading edge} 260 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 680 0 0 {name=M8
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
C {devices/lab_pin.sym} 640 650 0 1 {name=l29 sig_type=std_logic lab=nor_m}
C {devices/lab_pin.sym} 600 680 0 0 {name=l30 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 640 710 0 1 {name=l31 sig_type=std_logic lab=sw_n}
C {devices/lab_pin.sym} 640 680 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 680 0 0 {name=M9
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
C {devices/lab_pin.sym} 1060 650 0 1 {name=l33 sig_type=std_logic lab=sw_n}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l34 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1060 710 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 680 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 680 0 0 {name=M10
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
C {devices/lab_pin.sym} 1480 650 0 1 {name=l37 sig_type=std_logic lab=sw_n}
C {devices/lab_pin.sym} 1440 680 0 0 {name=l38 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1480 710 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 680 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 680 0 0 {name=M11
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
C {devices/lab_pin.sym} 1900 650 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 680 0 0 {name=l42 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 1900 710 0 1 {name=l43 sig_type=std_logic lab=sw_p}
C {devices/lab_pin.sym} 1900 680 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {NAND of dn_p and on, about three times the NOR's
strength: sw_p carries the wider pfet switch,
and edges that keep pace with sw_n's keep the
halves' timing together over corners} 1940 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 680 0 0 {name=M12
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
C {devices/lab_pin.sym} 2320 650 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 680 0 0 {name=l46 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2320 710 0 1 {name=l47 sig_type=std_logic lab=sw_p}
C {devices/lab_pin.sym} 2320 680 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2720 680 0 0 {name=M13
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 650 0 1 {name=l49 sig_type=std_logic lab=sw_p}
C {devices/lab_pin.sym} 2700 680 0 0 {name=l50 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 2740 710 0 1 {name=l51 sig_type=std_logic lab=nand_m}
C {devices/lab_pin.sym} 2740 680 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3140 680 0 0 {name=M14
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 650 0 1 {name=l53 sig_type=std_logic lab=nand_m}
C {devices/lab_pin.sym} 3120 680 0 0 {name=l54 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 3160 710 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3160 680 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3560 680 0 0 {name=C1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3560 650 0 0 {name=l57 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 3560 710 0 0 {name=l58 sig_type=std_logic lab=sw_n}
T {Kick compensation: the sink device's channel forms
from gn when its switch closes, which pulled vbn down
by over 20 mV and the sink's pulsed current 20% under
its DC current. sw_n rises at the same time and
returns that charge through C1 (about 5 fF)} 3620 600 0 0 0.2 0.2 {}
T {A leg that its trim bit leaves off holds both switches open while its current devices stay biased,
so the bias lines see the same load at every code.} 0 760 0 0 0.2 0.2 {}
