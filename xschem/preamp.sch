v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* preamp.sch          diode-loaded preamplifier with cross-coupled gain boost
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {loads} 480 -1060 0 0 0.3 0.3 {}
T {The cross-coupled pair cancels 0.4 of
the diodes' conductance: gain 5 with the
output common mode at 0.94 V at ss_cold.
Diodes alone reach gain 3 at 0.82 V there.} 480 -1020 0 0 0.2 0.2 {}
T {W/L 4/3: as MLOADP} 610 -870 0 0 0.2 0.2 {}
T {W/L 1.6/3: as MCROSSP} 1030 -870 0 0 0.2 0.2 {}
T {W/L 1.6/3: 0.4 of the diode,
gain 5 at any corner} 1740 -880 0 0 0.2 0.2 {}
T {W/L 4/3: diode, strong inversion,
load sigma about 1 mV in} 2180 -880 0 0 0.2 0.2 {}
T {input pair} 930 -560 0 0 0.3 0.3 {}
T {W/L 20/1: pair sigma 2.2 mV,
weak inversion} 1190 -660 0 0 0.2 0.2 {}
T {W/L 20/1: as MINP} 1540 -650 0 0 0.2 0.2 {}
T {tail mirror and enable} 40 -580 0 0 0.3 0.3 {}
T {minimum: opens the reference path} 1100 -440 0 0 0.2 0.2 {}
T {W/L 4/2: reference diode} 1080 -245 0 0 0.2 0.2 {}
T {W/L 4/2: 1:1 with MREF, 0.1 V
headroom at 0.55 V in} 1540 -280 0 0 0.2 0.2 {}
T {minimum: grounds the mirror gates} 580 -280 0 0 0.2 0.2 {}
T {minimum} 300 -350 0 0 0.2 0.2 {}
T {minimum} 300 -190 0 0 0.2 0.2 {}
N 850 -1100 850 -890 {lab=VDDA}
N 1290 -1100 1290 -890 {lab=VDDA}
N 1620 -1100 1620 -890 {lab=VDDA}
N 2060 -1100 2060 -890 {lab=VDDA}
N 820 -860 850 -860 {lab=VDDA}
N 1260 -860 1290 -860 {lab=VDDA}
N 1620 -860 1650 -860 {lab=VDDA}
N 2060 -860 2090 -860 {lab=VDDA}
N 850 -830 850 -760 {lab=OUTN}
N 850 -760 890 -760 {lab=OUTN}
N 890 -760 1070 -760 {lab=OUTN}
N 1070 -760 1110 -760 {lab=OUTN}
N 1110 -760 1290 -760 {lab=OUTN}
N 1290 -760 1450 -760 {lab=OUTN}
N 1290 -830 1290 -760 {lab=OUTN}
N 890 -860 890 -760 {lab=OUTN}
N 1450 -860 1450 -760 {lab=OUTN}
N 1450 -860 1580 -860 {lab=OUTN}
N 2060 -830 2060 -760 {lab=OUTP}
N 2020 -760 2060 -760 {lab=OUTP}
N 1770 -760 2020 -760 {lab=OUTP}
N 1620 -760 1770 -760 {lab=OUTP}
N 1510 -760 1620 -760 {lab=OUTP}
N 1620 -830 1620 -760 {lab=OUTP}
N 2020 -860 2020 -760 {lab=OUTP}
N 1330 -860 1390 -860 {lab=OUTP}
N 1390 -910 1390 -860 {lab=OUTP}
N 1390 -910 1510 -910 {lab=OUTP}
N 1510 -910 1510 -760 {lab=OUTP}
N 2060 -760 2560 -760 {lab=OUTP}
N 1070 -760 1070 -670 {lab=OUTN}
N 1770 -760 1770 -670 {lab=OUTP}
N 0 -640 1030 -640 {lab=INP}
N 1810 -640 1840 -640 {lab=INN}
N 1070 -640 1100 -640 {lab=VSS}
N 1740 -640 1770 -640 {lab=VSS}
N 1070 -610 1070 -540 {lab=TAIL}
N 1070 -540 1280 -540 {lab=TAIL}
N 1280 -540 1420 -540 {lab=TAIL}
N 1420 -540 1770 -540 {lab=TAIL}
N 1770 -610 1770 -540 {lab=TAIL}
N 0 -500 980 -500 {lab=IBIAS}
N 980 -500 980 -450 {lab=IBIAS}
N 0 -420 100 -420 {lab=EN}
N 100 -420 940 -420 {lab=EN}
N 980 -420 1010 -420 {lab=VSS}
N 980 -390 980 -360 {lab=BIASN}
N 980 -360 980 -340 {lab=BIASN}
N 980 -340 980 -290 {lab=BIASN}
N 1020 -260 1060 -260 {lab=BIASN}
N 1060 -340 1060 -260 {lab=BIASN}
N 980 -340 1060 -340 {lab=BIASN}
N 980 -230 980 0 {lab=VSS}
N 950 -260 980 -260 {lab=VSS}
N 1060 -260 1240 -260 {lab=BIASN}
N 1240 -260 1380 -260 {lab=BIASN}
N 1420 -540 1420 -290 {lab=TAIL}
N 1420 -230 1420 0 {lab=VSS}
N 1420 -260 1450 -260 {lab=VSS}
N 460 -360 460 -290 {lab=BIASN}
N 460 -360 980 -360 {lab=BIASN}
N 460 -230 460 0 {lab=VSS}
N 460 -260 490 -260 {lab=VSS}
N 180 -390 180 -370 {lab=VDDA}
N 180 -390 210 -390 {lab=VDDA}
N 180 -150 180 0 {lab=VSS}
N 180 -340 210 -340 {lab=VDDA}
N 180 -180 210 -180 {lab=VSS}
N 180 -310 180 -260 {lab=EN_N}
N 180 -260 180 -210 {lab=EN_N}
N 100 -420 100 -340 {lab=EN}
N 100 -340 140 -340 {lab=EN}
N 100 -340 100 -180 {lab=EN}
N 100 -180 140 -180 {lab=EN}
N 180 -260 280 -260 {lab=EN_N}
N 280 -260 420 -260 {lab=EN_N}
N 0 -1100 850 -1100 {lab=VDDA}
N 850 -1100 1290 -1100 {lab=VDDA}
N 1290 -1100 1620 -1100 {lab=VDDA}
N 1620 -1100 2060 -1100 {lab=VDDA}
N 0 0 180 0 {lab=VSS}
N 180 0 460 0 {lab=VSS}
N 460 0 980 0 {lab=VSS}
N 980 0 1420 0 {lab=VSS}
C {ipin.sym} 0 -640 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -600 0 0 {name=p2 lab=INN}
C {opin.sym} 2560 -760 0 0 {name=p3 lab=OUTP}
C {opin.sym} 2560 -700 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 0 -500 0 1 {name=p5 lab=IBIAS}
C {ipin.sym} 0 -420 0 0 {name=p6 lab=EN}
C {iopin.sym} 0 -1100 0 1 {name=p7 lab=VDDA}
C {iopin.sym} 0 0 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -860 0 0 {name=MLOADP
L=3
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -860 0 0 {name=MCROSSP
L=3
W=1.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 870 -860 0 1 {name=MLOADN
L=3
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1310 -860 0 1 {name=MCROSSN
L=3
W=1.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 -640 0 0 {name=MINP
L=1
W=20
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1790 -640 0 1 {name=MINN
L=1
W=20
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -260 0 0 {name=MTAIL
L=2
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -260 0 1 {name=MREF
L=2
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -420 0 0 {name=MENABLE
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 -260 0 0 {name=MOFF
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 160 -340 0 0 {name=MINVP
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 -180 0 0 {name=MINVN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -860 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 1260 -860 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 1650 -860 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 2090 -860 0 1 {name=l4 lab=VDDA}
C {lab_wire.sym} 1110 -760 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 1840 -640 0 1 {name=l6 lab=INN}
C {lab_pin.sym} 1100 -640 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1740 -640 0 0 {name=l8 lab=VSS}
C {lab_wire.sym} 1280 -540 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 1010 -420 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 950 -260 0 0 {name=l11 lab=VSS}
C {lab_wire.sym} 1240 -260 0 0 {name=l12 lab=BIASN}
C {lab_pin.sym} 1450 -260 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 490 -260 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 210 -390 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 210 -340 0 1 {name=l16 lab=VDDA}
C {lab_pin.sym} 210 -180 0 1 {name=l17 lab=VSS}
C {lab_wire.sym} 280 -260 0 0 {name=l18 lab=EN_N}
