v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tspc_div2.sch       TSPC divide-by-2 with buffered outputs
----------------------------------------------------------------} -400 -560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {Precharge stage, transparent while clk is low} -150 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {twice the nfet, in series with M2} -120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum, only resets a} 480 50 0 0 0.2 0.2 {}
T {Evaluate stage} -150 150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M4
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 20 290 0 1 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 260 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharges b within the low phase at ss} -120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M5
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 320 230 0 1 {name=l17 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 280 260 0 0 {name=l18 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 290 0 1 {name=l19 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 320 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {series pair discharges b within half a 1 GHz cycle at ss} 180 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M6
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Output stage, holds while clk is low} -150 410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 550 0 1 {name=l25 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 490 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {drives the feedback and the output inverter} -120 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M8
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 320 490 0 1 {name=l29 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 280 520 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 550 0 1 {name=l31 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 320 520 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M9
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 620 490 0 1 {name=l33 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 580 520 0 0 {name=l34 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 620 550 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 520 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Output drivers} -150 670 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M10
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
C {devices/lab_pin.sym} 20 810 0 1 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 780 0 0 {name=l38 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 20 750 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {sharp edge into a PFD clock pin, a flop and a divider} -120 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M11
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 320 750 0 1 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 780 0 0 {name=l42 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 320 810 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 780 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=M12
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
C {devices/lab_pin.sym} 620 810 0 1 {name=l45 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 580 780 0 0 {name=l46 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 750 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 780 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {same drive as out for balanced loading} 480 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M13
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 920 750 0 1 {name=l49 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 880 780 0 0 {name=l50 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 810 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 780 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Estimated wire loads} -150 930 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1040 0 0 {name=Cw_a
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l53 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1040 0 0 {name=Cw_b
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1010 0 0 {name=l55 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1040 0 0 {name=Cw_state
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l57 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 1040 0 0 {name=Cw_out
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1040 0 0 {name=Cw_outb
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1010 0 0 {name=l61 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l62 sig_type=std_logic lab=vss}
T {Cw capacitors are estimated wire loads} -150 1100 0 0 0.25 0.25 {}
