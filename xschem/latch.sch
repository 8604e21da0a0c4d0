v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* latch.sch           StrongARM latch with NAND SR output latch
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {precharge} 200 -1040 0 0 0.3 0.3 {}
T {minimum: clears the pair's memory} 400 -770 0 0 0.2 0.2 {}
T {minimum} 800 -910 0 0 0.2 0.2 {}
T {minimum} 2160 -910 0 0 0.2 0.2 {}
T {minimum} 2560 -770 0 0 0.2 0.2 {}
T {regeneration} 1100 -1060 0 0 0.3 0.3 {}
T {W/L 1/0.3: L doubled for matching} 1110 -990 0 0 0.2 0.2 {}
T {W/L 1/0.3: as MPCROSSP} 1450 -960 0 0 0.2 0.2 {}
T {W/L 1.5/0.3: L doubled for matching} 1110 -700 0 0 0.2 0.2 {}
T {W/L 1.5/0.3: as MNCROSSP} 1430 -670 0 0 0.2 0.2 {}
T {input pair and clock tail} 200 -440 0 0 0.3 0.3 {}
T {W/L 4/0.3: lvt, on at 0.9 V in; 8 mV sigma,
1.5 mV through the preamp; two fingers,
interleaved with MINN in the layout} 1110 -610 0 0 0.2 0.2 {}
T {W/L 4/0.3: as MINP} 1440 -560 0 0 0.2 0.2 {}
T {W/L 2/0.15} 1470 -390 0 0 0.2 0.2 {}
T {SR latch, Q = nand(SET_N, QB)} 3350 -1080 0 0 0.3 0.3 {}
T {SET_N and RESET_N drive the NMOS next to VSS,
so their load does not depend on the stored state} 3350 -1040 0 0 0.2 0.2 {}
T {minimum} 3010 -910 0 0 0.2 0.2 {}
T {minimum} 3410 -910 0 0 0.2 0.2 {}
T {W 0.84: two in series} 3210 -710 0 0 0.2 0.2 {}
T {W 0.84: two in series} 3210 -590 0 0 0.2 0.2 {}
T {minimum} 2730 -430 0 0 0.2 0.2 {}
T {minimum} 3140 -430 0 0 0.2 0.2 {}
T {W 0.84: two in series} 2800 -270 0 0 0.2 0.2 {}
T {W 0.84: two in series} 3260 -150 0 0 0.2 0.2 {}
N 280 -1100 280 -790 {lab=VDDA}
N 280 -730 280 -660 {lab=DRAINP}
N 280 -660 860 -660 {lab=DRAINP}
N 860 -660 1000 -660 {lab=DRAINP}
N 0 -760 240 -760 {lab=CLK}
N 280 -760 310 -760 {lab=VDDA}
N 680 -1100 680 -930 {lab=VDDA}
N 680 -870 680 -800 {lab=SET_N}
N 680 -800 900 -800 {lab=SET_N}
N 900 -800 1000 -800 {lab=SET_N}
N 610 -900 640 -900 {lab=CLK}
N 680 -900 710 -900 {lab=VDDA}
N 2020 -1100 2020 -930 {lab=VDDA}
N 2020 -870 2020 -800 {lab=RESET_N}
N 1960 -800 2020 -800 {lab=RESET_N}
N 1700 -800 1960 -800 {lab=RESET_N}
N 2060 -900 2090 -900 {lab=CLK}
N 1990 -900 2020 -900 {lab=VDDA}
N 2420 -1100 2420 -790 {lab=VDDA}
N 2420 -730 2420 -660 {lab=DRAINN}
N 1780 -660 2420 -660 {lab=DRAINN}
N 1700 -660 1780 -660 {lab=DRAINN}
N 2460 -760 2490 -760 {lab=CLK}
N 2390 -760 2420 -760 {lab=VDDA}
N 1000 -1100 1000 -930 {lab=VDDA}
N 1700 -1100 1700 -930 {lab=VDDA}
N 970 -900 1000 -900 {lab=VDDA}
N 1700 -900 1730 -900 {lab=VDDA}
N 970 -740 1000 -740 {lab=VSS}
N 1700 -740 1730 -740 {lab=VSS}
N 1000 -870 1000 -840 {lab=SET_N}
N 1000 -840 1000 -800 {lab=SET_N}
N 1000 -800 1000 -770 {lab=SET_N}
N 1700 -870 1700 -820 {lab=RESET_N}
N 1700 -820 1700 -800 {lab=RESET_N}
N 1700 -800 1700 -770 {lab=RESET_N}
N 1040 -900 1080 -900 {lab=RESET_N}
N 1080 -900 1080 -820 {lab=RESET_N}
N 1080 -820 1080 -740 {lab=RESET_N}
N 1040 -740 1080 -740 {lab=RESET_N}
N 1620 -900 1660 -900 {lab=SET_N}
N 1620 -900 1620 -840 {lab=SET_N}
N 1620 -840 1620 -740 {lab=SET_N}
N 1620 -740 1660 -740 {lab=SET_N}
N 1000 -840 1620 -840 {lab=SET_N}
N 1080 -820 1700 -820 {lab=RESET_N}
N 1000 -710 1000 -660 {lab=DRAINP}
N 1000 -660 1000 -610 {lab=DRAINP}
N 1700 -710 1700 -660 {lab=DRAINN}
N 1700 -660 1700 -610 {lab=DRAINN}
N 0 -580 960 -580 {lab=INP}
N 1740 -580 1770 -580 {lab=INN}
N 1000 -580 1030 -580 {lab=VSS}
N 1670 -580 1700 -580 {lab=VSS}
N 1000 -550 1000 -480 {lab=TAIL}
N 1000 -480 1230 -480 {lab=TAIL}
N 1230 -480 1350 -480 {lab=TAIL}
N 1350 -480 1700 -480 {lab=TAIL}
N 1700 -550 1700 -480 {lab=TAIL}
N 1350 -480 1350 -410 {lab=TAIL}
N 1350 -350 1350 -40 {lab=VSS}
N 1280 -380 1310 -380 {lab=CLK}
N 1350 -380 1380 -380 {lab=VSS}
N 2900 -1100 2900 -930 {lab=VDDA}
N 3300 -1100 3300 -930 {lab=VDDA}
N 2900 -900 2930 -900 {lab=VDDA}
N 3300 -900 3330 -900 {lab=VDDA}
N 3100 -700 3130 -700 {lab=VSS}
N 3100 -580 3130 -580 {lab=VSS}
N 2900 -870 2900 -800 {lab=Q}
N 2900 -800 3100 -800 {lab=Q}
N 3100 -800 3300 -800 {lab=Q}
N 3300 -870 3300 -800 {lab=Q}
N 3100 -800 3100 -730 {lab=Q}
N 3100 -670 3100 -615 {lab=QMID}
N 3100 -615 3100 -610 {lab=QMID}
N 3100 -550 3100 -530 {lab=VSS}
N 3100 -530 3140 -530 {lab=VSS}
N 3230 -900 3260 -900 {lab=SET_N}
N 3030 -580 3060 -580 {lab=SET_N}
N 2900 -480 2900 -450 {lab=VDDA}
N 2900 -480 3300 -480 {lab=VDDA}
N 3300 -480 3300 -450 {lab=VDDA}
N 2860 -480 2900 -480 {lab=VDDA}
N 2870 -420 2900 -420 {lab=VDDA}
N 3270 -420 3300 -420 {lab=VDDA}
N 3070 -260 3100 -260 {lab=VSS}
N 3070 -140 3100 -140 {lab=VSS}
N 2900 -390 2900 -340 {lab=QB}
N 2900 -340 3100 -340 {lab=QB}
N 3100 -340 3300 -340 {lab=QB}
N 3300 -390 3300 -340 {lab=QB}
N 3100 -340 3100 -290 {lab=QB}
N 3100 -230 3100 -175 {lab=QBMID}
N 3100 -175 3100 -170 {lab=QBMID}
N 3100 -110 3100 -40 {lab=VSS}
N 2940 -420 2970 -420 {lab=RESET_N}
N 3140 -140 3170 -140 {lab=RESET_N}
N 3300 -800 3500 -800 {lab=Q}
N 3500 -800 3700 -800 {lab=Q}
N 3500 -800 3500 -420 {lab=Q}
N 3340 -420 3500 -420 {lab=Q}
N 3500 -420 3500 -260 {lab=Q}
N 3140 -260 3500 -260 {lab=Q}
N 3300 -340 3700 -340 {lab=QB}
N 2640 -900 2860 -900 {lab=QB}
N 2640 -900 2640 -700 {lab=QB}
N 2640 -700 3060 -700 {lab=QB}
N 2640 -700 2640 -340 {lab=QB}
N 2640 -340 2900 -340 {lab=QB}
N 0 -1100 280 -1100 {lab=VDDA}
N 280 -1100 680 -1100 {lab=VDDA}
N 680 -1100 1000 -1100 {lab=VDDA}
N 1000 -1100 1700 -1100 {lab=VDDA}
N 1700 -1100 2020 -1100 {lab=VDDA}
N 2020 -1100 2420 -1100 {lab=VDDA}
N 2420 -1100 2900 -1100 {lab=VDDA}
N 2900 -1100 3300 -1100 {lab=VDDA}
N 0 -40 1350 -40 {lab=VSS}
N 1350 -40 3100 -40 {lab=VSS}
C {ipin.sym} 0 -580 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -540 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 -760 0 0 {name=p3 lab=CLK}
C {opin.sym} 3700 -800 0 0 {name=p4 lab=Q}
C {opin.sym} 3700 -340 0 0 {name=p5 lab=QB}
C {iopin.sym} 0 -1100 0 1 {name=p6 lab=VDDA}
C {iopin.sym} 0 -40 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 -900 0 0 {name=MPRESETP
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -900 0 1 {name=MPRESETN
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 260 -760 0 0 {name=MPREDRAINP
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -760 0 1 {name=MPREDRAINN
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -900 0 1 {name=MPCROSSP
L=0.3
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -900 0 0 {name=MPCROSSN
L=0.3
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -740 0 1 {name=MNCROSSP
L=0.3
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -740 0 0 {name=MNCROSSN
L=0.3
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -580 0 0 {name=MINP
L=0.3
W=4
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -580 0 1 {name=MINN
L=0.3
W=4
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1330 -380 0 0 {name=MCLOCK
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -900 0 0 {name=MQSET
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -900 0 0 {name=MQHOLD
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -700 0 0 {name=MQSTACK
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -580 0 0 {name=MQSETN
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -420 0 1 {name=MQBRESET
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -420 0 1 {name=MQBHOLD
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -260 0 1 {name=MQBSTACK
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -140 0 1 {name=MQBRESETN
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 310 -760 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 610 -900 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 710 -900 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 2090 -900 0 1 {name=l4 lab=CLK}
C {lab_pin.sym} 1990 -900 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 2490 -760 0 1 {name=l6 lab=CLK}
C {lab_pin.sym} 2390 -760 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 970 -900 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 1730 -900 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 970 -740 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1730 -740 0 1 {name=l11 lab=VSS}
C {lab_wire.sym} 900 -800 0 0 {name=l12 lab=SET_N}
C {lab_wire.sym} 1960 -800 0 0 {name=l13 lab=RESET_N}
C {lab_wire.sym} 860 -660 0 0 {name=l14 lab=DRAINP}
C {lab_wire.sym} 1780 -660 0 0 {name=l15 lab=DRAINN}
C {lab_pin.sym} 1770 -580 0 1 {name=l16 lab=INN}
C {lab_pin.sym} 1030 -580 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1670 -580 0 0 {name=l18 lab=VSS}
C {lab_wire.sym} 1230 -480 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1280 -380 0 0 {name=l20 lab=CLK}
C {lab_pin.sym} 1380 -380 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 2930 -900 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 3330 -900 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 3130 -700 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 3130 -580 0 1 {name=l25 lab=VSS}
C {lab_wire.sym} 3100 -615 1 0 {name=l26 lab=QMID}
C {lab_pin.sym} 3140 -530 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 3230 -900 0 0 {name=l28 lab=SET_N}
C {lab_pin.sym} 3030 -580 0 0 {name=l29 lab=SET_N}
C {lab_pin.sym} 2860 -480 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 2870 -420 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 3270 -420 0 0 {name=l32 lab=VDDA}
C {lab_pin.sym} 3070 -260 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 3070 -140 0 0 {name=l34 lab=VSS}
C {lab_wire.sym} 3100 -175 1 0 {name=l35 lab=QBMID}
C {lab_pin.sym} 2970 -420 0 1 {name=l36 lab=RESET_N}
C {lab_pin.sym} 3170 -140 0 1 {name=l37 lab=RESET_N}
