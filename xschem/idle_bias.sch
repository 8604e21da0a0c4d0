v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* idle_bias.sch       select low level and bus keeper
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {SEL_LO takes the array's 25 nA idle reference and
is the select drivers' low rail} 0 -560 0 0 0.2 0.2 {}
T {1/0.15 lvt, diode-connected: a narrow copy of the
select (16/0.15). An idle select whose source sits at
the sink's 0.15 V bus floor carries 16 x 25 nA x
exp(-0.15 V / nUT), about 5 nA} 160 -220 0 0 0.2 0.2 {}
T {2/0.15 lvt keeper: sinks 50 nA from the bus while the
sink is off. The bus rises until the eight idle selects
share it, at nUT ln(8 x 16 / 2), about 0.14 V, next to
the floor, so an idle follower carries 5 to 6 nA either
way and its source settles within 250 ns of a read or a
reset} 640 -220 0 0 0.2 0.2 {}
N 0 -420 420 -420 {lab=SEL_LO}
N 420 -420 420 -380 {lab=SEL_LO}
N 420 -380 420 -330 {lab=SEL_LO}
N 380 -300 340 -300 {lab=SEL_LO}
N 340 -300 340 -380 {lab=SEL_LO}
N 340 -380 420 -380 {lab=SEL_LO}
N 420 -380 600 -380 {lab=SEL_LO}
N 600 -380 600 -300 {lab=SEL_LO}
N 600 -300 680 -300 {lab=SEL_LO}
N 720 -330 720 -420 {lab=BUS}
N 720 -420 900 -420 {lab=BUS}
N 420 -270 420 0 {lab=VSS}
N 720 -270 720 0 {lab=VSS}
N 0 0 420 0 {lab=VSS}
N 420 0 720 0 {lab=VSS}
N 420 -300 450 -300 {lab=VSS}
N 720 -300 750 -300 {lab=VSS}
C {iopin.sym} 0 -420 0 1 {name=p1 lab=SEL_LO}
C {iopin.sym} 900 -420 0 0 {name=p2 lab=BUS}
C {iopin.sym} 0 0 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MD
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=MK
L=0.15
W=6.4
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 450 -300 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 750 -300 0 1 {name=l2 lab=VSS}
