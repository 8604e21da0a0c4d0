* ============================================================================
* bias.sp             bench bias currents and threshold replica
* ============================================================================

* A shared reference mirrored out by PMOS devices, as the array's bias block
* would be. Each output saturates at its own supply when the block it feeds
* opens the path, so a disabled block draws nothing.
.subckt bench_bias OUT_A OUT_B VSUPPLY VSS iref=1.5u
Iref       PBIAS  VSS      {iref}
Xref       PBIAS  PBIAS  VREF  VREF sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Vref_sup   VREF   VSS      {vdd}
Xout_a     OUT_A  PBIAS  VSUPPLY VSUPPLY sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xout_b     OUT_B  PBIAS  VSUPPLY VSUPPLY sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_bias

* Threshold replica: the pixel's follower and select on a copy of the sink,
* its gate held a fixed step below the supply. PD drives FD through the
* open shutter, so no current flows into the gate.
.subckt threshold_replica VTHR VGATE IBIAS VDDR VSS
xreplica  VGATE VTHR VSS VDDR VSS VDDR VDDR VSS VDDR VSS pixel
xsink     VTHR IBIAS VDDR VDDR VSS sink
.ends threshold_replica
