v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
cml_buffer.sch      CML output buffer with AC-coupled input
----------------------------------------------------------------} -400 -560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
T {Input coupling from the tank} -150 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gate_p}
T {under 40 fF of tank load per side} -120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=gate_n}
C {sky130_fd_pr/res_xhigh_po.sym} 600 0 0 0 {name=R1
W=0.35
L=9
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {high-pass corner near 30 MHz} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 900 0 0 0 {name=R2
W=0.35
L=9
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l8 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 900 30 0 0 {name=l9 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 0 0 0 {name=R3
W=0.35
L=7
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {gate level near 1.1 V keeps the pair saturated} 1080 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 0 0 0 {name=R4
W=0.35
L=11
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l14 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l17 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 0 290 0 0 {name=l18 sig_type=std_logic lab=vss}
T {holds the gate level against common-mode feedthrough} -120 310 0 0 0.2 0.2 {}
T {Output stage} -150 410 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M1
L=0.15
W=30
nf=6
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l19 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l20 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 550 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 520 0 1 {name=l22 sig_type=std_logic lab=vss}
T {switches fully with 0.3 V per side at the gate} -120 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M2
L=0.15
W=30
nf=6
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
C {devices/lab_pin.sym} 320 490 0 1 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 520 0 0 {name=l24 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 550 0 1 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 520 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 520 0 0 {name=R5
W=2.85
L=1.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 550 0 0 {name=l28 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 520 0 0 {name=l29 sig_type=std_logic lab=vss}
T {about 150 ohm, pole above 4 GHz with the 150 fF load} 480 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 520 0 0 {name=R6
W=2.85
L=1.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 550 0 0 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 520 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M3
L=0.5
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=80
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l36 sig_type=std_logic lab=vss}
T {4 mA from nbias} 1080 570 0 0 0.2 0.2 {}
T {Estimated wire loads} -150 670 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 780 0 0 {name=Cw_outp
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 750 0 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 810 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 780 0 0 {name=Cw_outn
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 750 0 0 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 810 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 780 0 0 {name=Cw_tail
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 750 0 0 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 810 0 0 {name=l42 sig_type=std_logic lab=vss}
T {Cw capacitors are estimated wire loads} -150 840 0 0 0.25 0.25 {}
