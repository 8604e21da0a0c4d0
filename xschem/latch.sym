v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* latch.sym           StrongARM latch symbol
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
T {INP} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
L 4 -80 -20 -60 -20 {}
T {INN} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
L 4 -80 0 -60 0 {}
T {CLK} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
L 4 60 -40 80 -40 {}
T {Q} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=out}
L 4 60 -20 80 -20 {}
T {QB} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=QB dir=out}
L 4 0 -80 0 -60 {}
T {VDDA} -15 -56 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
L 4 0 60 0 80 {}
T {VSS} -12 40 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -85 0 0 0.3 0.3 {}
T {@name} 65 45 0 0 0.2 0.2 {}
