v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* latch.sch           StrongARM latch with NAND SR output latch
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -600 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=CLK}
C {opin.sym} -600 -510 0 0 {name=p4 lab=Q}
C {opin.sym} -600 -480 0 0 {name=p5 lab=QB}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=VSS}
T {precharge} -40 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -760 0 0 {name=MPRESETP
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -790 0 1 {name=l8 lab=VDDA}
C {lab_pin.sym} -20 -760 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 20 -730 0 1 {name=l10 lab=SET_N}
C {lab_pin.sym} 20 -760 0 1 {name=l11 lab=VDDA}
T {minimum} 110 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -760 0 0 {name=MPRESETN
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -790 0 1 {name=l12 lab=VDDA}
C {lab_pin.sym} 680 -760 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 720 -730 0 1 {name=l14 lab=RESET_N}
C {lab_pin.sym} 720 -760 0 1 {name=l15 lab=VDDA}
T {minimum} 810 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -760 0 0 {name=MPREDRAINP
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -790 0 1 {name=l16 lab=VDDA}
C {lab_pin.sym} 1380 -760 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 1420 -730 0 1 {name=l18 lab=DRAINP}
C {lab_pin.sym} 1420 -760 0 1 {name=l19 lab=VDDA}
T {minimum: clears the pair's memory} 1510 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -760 0 0 {name=MPREDRAINN
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -790 0 1 {name=l20 lab=VDDA}
C {lab_pin.sym} 2080 -760 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 2120 -730 0 1 {name=l22 lab=DRAINN}
C {lab_pin.sym} 2120 -760 0 1 {name=l23 lab=VDDA}
T {minimum} 2210 -770 0 0 0.2 0.2 {}
T {regeneration} -40 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=MPCROSSP
L=0.3
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -670 0 1 {name=l24 lab=VDDA}
C {lab_pin.sym} -20 -640 0 0 {name=l25 lab=RESET_N}
C {lab_pin.sym} 20 -610 0 1 {name=l26 lab=SET_N}
C {lab_pin.sym} 20 -640 0 1 {name=l27 lab=VDDA}
T {W/L 1/0.3: L doubled for matching} 110 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -640 0 0 {name=MPCROSSN
L=0.3
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -670 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} 680 -640 0 0 {name=l29 lab=SET_N}
C {lab_pin.sym} 720 -610 0 1 {name=l30 lab=RESET_N}
C {lab_pin.sym} 720 -640 0 1 {name=l31 lab=VDDA}
T {W/L 1/0.3: as MPCROSSP} 810 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=MNCROSSP
L=0.3
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -550 0 1 {name=l32 lab=SET_N}
C {lab_pin.sym} -20 -520 0 0 {name=l33 lab=RESET_N}
C {lab_pin.sym} 20 -490 0 1 {name=l34 lab=DRAINP}
C {lab_pin.sym} 20 -520 0 1 {name=l35 lab=VSS}
T {W/L 1.5/0.3: L doubled for matching} 110 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -520 0 0 {name=MNCROSSN
L=0.3
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -550 0 1 {name=l36 lab=RESET_N}
C {lab_pin.sym} 680 -520 0 0 {name=l37 lab=SET_N}
C {lab_pin.sym} 720 -490 0 1 {name=l38 lab=DRAINN}
C {lab_pin.sym} 720 -520 0 1 {name=l39 lab=VSS}
T {W/L 1.5/0.3: as MNCROSSP} 810 -530 0 0 0.2 0.2 {}
T {input pair and clock tail} -40 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -380 0 0 {name=MINP
L=0.3
W=4
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -410 0 1 {name=l40 lab=DRAINP}
C {lab_pin.sym} -20 -380 0 0 {name=l41 lab=INP}
C {lab_pin.sym} 20 -350 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} 20 -380 0 1 {name=l43 lab=VSS}
T {W/L 4/0.3: lvt, on at 0.9 V in; 8 mV sigma, 1.5 mV through the preamp; two fingers, interleaved with MINN in the layout} 110 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -380 0 0 {name=MINN
L=0.3
W=4
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -410 0 1 {name=l44 lab=DRAINN}
C {lab_pin.sym} 680 -380 0 0 {name=l45 lab=INN}
C {lab_pin.sym} 720 -350 0 1 {name=l46 lab=TAIL}
C {lab_pin.sym} 720 -380 0 1 {name=l47 lab=VSS}
T {W/L 4/0.3: as MINP} 810 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -260 0 0 {name=MCLOCK
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 370 -290 0 1 {name=l48 lab=TAIL}
C {lab_pin.sym} 330 -260 0 0 {name=l49 lab=CLK}
C {lab_pin.sym} 370 -230 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 370 -260 0 1 {name=l51 lab=VSS}
T {W/L 2/0.15} 460 -270 0 0 0.2 0.2 {}
T {SR latch, Q = nand(SET_N, QB)} 1400 -700 0 0 0.3 0.3 {}
T {SET_N and RESET_N drive the NMOS next to VSS,} 1400 -670 0 0 0.2 0.2 {}
T {so their load does not depend on the stored state} 1400 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -580 0 0 {name=MQSET
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -610 0 1 {name=l52 lab=VDDA}
C {lab_pin.sym} 1380 -580 0 0 {name=l53 lab=SET_N}
C {lab_pin.sym} 1420 -550 0 1 {name=l54 lab=Q}
C {lab_pin.sym} 1420 -580 0 1 {name=l55 lab=VDDA}
T {minimum} 1510 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -460 0 0 {name=MQHOLD
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -490 0 1 {name=l56 lab=VDDA}
C {lab_pin.sym} 1380 -460 0 0 {name=l57 lab=QB}
C {lab_pin.sym} 1420 -430 0 1 {name=l58 lab=Q}
C {lab_pin.sym} 1420 -460 0 1 {name=l59 lab=VDDA}
T {minimum} 1510 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -340 0 0 {name=MQSTACK
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -370 0 1 {name=l60 lab=Q}
C {lab_pin.sym} 1380 -340 0 0 {name=l61 lab=QB}
C {lab_pin.sym} 1420 -310 0 1 {name=l62 lab=QMID}
C {lab_pin.sym} 1420 -340 0 1 {name=l63 lab=VSS}
T {W 0.84: two in series} 1510 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -220 0 0 {name=MQSETN
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -250 0 1 {name=l64 lab=QMID}
C {lab_pin.sym} 1380 -220 0 0 {name=l65 lab=SET_N}
C {lab_pin.sym} 1420 -190 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1420 -220 0 1 {name=l67 lab=VSS}
T {W 0.84: two in series} 1510 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -580 0 0 {name=MQBRESET
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -610 0 1 {name=l68 lab=VDDA}
C {lab_pin.sym} 2080 -580 0 0 {name=l69 lab=RESET_N}
C {lab_pin.sym} 2120 -550 0 1 {name=l70 lab=QB}
C {lab_pin.sym} 2120 -580 0 1 {name=l71 lab=VDDA}
T {minimum} 2210 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -460 0 0 {name=MQBHOLD
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -490 0 1 {name=l72 lab=VDDA}
C {lab_pin.sym} 2080 -460 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 2120 -430 0 1 {name=l74 lab=QB}
C {lab_pin.sym} 2120 -460 0 1 {name=l75 lab=VDDA}
T {minimum} 2210 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -340 0 0 {name=MQBSTACK
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -370 0 1 {name=l76 lab=QB}
C {lab_pin.sym} 2080 -340 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 2120 -310 0 1 {name=l78 lab=QBMID}
C {lab_pin.sym} 2120 -340 0 1 {name=l79 lab=VSS}
T {W 0.84: two in series} 2210 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -220 0 0 {name=MQBRESETN
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -250 0 1 {name=l80 lab=QBMID}
C {lab_pin.sym} 2080 -220 0 0 {name=l81 lab=RESET_N}
C {lab_pin.sym} 2120 -190 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 2120 -220 0 1 {name=l83 lab=VSS}
T {W 0.84: two in series} 2210 -230 0 0 0.2 0.2 {}
