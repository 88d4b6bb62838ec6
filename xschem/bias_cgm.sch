v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias_cgm.sch   Constant-gm bias reference with start-up
----------------------------------------------------------------} -40 -520 0 0 0.25 0.25 {}
C {devices/ipin.sym} -40 -380 0 0 {name=p1 lab=en}
C {devices/opin.sym} 60 -380 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} 160 -380 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} 260 -380 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 360 -380 0 0 {name=p5 lab=vss}
T {Beta multiplier} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -180 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 60 -210 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -180 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {pbias diode of the contract} 110 -200 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 440 -180 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 460 -210 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Matches M3 so both branches carry the same current} 510 -200 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 440 40 0 0 {name=M1
L=0.5
W=5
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
C {devices/lab_pin.sym} 460 10 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 40 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 460 70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 40 0 1 {name=l12 sig_type=std_logic lab=vss}
T {nbias diode of the contract, 5 um per 50 uA} 510 20 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 40 40 0 0 {name=M2
L=0.5
W=5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 60 10 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 40 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 70 0 1 {name=l15 sig_type=std_logic lab=degeneration}
C {devices/lab_pin.sym} 60 40 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Four times M1, so gm of M1 is 1/R1} 110 20 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 60 220 0 0 {name=R1
W=1.41
L=6.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 190 0 1 {name=l17 sig_type=std_logic lab=degeneration}
C {devices/lab_pin.sym} 60 250 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 220 0 0 {name=l19 sig_type=std_logic lab=vss}
T {Length trimmed for 50 uA in M1 at tt} 100 200 0 0 0.16 0.16 {layer=4}
T {Enable} 840 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -180 0 0 {name=M5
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
C {devices/lab_pin.sym} 900 -150 0 1 {name=l20 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 860 -180 0 0 {name=l21 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -180 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {Local inverter for en_b} 950 -200 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 880 40 0 0 {name=M6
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
C {devices/lab_pin.sym} 900 10 0 1 {name=l24 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 860 40 0 0 {name=l25 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 900 70 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 40 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 40 0 0 {name=M7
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
C {devices/lab_pin.sym} 1260 10 0 1 {name=l28 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l29 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 40 0 1 {name=l31 sig_type=std_logic lab=vss}
T {Empties the nbias line and its mirror gates when disabled} 1310 20 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -180 0 0 {name=M8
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
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l32 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1260 -210 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -180 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {Holds both PMOS off when disabled} 1310 -200 0 0 0.16 0.16 {layer=4}
T {Start-up} 1640 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -180 0 0 {name=M9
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
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -150 0 1 {name=l36 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 1660 -180 0 0 {name=l37 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1700 -210 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -180 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {Long pull-up of a few uA, the only standing start-up current} 1750 -200 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1680 40 0 0 {name=M10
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 10 0 1 {name=l40 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 1660 40 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 40 0 1 {name=l43 sig_type=std_logic lab=vss}
T {Outpulls M9 once nbias nears its operating point} 1750 20 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2040 40 0 0 {name=M11
L=0.15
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
C {devices/lab_pin.sym} 2060 10 0 1 {name=l44 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 2020 40 0 0 {name=l45 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2060 70 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 40 0 1 {name=l47 sig_type=std_logic lab=vss}
T {Keeps the kick off while disabled} 2110 20 0 0 0.16 0.16 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -180 0 0 {name=M12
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2060 -210 0 1 {name=l48 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l49 sig_type=std_logic lab=startup}
C {devices/lab_pin.sym} 2060 -150 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 -180 0 1 {name=l51 sig_type=std_logic lab=vss}
T {Pulls pbias down so M4 charges a pF-scale nbias line fast} 2110 -200 0 0 0.16 0.16 {layer=4}
T {Wiring} 840 200 0 0 0.3 0.3 {}
C {devices/capa.sym} 880 320 0 0 {name=Cw1
m=1
value=50f
footprint=1206
device=\"ceramic capacitor\"}
C {devices/lab_pin.sym} 880 290 0 1 {name=l52 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 880 350 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 320 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device=\"ceramic capacitor\"}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l54 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1040 350 0 1 {name=l55 sig_type=std_logic lab=vss}
T {Estimated wire loads, nbias runs to every CML tail} 1120 300 0 0 0.16 0.16 {layer=4}
