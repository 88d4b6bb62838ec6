v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
B 5 77.5 -82.5 82.5 -77.5 {name=outp dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=outn dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=tail dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vctrl dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vvar dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vgate dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=band0 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=band1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=band2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {outp} 55 -84 0 1 0.2 0.2 {}
T {outn} 55 -64 0 1 0.2 0.2 {}
T {tail} 55 -44 0 1 0.2 0.2 {}
T {vctrl} -55 -84 0 0 0.2 0.2 {}
T {vvar} -55 -64 0 0 0.2 0.2 {}
T {vgate} -55 -44 0 0 0.2 0.2 {}
T {band0} -55 -24 0 0 0.2 0.2 {}
T {band1} -55 -4 0 0 0.2 0.2 {}
T {band2} -55 16 0 0 0.2 0.2 {}
T {vdd} -55 36 0 0 0.2 0.2 {}
T {vss} -55 56 0 0 0.2 0.2 {}
T {@symname} 0 -120 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
T {----------------------------------------------------------------
vco_core.sym   Capacitive-feedback LC oscillator core
----------------------------------------------------------------} -60 130 0 0 0.12 0.12 {hide=true}
