v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -100 80 -100 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=up dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=up_b dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=dn dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=dn_b dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim0 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=trim1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=trim2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=nbias dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=out dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
T {up} -55 -106 0 0 0.2 0.2 {}
T {up_b} -55 -86 0 0 0.2 0.2 {}
T {dn} -55 -66 0 0 0.2 0.2 {}
T {dn_b} -55 -46 0 0 0.2 0.2 {}
T {en} -55 -26 0 0 0.2 0.2 {}
T {trim0} -55 -6 0 0 0.2 0.2 {}
T {trim1} -55 14 0 0 0.2 0.2 {}
T {trim2} -55 34 0 0 0.2 0.2 {}
T {nbias} -55 54 0 0 0.2 0.2 {}
T {out} 55 -106 0 1 0.2 0.2 {}
T {vdd} -55 74 0 0 0.2 0.2 {}
T {vss} -55 94 0 0 0.2 0.2 {}
T {@symname} 0 -140 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
T {------------------------------------------------------------
charge_pump.sym   Cascoded charge pump
------------------------------------------------------------} -60 -200 0 0 0.15 0.15 {hide=true}
