v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pump_reference.sch   PTAT reference current for the charge pump
------------------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -900 0 0 {name=p1 lab=nbias}
C {devices/opin.sym} 0 -870 0 0 {name=p2 lab=ref_gate}
C {devices/iopin.sym} 0 -840 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -810 0 0 {name=p4 lab=vss}
T {The amplifier sets ref_gate so that eight pump units, four into Q1 and four through R1 into Q2, carry equal currents
with their drains at one level. R1 then carries the difference of the two base-emitter voltages, VT ln 80, and a pump unit
(W=8 L=1 behind its switch, drain near 0.9 V) copies a quarter of that current. R1 has the loop filter R1's type and width,
so the unit current times the filter R1 is proportional to absolute temperature. It is 39.2 mV at tt and 27 C, rises 1.73 times
from -40 to 125 C, and stays within 0.5% over tt, ss and ff and within 0.4% over vdd 1.71 to 1.89 V.
Both branch nodes sit between 0.63 V (125 C) and 0.87 V (-40 C), so the pair needs a low threshold.} 120 -900 0 0 0.2 0.2 {}
T {Core: eight pump units into the pnp pair} 0 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M1
L=0.15
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l3 sig_type=std_logic lab=switch_a}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {always-on switches, as in the pump's legs} 280 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -380 0 0 {name=M2
L=1
W=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l5 sig_type=std_logic lab=switch_a}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l6 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l7 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {four pump units into Q1} 280 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=M3
L=0.15
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l11 sig_type=std_logic lab=switch_b}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {as M1} 1380 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -380 0 0 {name=M4
L=1
W=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l13 sig_type=std_logic lab=switch_b}
C {devices/lab_pin.sym} 1280 -380 0 0 {name=l14 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l15 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {four pump units into R1 and Q2} 1380 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 -220 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l17 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l19 sig_type=std_logic lab=vss}
T {one unit at the centre of a 9 x 9 array} 280 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 -240 0 0 {name=R1
W=1.41
L=4.16
model=res_xhigh_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l20 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l21 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 1300 -240 0 0 {name=l22 sig_type=std_logic lab=vss}
T {two in parallel at the filter R1's width, length sets 39.2 mV at tt} 1350 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1300 -100 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=80
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l23 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l25 sig_type=std_logic lab=vss}
T {the 80 units around Q1, dVBE of 116 mV at 27 C} 1380 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2400 -380 0 0 {name=D1
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -410 0 1 {name=l26 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 2400 -350 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/diode.sym} 2600 -380 0 0 {name=D2
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 -410 0 1 {name=l28 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 2600 -350 0 1 {name=l29 sig_type=std_logic lab=vss}
T {Both ends of R1 are held within a diode drop of vss. Without them an operating point from zero
can land tens of volts below vss, where the poly resistor model's resistance turns negative.
Both are reverse-biased in operation and leak 30 pA at 125 C.} 2360 -480 0 0 0.2 0.2 {}
T {Amplifier} 0 60 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 180 0 0 {name=M5
L=1
W=10
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 150 0 1 {name=l30 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 180 180 0 0 {name=l31 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 220 210 0 1 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 180 0 1 {name=l33 sig_type=std_logic lab=vss}
T {low threshold keeps the tail above 0.17 V at 125 C, wide for gm and noise} 280 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 180 0 0 {name=M6
L=1
W=10
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l34 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l35 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l36 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l37 sig_type=std_logic lab=vss}
T {as M5} 1380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 180 0 0 {name=M7
L=0.5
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
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l38 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l39 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2420 210 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l41 sig_type=std_logic lab=vss}
T {four fifths of the nbias diode, 35 uA at tt} 2480 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=M8
L=1
W=16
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
C {devices/lab_pin.sym} 220 310 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 340 0 0 {name=l43 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 220 370 0 1 {name=l44 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 220 340 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {the pump unit's current density, so mirror sits at ref_gate's level} 280 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 340 0 0 {name=M9
L=1
W=16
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
C {devices/lab_pin.sym} 1320 310 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l47 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l48 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 1320 340 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {as M8} 1380 320 0 0 0.2 0.2 {}
T {Start-up} 0 520 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=M10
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
spiceprefix=X
}
C {devices/lab_pin.sym} 220 610 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 640 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 670 0 1 {name=l52 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 220 640 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {long pull-up of about 1.4 uA, the only standing start-up current} 280 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 640 0 0 {name=M11
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l54 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l55 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l57 sig_type=std_logic lab=vss}
T {outpulls M10 once Q1 conducts} 1380 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 640 0 0 {name=M12
L=1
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
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 610 0 1 {name=l58 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 2380 640 0 0 {name=l59 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 640 0 1 {name=l61 sig_type=std_logic lab=vss}
T {pulls ref_gate down while the core is off} 2480 620 0 0 0.2 0.2 {}
T {Filter} 0 820 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 940 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 910 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 970 0 1 {name=l63 sig_type=std_logic lab=ref_gate}
T {dominant pole of the reference loop, which crosses 26 to 42 MHz with 57 degrees or more} 230 920 0 0 0.2 0.2 {}
T {Wire loads, estimated} 1300 820 0 0 0.35 0.35 {}
C {devices/capa.sym} 1300 940 0 0 {name=Cw1
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l64 sig_type=std_logic lab=ref_gate}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l65 sig_type=std_logic lab=vss}
T {ref_gate to the pump's masters} 1330 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1100 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l66 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1100 0 0 {name=Cw3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1070 0 1 {name=l68 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1600 1130 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1900 1100 0 0 {name=Cw4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 1070 0 1 {name=l70 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 1900 1130 0 1 {name=l71 sig_type=std_logic lab=vss}
T {branch nodes to the pnp array} 1930 1080 0 0 0.2 0.2 {}
