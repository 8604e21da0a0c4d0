v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* pixel.sch           global-shutter pixel with one-bit reset store
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {conditional reset} 80 -960 0 0 0.3 0.3 {}
T {0.42/0.15 thin oxide on purpose:
its leakage holds N12 at VDDA} 540 -900 0 0 0.2 0.2 {}
T {0.42/1 thick oxide: 27 fA off at
ff_hot; longer adds release pedestal} 540 -760 0 0 0.2 0.2 {}
T {0.42/1 thick oxide: holds FD within
0.1 mV over 32 us at ff_hot;
L=0.5 drifted 3.9 mV} 1040 -580 0 0 0.2 0.2 {}
T {0.42/2 thick oxide: FD reset,
few fA off; L=0.5 leaked 0.8 pA
at ff_hot} 1740 -780 0 0 0.2 0.2 {}
T {2.2 x 2.2 um MIM over the pixel:
holds FD against switch and
follower charge} 1730 -440 0 0 0.2 0.2 {}
T {1.4/0.7 lvt follower: W*L 1 um2 for
matching; W/L 2 keeps the bus top
below SEL - Vgs6} 2100 -720 0 0 0.2 0.2 {}
T {16/0.15 lvt select, 4 fingers, W/L 107:
W/L 53 compressed the top 50 mV
at ss_cold} 2100 -540 0 0 0.2 0.2 {}
T {reset store: DEC written at WR, QB gates M2} 40 -480 0 0 0.3 0.3 {}
T {0.42/0.15 lvt write: passes a 1
above the trip at sf_cold} 340 -320 0 0 0.2 0.2 {}
T {0.42/8 thick oxide, weak: QB rises
slowly at release, smaller pedestal} 840 -340 0 0 0.2 0.2 {}
T {0.84/0.15 strong pull-down: low trip,
so M11 writes a 1} 840 -180 0 0 0.2 0.2 {}
T {0.42/4 weak feedback: M11 writes
a 0 over it} 1320 -340 0 0 0.2 0.2 {}
T {0.42/2 weak feedback} 1320 -170 0 0 0.2 0.2 {}
N 420 -1000 420 -910 {lab=VDDA}
N 420 -880 450 -880 {lab=VDDA}
N 0 -880 380 -880 {lab=RST_N}
N 420 -850 420 -780 {lab=N12}
N 420 -780 420 -770 {lab=N12}
N 420 -740 450 -740 {lab=VDDA}
N 350 -740 380 -740 {lab=QB}
N 420 -710 420 -620 {lab=PD}
N 0 -620 420 -620 {lab=PD}
N 420 -620 920 -620 {lab=PD}
N 920 -620 920 -590 {lab=PD}
N 920 -560 950 -560 {lab=VDDA}
N 0 -560 880 -560 {lab=SH_N}
N 1620 -1000 1620 -790 {lab=VDDA}
N 1620 -760 1650 -760 {lab=VDDA}
N 1550 -760 1580 -760 {lab=FR_N}
N 920 -530 920 -500 {lab=FD}
N 920 -500 1520 -500 {lab=FD}
N 1520 -500 1620 -500 {lab=FD}
N 1620 -730 1620 -700 {lab=FD}
N 1620 -700 1620 -500 {lab=FD}
N 1620 -500 1620 -450 {lab=FD}
N 1620 -390 1620 0 {lab=VSS}
N 1980 -1000 1980 -730 {lab=VDDA}
N 1980 -700 2010 -700 {lab=VSS}
N 1620 -700 1940 -700 {lab=FD}
N 1980 -670 1980 -560 {lab=FOLLOWER}
N 1980 -560 1980 -550 {lab=FOLLOWER}
N 1980 -520 2010 -520 {lab=VSS}
N 1910 -520 1940 -520 {lab=SEL}
N 1980 -490 1980 -440 {lab=BUS}
N 1980 -440 2460 -440 {lab=BUS}
N 220 -300 250 -300 {lab=VSS}
N 0 -360 220 -360 {lab=DEC}
N 220 -360 220 -330 {lab=DEC}
N 0 -300 180 -300 {lab=WR}
N 220 -270 220 -240 {lab=Q}
N 720 -130 720 0 {lab=VSS}
N 720 -320 750 -320 {lab=VDDA}
N 720 -160 750 -160 {lab=VSS}
N 720 -290 720 -240 {lab=QB}
N 720 -240 720 -190 {lab=QB}
N 640 -320 680 -320 {lab=Q}
N 640 -320 640 -240 {lab=Q}
N 640 -240 640 -160 {lab=Q}
N 640 -160 680 -160 {lab=Q}
N 220 -240 600 -240 {lab=Q}
N 600 -240 640 -240 {lab=Q}
N 660 -380 720 -380 {lab=VDDA}
N 720 -380 1180 -380 {lab=VDDA}
N 720 -380 720 -350 {lab=VDDA}
N 1180 -380 1180 -350 {lab=VDDA}
N 1180 -130 1180 0 {lab=VSS}
N 1180 -320 1210 -320 {lab=VDDA}
N 1180 -160 1210 -160 {lab=VSS}
N 1180 -290 1180 -240 {lab=Q}
N 1180 -240 1180 -190 {lab=Q}
N 1100 -320 1140 -320 {lab=QB}
N 1100 -320 1100 -240 {lab=QB}
N 1100 -240 1100 -160 {lab=QB}
N 1100 -160 1140 -160 {lab=QB}
N 720 -240 820 -240 {lab=QB}
N 820 -240 1100 -240 {lab=QB}
N 1180 -240 1290 -240 {lab=Q}
N 1290 -420 1290 -240 {lab=Q}
N 960 -420 1290 -420 {lab=Q}
N 600 -420 960 -420 {lab=Q}
N 600 -420 600 -240 {lab=Q}
N 0 -1000 420 -1000 {lab=VDDA}
N 420 -1000 1620 -1000 {lab=VDDA}
N 1620 -1000 1980 -1000 {lab=VDDA}
N 0 0 720 0 {lab=VSS}
N 720 0 1180 0 {lab=VSS}
N 1180 0 1620 0 {lab=VSS}
C {iopin.sym} 0 -620 0 1 {name=p1 lab=PD}
C {iopin.sym} 2460 -440 0 0 {name=p2 lab=BUS}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=DEC}
C {ipin.sym} 0 -740 0 0 {name=p4 lab=SEL}
C {ipin.sym} 0 -300 0 0 {name=p5 lab=WR}
C {ipin.sym} 0 -800 0 0 {name=p6 lab=FR_N}
C {ipin.sym} 0 -880 0 0 {name=p7 lab=RST_N}
C {ipin.sym} 0 -560 0 0 {name=p8 lab=SH_N}
C {iopin.sym} 0 -1000 0 1 {name=p9 lab=VDDA}
C {iopin.sym} 0 0 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -880 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -740 0 0 {name=M2
L=1
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -560 0 0 {name=M3
L=1
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -760 0 0 {name=M4
L=2
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -700 0 0 {name=M5
L=0.7
W=1.4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -520 0 0 {name=M6
L=0.15
W=16
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=M7
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -320 0 0 {name=M8
L=8
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -160 0 0 {name=M9
L=2
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -320 0 0 {name=M10
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -420 0 0 {name=CFD model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -880 0 1 {name=l1 lab=VDDA}
C {lab_wire.sym} 420 -780 1 0 {name=l2 lab=N12}
C {lab_pin.sym} 450 -740 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 350 -740 0 0 {name=l4 lab=QB}
C {lab_pin.sym} 950 -560 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 1650 -760 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 1550 -760 0 0 {name=l7 lab=FR_N}
C {lab_wire.sym} 1520 -500 0 0 {name=l8 lab=FD}
C {lab_pin.sym} 2010 -700 0 1 {name=l9 lab=VSS}
C {lab_wire.sym} 1980 -560 1 0 {name=l10 lab=FOLLOWER}
C {lab_pin.sym} 2010 -520 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1910 -520 0 0 {name=l12 lab=SEL}
C {lab_pin.sym} 250 -300 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 750 -320 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 750 -160 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 660 -380 0 0 {name=l16 lab=VDDA}
C {lab_pin.sym} 1210 -320 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1210 -160 0 1 {name=l18 lab=VSS}
C {lab_wire.sym} 820 -240 0 0 {name=l19 lab=QB}
C {lab_wire.sym} 960 -420 0 0 {name=l20 lab=Q}
