v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* sink.sch            self-cascode column sink with enable
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 -400 0 0 {name=p1 lab=BUS}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=IBIAS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 0 {name=l_M1_D lab=IBIAS}
C {lab_pin.sym} -20 -400 0 1 {name=l_M1_G lab=EN}
C {lab_pin.sym} 20 -370 0 0 {name=l_M1_S lab=GATE}
C {lab_pin.sym} 20 -400 0 0 {name=l_M1_B lab=VSS}
T {1/0.15 lvt enable switch: passes IBIAS at ss_cold} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M2
L=0.5
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 0 {name=l_M2_D lab=GATE}
C {lab_pin.sym} -20 -250 0 1 {name=l_M2_G lab=GATE}
C {lab_pin.sym} 20 -220 0 0 {name=l_M2_S lab=REFERENCE_MIDDLE}
C {lab_pin.sym} 20 -250 0 0 {name=l_M2_B lab=VSS}
T {4/0.5 reference, saturated half of the self-cascode; two fingers, interleaved with the output} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3
L=2
W=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l_M3_D lab=REFERENCE_MIDDLE}
C {lab_pin.sym} -20 -100 0 1 {name=l_M3_G lab=GATE}
C {lab_pin.sym} 20 -70 0 0 {name=l_M3_S lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l_M3_B lab=VSS}
T {1/2 reference, triode half: m = 16} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=M4
L=0.5
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -280 0 0 {name=l_M4_D lab=BUS}
C {lab_pin.sym} 480 -250 0 1 {name=l_M4_G lab=GATE}
C {lab_pin.sym} 520 -220 0 0 {name=l_M4_S lab=OUTPUT_MIDDLE}
C {lab_pin.sym} 520 -250 0 0 {name=l_M4_B lab=VSS}
T {4/0.5 output, saturated half; two fingers} 560 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M5
L=2
W=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 0 {name=l_M5_D lab=OUTPUT_MIDDLE}
C {lab_pin.sym} 480 -100 0 1 {name=l_M5_G lab=GATE}
C {lab_pin.sym} 520 -70 0 0 {name=l_M5_S lab=VSS}
C {lab_pin.sym} 520 -100 0 0 {name=l_M5_B lab=VSS}
T {1/2 output, triode half} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -430 0 0 {name=l_M6_D lab=GATE}
C {lab_pin.sym} 480 -400 0 1 {name=l_M6_G lab=EN_N}
C {lab_pin.sym} 520 -370 0 0 {name=l_M6_S lab=VSS}
C {lab_pin.sym} 520 -400 0 0 {name=l_M6_B lab=VSS}
T {gate clamp while disabled} 560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=M7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -280 0 0 {name=l_M7_D lab=EN_N}
C {lab_pin.sym} 980 -250 0 1 {name=l_M7_G lab=EN}
C {lab_pin.sym} 1020 -220 0 0 {name=l_M7_S lab=VSS}
C {lab_pin.sym} 1020 -250 0 0 {name=l_M7_B lab=VSS}
T {EN inverter} 1060 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -430 0 0 {name=l_M8_S lab=VDDA}
C {lab_pin.sym} 980 -400 0 1 {name=l_M8_G lab=EN}
C {lab_pin.sym} 1020 -370 0 0 {name=l_M8_D lab=EN_N}
C {lab_pin.sym} 1020 -400 0 0 {name=l_M8_B lab=VDDA}
T {EN inverter} 1060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M9
L=0.5
W=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 0 {name=l_M9_D lab=VDDA}
C {lab_pin.sym} 980 -100 0 1 {name=l_M9_G lab=GATE}
C {lab_pin.sym} 1020 -70 0 0 {name=l_M9_S lab=BUS}
C {lab_pin.sym} 1020 -100 0 0 {name=l_M9_B lab=VSS}
T {8/0.5 bus floor: with no pixel selected it holds the bus near 0.15 V, not VSS, so idle selects leak little} 1060 -120 0 0 0.2 0.2 {}
T {Off with the gates: a disabled sink leaves the bus floating, which idle pixels do not follow} 1060 -100 0 0 0.2 0.2 {}
