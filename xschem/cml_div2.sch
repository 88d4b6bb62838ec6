v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
cml_div2.sch        CML master-slave divide-by-2
----------------------------------------------------------------} -400 -560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=clkp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=clkn}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
T {Master latch} -150 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rmp
W=1
L=3.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 0.45 V swing per side at 400 uA} -120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rmn
W=1
L=3.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mm1
L=0.15
W=5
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=m_track}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {track gain with margin at 4.6 GHz, ss} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mm2
L=0.15
W=5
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l11 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=m_track}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mm3
L=0.15
W=8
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=m_hold}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {stronger than the track pair, so the divider leaves its balanced start at ff, 125 C} 1080 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mm4
L=0.15
W=8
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l19 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=m_hold}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mm5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=m_track}
C {devices/lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=m_tail}
C {devices/lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=vss}
T {steers the whole tail with the coupled clock swing} -120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=Mm6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 230 0 1 {name=l27 sig_type=std_logic lab=m_hold}
C {devices/lab_pin.sym} 280 260 0 0 {name=l28 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 320 290 0 1 {name=l29 sig_type=std_logic lab=m_tail}
C {devices/lab_pin.sym} 320 260 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=Mm7
L=0.5
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 sig_type=std_logic lab=m_tail}
C {devices/lab_pin.sym} 580 260 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 290 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 260 0 1 {name=l34 sig_type=std_logic lab=vss}
T {400 uA mirrored from nbias} 480 310 0 0 0.2 0.2 {}
T {Slave latch} -150 410 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=Rsp
W=1
L=3.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 550 0 0 {name=l36 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 520 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 520 0 0 {name=Rsn
W=1
L=3.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 490 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 550 0 0 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 520 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=Ms1
L=0.15
W=5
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
C {devices/lab_pin.sym} 620 490 0 1 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 520 0 0 {name=l42 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 620 550 0 1 {name=l43 sig_type=std_logic lab=s_track}
C {devices/lab_pin.sym} 620 520 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=Ms2
L=0.15
W=5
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
C {devices/lab_pin.sym} 920 490 0 1 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 520 0 0 {name=l46 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 920 550 0 1 {name=l47 sig_type=std_logic lab=s_track}
C {devices/lab_pin.sym} 920 520 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=Ms3
L=0.15
W=8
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
C {devices/lab_pin.sym} 1220 490 0 1 {name=l49 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l50 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l51 sig_type=std_logic lab=s_hold}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=Ms4
L=0.15
W=8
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
C {devices/lab_pin.sym} 1520 490 0 1 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l54 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l55 sig_type=std_logic lab=s_hold}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Ms5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l57 sig_type=std_logic lab=s_track}
C {devices/lab_pin.sym} -20 780 0 0 {name=l58 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 20 810 0 1 {name=l59 sig_type=std_logic lab=s_tail}
C {devices/lab_pin.sym} 20 780 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=Ms6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 750 0 1 {name=l61 sig_type=std_logic lab=s_hold}
C {devices/lab_pin.sym} 280 780 0 0 {name=l62 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 320 810 0 1 {name=l63 sig_type=std_logic lab=s_tail}
C {devices/lab_pin.sym} 320 780 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=Ms7
L=0.5
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 750 0 1 {name=l65 sig_type=std_logic lab=s_tail}
C {devices/lab_pin.sym} 580 780 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 810 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 780 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Estimated wire loads} -150 930 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1040 0 0 {name=Cw_mp
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l69 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1040 0 0 {name=Cw_mn
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1010 0 0 {name=l71 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1040 0 0 {name=Cw_outp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 1040 0 0 {name=Cw_outn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l75 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l76 sig_type=std_logic lab=vss}
T {Cw capacitors are estimated wire loads} -150 1100 0 0 0.25 0.25 {}
