v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* preamp.sym          comparator preamplifier symbol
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
L 4 60 -40 80 -40 {}
T {OUTP} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUTP dir=out}
L 4 60 -20 80 -20 {}
T {OUTN} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTN dir=out}
L 4 -80 0 -60 0 {}
T {IBIAS} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBIAS dir=inout}
L 4 -80 20 -60 20 {}
T {EN} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
L 4 0 -80 0 -60 {}
T {VDDA} -15 -56 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
L 4 0 60 0 80 {}
T {VSS} -12 40 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -85 0 0 0.3 0.3 {}
T {@name} 65 45 0 0 0.2 0.2 {}
