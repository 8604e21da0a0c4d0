v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* pixel.sch           global-shutter pixel with one-bit reset store
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 -400 0 0 {name=p1 lab=PD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=BUS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=DEC}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=SEL}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=WR}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=FR_N}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=RST_N}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=SH_N}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 0 {name=l_M1_S lab=VDDA}
C {lab_pin.sym} -20 -400 0 1 {name=l_M1_G lab=RST_N}
C {lab_pin.sym} 20 -370 0 0 {name=l_M1_D lab=N12}
C {lab_pin.sym} 20 -400 0 0 {name=l_M1_B lab=VDDA}
T {0.42/0.15 thin oxide on purpose: its leakage holds N12 at VDDA} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=M2
L=1
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 0 {name=l_M2_S lab=N12}
C {lab_pin.sym} -20 -250 0 1 {name=l_M2_G lab=QB}
C {lab_pin.sym} 20 -220 0 0 {name=l_M2_D lab=PD}
C {lab_pin.sym} 20 -250 0 0 {name=l_M2_B lab=VDDA}
T {0.42/1 thick oxide: 27 fA off at ff_hot; longer adds release pedestal} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M3
L=1
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l_M3_S lab=PD}
C {lab_pin.sym} -20 -100 0 1 {name=l_M3_G lab=SH_N}
C {lab_pin.sym} 20 -70 0 0 {name=l_M3_D lab=FD}
C {lab_pin.sym} 20 -100 0 0 {name=l_M3_B lab=VDDA}
T {0.42/1 thick oxide: holds FD within 0.1 mV over 32 us at ff_hot; L=0.5 drifted 3.9 mV} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 50 0 0 {name=M4
L=2
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 20 0 0 {name=l_M4_S lab=VDDA}
C {lab_pin.sym} -20 50 0 1 {name=l_M4_G lab=FR_N}
C {lab_pin.sym} 20 80 0 0 {name=l_M4_D lab=FD}
C {lab_pin.sym} 20 50 0 0 {name=l_M4_B lab=VDDA}
T {0.42/2 thick oxide: FD reset, few fA off; L=0.5 leaked 0.8 pA at ff_hot} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -400 0 0 {name=M5
L=0.7
W=1.4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 -430 0 0 {name=l_M5_D lab=VDDA}
C {lab_pin.sym} 480 -400 0 1 {name=l_M5_G lab=FD}
C {lab_pin.sym} 520 -370 0 0 {name=l_M5_S lab=FOLLOWER}
C {lab_pin.sym} 520 -400 0 0 {name=l_M5_B lab=VSS}
T {1.4/0.7 lvt follower: W*L 1 um2 for matching; W/L 2 keeps the bus top below SEL - Vgs6} 560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -250 0 0 {name=M6
L=0.15
W=16
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 -280 0 0 {name=l_M6_D lab=FOLLOWER}
C {lab_pin.sym} 480 -250 0 1 {name=l_M6_G lab=SEL}
C {lab_pin.sym} 520 -220 0 0 {name=l_M6_S lab=BUS}
C {lab_pin.sym} 520 -250 0 0 {name=l_M6_B lab=VSS}
T {16/0.15 lvt select, 4 fingers, W/L 107: W/L 53 compressed the top 50 mV at ss_cold} 560 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M7
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -430 0 0 {name=l_M7_D lab=QB}
C {lab_pin.sym} 980 -400 0 1 {name=l_M7_G lab=Q}
C {lab_pin.sym} 1020 -370 0 0 {name=l_M7_S lab=VSS}
C {lab_pin.sym} 1020 -400 0 0 {name=l_M7_B lab=VSS}
T {0.84/0.15 strong pull-down: low trip, so M11 writes a 1} 1060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -250 0 0 {name=M8
L=8
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 -280 0 0 {name=l_M8_S lab=VDDA}
C {lab_pin.sym} 980 -250 0 1 {name=l_M8_G lab=Q}
C {lab_pin.sym} 1020 -220 0 0 {name=l_M8_D lab=QB}
C {lab_pin.sym} 1020 -250 0 0 {name=l_M8_B lab=VDDA}
T {0.42/8 thick oxide, weak: QB rises slowly at release, smaller pedestal} 1060 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M9
L=2
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 0 {name=l_M9_D lab=Q}
C {lab_pin.sym} 980 -100 0 1 {name=l_M9_G lab=QB}
C {lab_pin.sym} 1020 -70 0 0 {name=l_M9_S lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l_M9_B lab=VSS}
T {0.42/2 weak feedback} 1060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 50 0 0 {name=M10
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 20 0 0 {name=l_M10_S lab=VDDA}
C {lab_pin.sym} 980 50 0 1 {name=l_M10_G lab=QB}
C {lab_pin.sym} 1020 80 0 0 {name=l_M10_D lab=Q}
C {lab_pin.sym} 1020 50 0 0 {name=l_M10_B lab=VDDA}
T {0.42/4 weak feedback: M11 writes a 0 over it} 1060 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l_M11_D lab=DEC}
C {lab_pin.sym} 980 200 0 1 {name=l_M11_G lab=WR}
C {lab_pin.sym} 1020 230 0 0 {name=l_M11_S lab=Q}
C {lab_pin.sym} 1020 200 0 0 {name=l_M11_B lab=VSS}
T {0.42/0.15 lvt write: passes a 1 above the trip at sf_cold} 1060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=CFD model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l_CFD_T lab=FD}
C {lab_pin.sym} 500 -70 0 0 {name=l_CFD_B lab=VSS}
T {2.2 x 2.2 um MIM over the pixel: holds FD against switch and follower charge} 540 -110 0 0 0.2 0.2 {}
