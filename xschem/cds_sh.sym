v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=BUS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SHS dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SHS_N dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SHR dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SHR_N dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VS dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VR dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDDA dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -30 -90 0 0 0.3 0.3 {}
T {@name} 40 -130 0 0 0.2 0.2 {}
T {BUS} -75 -88 0 0 0.2 0.2 {}
T {SHS} -75 -48 0 0 0.2 0.2 {}
T {SHS_N} -75 -28 0 0 0.2 0.2 {}
T {SHR} -75 12 0 0 0.2 0.2 {}
T {SHR_N} -75 32 0 0 0.2 0.2 {}
T {VS} 55 -48 0 0 0.2 0.2 {}
T {VR} 55 32 0 0 0.2 0.2 {}
T {VDDA} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
