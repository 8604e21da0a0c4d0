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
T {SEL_LO takes the array's 100 nA idle reference and
is the select drivers' low rail} 0 -600 0 0 0.2 0.2 {}
T {10/0.15 lvt in two fingers, diode-connected: a
copy of the select's fingers. 100 nA keeps the rail
stiff: a falling select line dumps about 70 fC into it,
and the rail is back within 0.5 us, before the release
that follows a window's last slot} 100 -240 0 0 0.2 0.2 {}
T {6.4/0.15 lvt keeper in two fingers: sinks 64 nA from
the bus. With the sink off the bus rises until the eight
idle selects share it, 8 nA each, close to where the
sink's floor holds the bus when it is on, so an idle
follower keeps its current either way, and its source
settles within the 250 ns between a checkpoint's reset
and its release} 640 -240 0 0 0.2 0.2 {}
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
W=10
nf=2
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
