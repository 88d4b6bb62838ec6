v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------
* tspc_div2.sym       TSPC divide-by-2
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
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=outb dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 -20 -60 -20 {}
T {clk} -55 -26 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {out} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {outb} 55 -6 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
