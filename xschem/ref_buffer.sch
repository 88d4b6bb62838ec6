v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ref_buffer.sch      Reference squaring inverter chain
----------------------------------------------------------------} -400 -560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
T {Input inverter} -150 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {small input load on the 50 ohm source} -120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Output inverter} -150 150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M3
L=0.15
W=6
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
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {sharp edges into three clock loads} -120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 230 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 260 0 0 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 290 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Estimated wire loads} -150 410 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 520 0 0 {name=Cw_mid
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 490 0 0 {name=l17 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 550 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 520 0 0 {name=Cw_out
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 490 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 550 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Cw capacitors are estimated wire loads} -150 580 0 0 0.25 0.25 {}
