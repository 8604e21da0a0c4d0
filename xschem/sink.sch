v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* sink.sch            self-cascode column sink with enable
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {enable} 240 -530 0 0 0.3 0.3 {}
T {EN inverter} 340 -370 0 0 0.2 0.2 {}
T {EN inverter} 340 -210 0 0 0.2 0.2 {}
T {gate clamp while disabled} 700 -290 0 0 0.2 0.2 {}
T {1/0.15 lvt enable switch:
passes IBIAS at ss_cold} 1100 -580 0 0 0.2 0.2 {}
T {4/0.5 reference, saturated half of
the self-cascode; two fingers,
interleaved with the output} 1040 -385 0 0 0.2 0.2 {}
T {1/2 reference, triode half: m = 16} 1040 -145 0 0 0.2 0.2 {}
T {8/0.5 bus floor: with no pixel selected it holds
the bus near 0.15 V, not VSS, so idle selects
leak little} 1620 -660 0 0 0.2 0.2 {}
T {Off with the gates: a disabled sink leaves the bus
floating, which idle pixels do not follow} 1620 -600 0 0 0.2 0.2 {}
T {4/0.5 output, saturated half; two fingers} 1620 -410 0 0 0.2 0.2 {}
T {1/2 output, triode half} 1620 -170 0 0 0.2 0.2 {}
N 220 -440 220 -390 {lab=VDDA}
N 220 -440 250 -440 {lab=VDDA}
N 220 -170 220 0 {lab=VSS}
N 220 -360 250 -360 {lab=VDDA}
N 220 -200 250 -200 {lab=VSS}
N 220 -330 220 -280 {lab=EN_N}
N 220 -280 220 -230 {lab=EN_N}
N 140 -560 140 -360 {lab=EN}
N 140 -360 180 -360 {lab=EN}
N 140 -360 140 -200 {lab=EN}
N 140 -200 180 -200 {lab=EN}
N 220 -280 320 -280 {lab=EN_N}
N 320 -280 540 -280 {lab=EN_N}
N 580 -250 580 0 {lab=VSS}
N 580 -280 610 -280 {lab=VSS}
N 0 -680 980 -680 {lab=IBIAS}
N 980 -680 980 -590 {lab=IBIAS}
N 0 -560 140 -560 {lab=EN}
N 140 -560 940 -560 {lab=EN}
N 980 -560 1010 -560 {lab=VSS}
N 980 -530 980 -480 {lab=GATE}
N 980 -480 980 -430 {lab=GATE}
N 980 -370 980 -200 {lab=REFERENCE_MIDDLE}
N 980 -200 980 -190 {lab=REFERENCE_MIDDLE}
N 980 -130 980 0 {lab=VSS}
N 950 -400 980 -400 {lab=VSS}
N 950 -160 980 -160 {lab=VSS}
N 580 -480 580 -310 {lab=GATE}
N 580 -480 980 -480 {lab=GATE}
N 980 -480 1240 -480 {lab=GATE}
N 1240 -480 1340 -480 {lab=GATE}
N 1020 -400 1340 -400 {lab=GATE}
N 1020 -160 1340 -160 {lab=GATE}
N 1340 -600 1340 -480 {lab=GATE}
N 1340 -480 1340 -400 {lab=GATE}
N 1340 -400 1340 -160 {lab=GATE}
N 1500 -800 1500 -630 {lab=VDDA}
N 1500 -570 1500 -500 {lab=BUS}
N 1500 -500 1500 -430 {lab=BUS}
N 1500 -370 1500 -200 {lab=OUTPUT_MIDDLE}
N 1500 -200 1500 -190 {lab=OUTPUT_MIDDLE}
N 1500 -130 1500 0 {lab=VSS}
N 1340 -600 1460 -600 {lab=GATE}
N 1500 -600 1530 -600 {lab=VSS}
N 1340 -400 1460 -400 {lab=GATE}
N 1500 -400 1530 -400 {lab=VSS}
N 1340 -160 1460 -160 {lab=GATE}
N 1500 -160 1530 -160 {lab=VSS}
N 1500 -500 2100 -500 {lab=BUS}
N 0 -800 1500 -800 {lab=VDDA}
N 0 0 220 0 {lab=VSS}
N 220 0 580 0 {lab=VSS}
N 580 0 980 0 {lab=VSS}
N 980 0 1500 0 {lab=VSS}
C {iopin.sym} 2100 -500 0 0 {name=p1 lab=BUS}
C {iopin.sym} 0 -680 0 1 {name=p2 lab=IBIAS}
C {ipin.sym} 0 -560 0 0 {name=p3 lab=EN}
C {iopin.sym} 0 -800 0 1 {name=p4 lab=VDDA}
C {iopin.sym} 0 0 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -560 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 1 {name=M2
L=0.5
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 1 {name=M3
L=2
W=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -400 0 0 {name=M4
L=0.5
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -160 0 0 {name=M5
L=2
W=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 -280 0 0 {name=M6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -360 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -600 0 0 {name=M9
L=0.5
W=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 250 -440 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 250 -360 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 250 -200 0 1 {name=l3 lab=VSS}
C {lab_wire.sym} 320 -280 0 0 {name=l4 lab=EN_N}
C {lab_pin.sym} 610 -280 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1010 -560 0 1 {name=l6 lab=VSS}
C {lab_wire.sym} 980 -200 1 0 {name=l7 lab=REFERENCE_MIDDLE}
C {lab_pin.sym} 950 -400 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 950 -160 0 0 {name=l9 lab=VSS}
C {lab_wire.sym} 1240 -480 0 0 {name=l10 lab=GATE}
C {lab_wire.sym} 1500 -200 1 0 {name=l11 lab=OUTPUT_MIDDLE}
C {lab_pin.sym} 1530 -600 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1530 -400 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1530 -160 0 1 {name=l14 lab=VSS}
