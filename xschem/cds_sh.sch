v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* cds_sh.sch          correlated double sample-and-hold
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Signal sample: opens first, holds the mantissa level} 400 -1200 0 0 0.3 0.3 {}
T {0.42/0.35: least lvt PMOS, top of range} 600 -1100 0 0 0.2 0.2 {}
T {0.42/0.15: least charge, 2 ns into C_S} 600 -710 0 0 0.2 0.2 {}
T {9 x 9 um: 170 fF, kT/C 5 uV, droop < 0.2 mV} 970 -850 0 0 0.2 0.2 {}
T {Reset sample: opens second, holds the reset level} 600 -610 0 0 0.3 0.3 {}
T {as MSP} 600 -550 0 0 0.2 0.2 {}
T {as MSN} 600 -160 0 0 0.2 0.2 {}
T {as CS, placed beside it} 970 -300 0 0 0.2 0.2 {}
T {lvt pair: NMOS passes to 0.95 V at ss_cold, PMOS takes over above} 920 -110 0 0 0.2 0.2 {}
T {S and R drawn alike so their pedestals cancel in VR - VS} 920 -85 0 0 0.2 0.2 {}
N 0 -625 300 -625 {lab=BUS}
N 300 -900 300 -625 {lab=BUS}
N 300 -625 300 -350 {lab=BUS}
N 490 -1030 490 -900 {lab=BUS}
N 490 -900 490 -770 {lab=BUS}
N 550 -1030 550 -900 {lab=VS}
N 550 -900 550 -770 {lab=VS}
N 300 -900 490 -900 {lab=BUS}
N 550 -900 840 -900 {lab=VS}
N 840 -900 1500 -900 {lab=VS}
N 520 -1030 520 -1000 {lab=VDDA}
N 520 -800 520 -770 {lab=VSS}
N 0 -1110 520 -1110 {lab=SHS_N}
N 520 -1110 520 -1070 {lab=SHS_N}
N 520 -730 520 -700 {lab=SHS}
N 480 -700 520 -700 {lab=SHS}
N 840 -900 840 -870 {lab=VS}
N 840 -810 840 -780 {lab=VSS}
N 840 -780 880 -780 {lab=VSS}
N 490 -480 490 -350 {lab=BUS}
N 490 -350 490 -220 {lab=BUS}
N 550 -480 550 -350 {lab=VR}
N 550 -350 550 -220 {lab=VR}
N 300 -350 490 -350 {lab=BUS}
N 550 -350 840 -350 {lab=VR}
N 840 -350 1500 -350 {lab=VR}
N 520 -480 520 -450 {lab=VDDA}
N 520 -250 520 -220 {lab=VSS}
N 520 -550 520 -520 {lab=SHR_N}
N 480 -550 520 -550 {lab=SHR_N}
N 0 -140 520 -140 {lab=SHR}
N 520 -180 520 -140 {lab=SHR}
N 840 -350 840 -320 {lab=VR}
N 840 -260 840 0 {lab=VSS}
N 0 0 840 0 {lab=VSS}
C {iopin.sym} 0 -625 0 1 {name=p1 lab=BUS}
C {ipin.sym} 0 -685 0 0 {name=p2 lab=SHS}
C {ipin.sym} 0 -1110 0 0 {name=p3 lab=SHS_N}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=SHR}
C {ipin.sym} 0 -565 0 0 {name=p5 lab=SHR_N}
C {opin.sym} 1500 -900 0 0 {name=p6 lab=VS}
C {opin.sym} 1500 -350 0 0 {name=p7 lab=VR}
C {iopin.sym} 0 -1250 0 1 {name=p8 lab=VDDA}
C {iopin.sym} 0 0 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -750 3 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -1050 3 1 {name=MSP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -840 0 0 {name=CS model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -200 3 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -500 3 1 {name=MRP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -290 0 0 {name=CR model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -1000 1 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 520 -800 3 1 {name=l2 lab=VSS}
C {lab_pin.sym} 480 -700 0 0 {name=l3 lab=SHS}
C {lab_pin.sym} 880 -780 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 520 -450 1 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 520 -250 3 1 {name=l6 lab=VSS}
C {lab_pin.sym} 480 -550 0 0 {name=l7 lab=SHR_N}
