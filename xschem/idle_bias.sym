v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* idle_bias.sym       idle follower bias symbol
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
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SEL_LO dir=inout}
T {SEL_LO} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=BUS dir=inout}
T {BUS} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {VSS} -55 34 0 0 0.2 0.2 {}
T {@symname} -50 -45 0 0 0.3 0.3 {}
T {@name} -50 65 0 0 0.2 0.2 {}
