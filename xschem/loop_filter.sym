v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 60 -30 80 -30 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vctrl dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vmid dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=preset dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
T {vctrl} 55 -36 0 1 0.2 0.2 {}
T {vmid} -55 -36 0 0 0.2 0.2 {}
T {preset} -55 -16 0 0 0.2 0.2 {}
T {vdd} -55 4 0 0 0.2 0.2 {}
T {vss} -55 24 0 0 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
T {------------------------------------------------------------
loop_filter.sym   Passive loop filter with preset gate
------------------------------------------------------------} -60 -130 0 0 0.15 0.15 {hide=true}
