v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 60 -90 80 -90 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=bias_en dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vco_en dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=fast dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=band0 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=band1 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=band2 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=nbias dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=tail dir=inout}
B 5 77.5 -92.5 82.5 -87.5 {name=vgate dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=vvar dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=vmid dir=out}
B 5 -82.5 67.5 -77.5 72.5 {name=vdd dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=vss dir=inout}
T {bias_en} -55 -94 0 0 0.2 0.2 {}
T {vco_en} -55 -74 0 0 0.2 0.2 {}
T {fast} -55 -54 0 0 0.2 0.2 {}
T {band0} -55 -34 0 0 0.2 0.2 {}
T {band1} -55 -14 0 0 0.2 0.2 {}
T {band2} -55 6 0 0 0.2 0.2 {}
T {nbias} -55 26 0 0 0.2 0.2 {}
T {tail} -55 46 0 0 0.2 0.2 {}
T {vdd} -55 66 0 0 0.2 0.2 {}
T {vss} -55 86 0 0 0.2 0.2 {}
T {vgate} 55 -94 0 1 0.2 0.2 {}
T {vvar} 55 -74 0 1 0.2 0.2 {}
T {vmid} 55 -54 0 1 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
T {----------------------------------------------------------------
vco_bias.sym   Oscillator tail and filtered references
----------------------------------------------------------------} -60 140 0 0 0.12 0.12 {hide=true}
