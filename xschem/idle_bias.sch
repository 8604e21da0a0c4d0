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
T {6.4/0.15 lvt keeper in two fingers, sized for 64 nA
from the bus, 8 nA an idle follower. Its drain sits at
the low bus (0.14 to 0.19 V) and the diode's at 0.28 to
0.45 V, and at L = 0.15 um that sets the current: the
idle bench measures 27 to 71 nA, 1.4 to 20 nA a
follower over the corners, with the sink on or off.
A source reset at a checkpoint settles to 1 mV in 0.76
to 1.06 us, after the release} 640 -240 0 0 0.2 0.2 {}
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
