v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
loop_filter.sch   Passive second-order loop filter with preset
------------------------------------------------------------} 0 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -700 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} 0 -670 0 0 {name=p2 lab=vmid}
C {devices/ipin.sym} 0 -640 0 0 {name=p3 lab=preset}
C {devices/iopin.sym} 0 -610 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -580 0 0 {name=p5 lab=vss}
T {Filter} 0 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 -380 0 0 {name=R1
W=1.41
L=2.8
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -410 0 1 {name=l6 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 200 -350 0 1 {name=l7 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l8 sig_type=std_logic lab=vss}
T {4.2 kohm, with C1 a zero near 1.04 MHz; same type and width as the pump reference resistor, so Icp x R1 holds over process} 230 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -250 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=29 spiceprefix=X}
C {devices/lab_pin.sym} 200 -280 0 1 {name=l9 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 200 -220 0 1 {name=l10 sig_type=std_logic lab=vss}
T {29 units, about 36.7 pF, 25 um units clear the MIM edge term} 230 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -250 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l11 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l12 sig_type=std_logic lab=vss}
T {varactors on vctrl give the rest of C2} 550 -270 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -250 0 0 {name=Cw1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -280 0 1 {name=l13 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l14 sig_type=std_logic lab=vss}
T {estimated wire load} 830 -270 0 0 0.2 0.2 {}
T {Preset gate} 0 -80 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 10 0 1 {name=l15 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 180 40 0 0 {name=l16 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 220 70 0 1 {name=l17 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 220 40 0 1 {name=l18 sig_type=std_logic lab=vss}
T {a few hundred ohm at vmid, slow corner} 280 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 40 0 0 {name=M2
L=0.15
W=20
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
C {devices/lab_pin.sym} 580 10 0 1 {name=l19 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 540 40 0 0 {name=l20 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 580 70 0 1 {name=l21 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 580 40 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {twice the nfet for hole mobility} 640 20 0 0 0.2 0.2 {}
T {The preset gate is placed on the C1 node rather than on vctrl, because charging C1 through R1
(142 ns) would stretch the precharge. vctrl follows through R1 within about 10 ns.} 0 110 0 0 0.2 0.2 {}
T {preset_b} 0 220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=M3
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
C {devices/lab_pin.sym} 220 310 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 340 0 0 {name=l24 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 220 370 0 1 {name=l25 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 220 340 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 340 0 0 {name=M4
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
C {devices/lab_pin.sym} 580 310 0 1 {name=l27 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 540 340 0 0 {name=l28 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 580 370 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 340 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 340 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 310 0 1 {name=l31 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 800 370 0 1 {name=l32 sig_type=std_logic lab=vss}
T {estimated wire load} 830 320 0 0 0.2 0.2 {}
