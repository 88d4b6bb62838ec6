v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=nbias dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=ref_gate dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {nbias} -55 -26 0 0 0.2 0.2 {}
T {ref_gate} 55 -26 0 1 0.2 0.2 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
T {vss} -55 14 0 0 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
T {------------------------------------------------------------
pump_reference.sym   PTAT reference current for the charge pump
------------------------------------------------------------} -60 -120 0 0 0.15 0.15 {hide=true}
