v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cds_sh.sch  correlated double sample-and-hold} 40 -760 0 0 0.5 0.5 {}
T {Signal sample: opens first, holds the mantissa level} 180 -640 0 0 0.3 0.3 {}
T {Reset sample: opens second, holds the reset level} 760 -640 0 0 0.3 0.3 {}
T {lvt pair: NMOS passes to 0.95 V at ss_cold, PMOS takes over above} 180 -140 0 0 0.2 0.2 {}
T {S and R drawn alike so their pedestals cancel in VR - VS} 180 -115 0 0 0.2 0.2 {}
C {iopin.sym} 60 -560 0 0 {name=p1 lab=BUS}
C {ipin.sym} 60 -530 0 0 {name=p2 lab=SHS}
C {ipin.sym} 60 -500 0 0 {name=p3 lab=SHS_N}
C {ipin.sym} 60 -470 0 0 {name=p4 lab=SHR}
C {ipin.sym} 60 -440 0 0 {name=p5 lab=SHR_N}
C {opin.sym} 60 -400 0 0 {name=p6 lab=VS}
C {opin.sym} 60 -370 0 0 {name=p7 lab=VR}
C {iopin.sym} 60 -330 0 0 {name=p8 lab=VDDA}
C {iopin.sym} 60 -300 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -500 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -530 0 1 {name=l1 lab=BUS}
C {lab_pin.sym} 240 -500 0 0 {name=l2 lab=SHS}
C {lab_pin.sym} 280 -470 0 1 {name=l3 lab=VS}
C {lab_pin.sym} 280 -500 0 1 {name=l4 lab=VSS}
T {0.42/0.15: least charge, 2 ns into C_S} 300 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -340 0 0 {name=MSP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -370 0 1 {name=l5 lab=BUS}
C {lab_pin.sym} 240 -340 0 0 {name=l6 lab=SHS_N}
C {lab_pin.sym} 280 -310 0 1 {name=l7 lab=VS}
C {lab_pin.sym} 280 -340 0 1 {name=l8 lab=VDDA}
T {0.42/0.35: least lvt PMOS, top of range} 300 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -420 0 0 {name=CS model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -450 0 0 {name=l9 lab=VS}
C {lab_pin.sym} 480 -390 0 0 {name=l10 lab=VSS}
T {9 x 9 um: 170 fF, kT/C 5 uV, droop < 0.2 mV} 500 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -500 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -530 0 1 {name=l11 lab=BUS}
C {lab_pin.sym} 820 -500 0 0 {name=l12 lab=SHR}
C {lab_pin.sym} 860 -470 0 1 {name=l13 lab=VR}
C {lab_pin.sym} 860 -500 0 1 {name=l14 lab=VSS}
T {as MSN} 880 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -340 0 0 {name=MRP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -370 0 1 {name=l15 lab=BUS}
C {lab_pin.sym} 820 -340 0 0 {name=l16 lab=SHR_N}
C {lab_pin.sym} 860 -310 0 1 {name=l17 lab=VR}
C {lab_pin.sym} 860 -340 0 1 {name=l18 lab=VDDA}
T {as MSP} 880 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -420 0 0 {name=CR model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 -450 0 0 {name=l19 lab=VR}
C {lab_pin.sym} 1060 -390 0 0 {name=l20 lab=VSS}
T {as CS, placed beside it} 1080 -430 0 0 0.2 0.2 {}
