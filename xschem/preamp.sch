v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* preamp.sch          diode-loaded preamplifier with cross-coupled gain boost
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -600 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -540 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 -510 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=EN}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=VSS}
T {loads} -40 -700 0 0 0.3 0.3 {}
T {The cross-coupled pair cancels 0.4 of the diodes' conductance: gain 5 with the output} -40 -780 0 0 0.2 0.2 {}
T {common mode at 0.94 V at ss_cold. Diodes alone reach gain 3 at 0.82 V there.} -40 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=MLOADP
L=3
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -670 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -20 -640 0 0 {name=l10 lab=OUTP}
C {lab_pin.sym} 20 -610 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 20 -640 0 1 {name=l12 lab=VDDA}
T {W/L 4/3: diode, strong inversion, load sigma about 1 mV in} 110 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -520 0 0 {name=MCROSSP
L=3
W=1.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -550 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} -20 -520 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 20 -490 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 20 -520 0 1 {name=l16 lab=VDDA}
T {W/L 1.6/3: 0.4 of the diode, gain 5 at any corner} 110 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -640 0 0 {name=MLOADN
L=3
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -670 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 680 -640 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 720 -610 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 720 -640 0 1 {name=l20 lab=VDDA}
T {W/L 4/3: as MLOADP} 810 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -520 0 0 {name=MCROSSN
L=3
W=1.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -550 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 680 -520 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 720 -490 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} 720 -520 0 1 {name=l24 lab=VDDA}
T {W/L 1.6/3: as MCROSSP} 810 -530 0 0 0.2 0.2 {}
T {input pair} -40 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -380 0 0 {name=MINP
L=1
W=20
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -410 0 1 {name=l25 lab=OUTN}
C {lab_pin.sym} -20 -380 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 20 -350 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 -380 0 1 {name=l28 lab=VSS}
T {W/L 20/1: pair sigma 2.2 mV, weak inversion} 110 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -380 0 0 {name=MINN
L=1
W=20
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -410 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 680 -380 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 720 -350 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 720 -380 0 1 {name=l32 lab=VSS}
T {W/L 20/1: as MINP} 810 -390 0 0 0.2 0.2 {}
T {tail mirror and enable} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -240 0 0 {name=MTAIL
L=2
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} -20 -240 0 0 {name=l34 lab=BIASN}
C {lab_pin.sym} 20 -210 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=l36 lab=VSS}
T {W/L 4/2: 1:1 with MREF, 0.1 V headroom at 0.55 V in} 110 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -240 0 0 {name=MREF
L=2
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -270 0 1 {name=l37 lab=BIASN}
C {lab_pin.sym} 680 -240 0 0 {name=l38 lab=BIASN}
C {lab_pin.sym} 720 -210 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 -240 0 1 {name=l40 lab=VSS}
T {W/L 4/2: reference diode} 810 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MENABLE
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -150 0 1 {name=l41 lab=IBIAS}
C {lab_pin.sym} 680 -120 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 720 -90 0 1 {name=l43 lab=BIASN}
C {lab_pin.sym} 720 -120 0 1 {name=l44 lab=VSS}
T {minimum: opens the reference path} 810 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -240 0 0 {name=MOFF
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -270 0 1 {name=l45 lab=BIASN}
C {lab_pin.sym} 1380 -240 0 0 {name=l46 lab=EN_N}
C {lab_pin.sym} 1420 -210 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 -240 0 1 {name=l48 lab=VSS}
T {minimum: grounds the mirror gates} 1510 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -640 0 0 {name=MINVP
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -670 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 1380 -640 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 1420 -610 0 1 {name=l51 lab=EN_N}
C {lab_pin.sym} 1420 -640 0 1 {name=l52 lab=VDDA}
T {minimum} 1510 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -520 0 0 {name=MINVN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -550 0 1 {name=l53 lab=EN_N}
C {lab_pin.sym} 1380 -520 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 1420 -490 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 -520 0 1 {name=l56 lab=VSS}
T {minimum} 1510 -530 0 0 0.2 0.2 {}
