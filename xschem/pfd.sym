v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------
* pfd.sym             Tri-state phase-frequency detector
* ----------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 50 60 50 {}
L 4 -60 -70 -60 50 {}
L 4 60 -70 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ref dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=fb dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=en dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=up dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=up_b dir=out}
B 5 77.5 7.5 82.5 12.5 {name=dn dir=out}
B 5 77.5 27.5 82.5 32.5 {name=dn_b dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {ref} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {fb} -55 -16 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
T {en} -55 -46 0 0 0.2 0.2 {}
L 4 60 -30 80 -30 {}
T {up} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {up_b} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {dn} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {dn_b} 55 24 0 1 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
