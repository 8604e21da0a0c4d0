* column bench: eight pixels over two frames back to back, the second judged
* ============================================================================
* column.sp           whole column transient at one corner
* ============================================================================

.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/bias.sp
.include $ROOT/build/spice/drivers.spice
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/column.sp

.param t_ramp   = 2u
.param t_reset  = 3u
.param t_start  = 4.1u
.param step     = 0.12

* Supplies from a ramp
Vdda      VDDA   0  pwl(0 0 {t_ramp} {vdd})
Vddd      VDDD   0  pwl(0 0 {t_ramp} {vdd})
Vbias     VIB    0  pwl(0 0 {t_ramp} {vdd})
Vddr      VDDR   0  pwl(0 0 {t_ramp} {vdd})

* Clock: 4 MHz, 1.1 ns edges (10-90 %), through its source resistance.
* Smooth edges set no breakpoints, so an idle edge costs a few time points
* where a pulse source's restarts cost about twenty.
Bclk      CLK_SRC    0  V = {vdd}*0.5*(1+tanh(80*sin(2*pi*4e6*(time-0.5n))))
Rclk      CLK_SRC    CLK    1k
Vrst      RST_SRC    0  pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
Rrst      RST_SRC    RST_N  1k
Vstart    START_SRC  0  pwl(0 0 {t_start} 0 {t_start+1n} {vdd})
Rstart    START_SRC  START  1k

* Bias currents; the replica's is the array's, not the column's
xbias     IB_AMP IB_SINK VIB 0 bench_bias iref=1.5u
xbias_rep IB_REP NC_REP  VDDR 0 bench_bias iref=1.5u
* The idle reference is always on: every column keeps its idle followers biased
xbias_idle IB_IDLE NC_IDLE VIB 0 bench_bias iref=100n
Vgate     VGATE_SRC  0  pwl(0 0 {t_ramp} {vdd-step})
Rgate     VGATE_SRC  VGATE  10k
xreplica  VTHR_REP VGATE IB_REP VDDR 0 threshold_replica
Rthr      VTHR_REP   VTHR   1k

* Photodiodes: the 100 pA pixel sits in the last slot of each window
xpd0 PD0 0 photodiode iph=50p
xpd1 PD1 0 photodiode iph=0
xpd2 PD2 0 photodiode iph=25p
xpd3 PD3 0 photodiode iph=1.5625p
xpd4 PD4 0 photodiode iph=12.5p
xpd5 PD5 0 photodiode iph=3.125p
xpd6 PD6 0 photodiode iph=6.25p
xpd7 PD7 0 photodiode iph=100p

* Column
xcol PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 CLK RST_N START IB_AMP IB_SINK IB_IDLE VTHR
+ VS VR EXP0 EXP1 EXP2 PIX0 PIX1 PIX2 VALID VDDA VDDD 0 column

* Next stages: converter inputs and readout logic
Cadc_s    VS     0  20f
Cadc_r    VR     0  20f
Cexp0     EXP0   0  5f
Cexp1     EXP1   0  5f
Cexp2     EXP2   0  5f
Cpix0     PIX0   0  5f
Cpix1     PIX1   0  5f
Cpix2     PIX2   0  5f
Cvalid    VALID  0  5f

.save v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)
.save v(xcol.xpix0.fd) v(xcol.xpix1.fd) v(xcol.xpix2.fd) v(xcol.xpix3.fd)
.save v(xcol.xpix4.fd) v(xcol.xpix5.fd) v(xcol.xpix6.fd) v(xcol.xpix7.fd)
.save v(xcol.xpix0.q) v(xcol.xpix1.q) v(xcol.xpix2.q) v(xcol.xpix3.q)
.save v(xcol.xpix4.q) v(xcol.xpix5.q) v(xcol.xpix6.q) v(xcol.xpix7.q)
.save v(xcol.wr0) v(xcol.wr1) v(xcol.wr2) v(xcol.wr3)
.save v(xcol.wr4) v(xcol.wr5) v(xcol.wr6) v(xcol.wr7)
.save v(xcol.dec) v(xcol.rst_n_pix) v(xcol.sh_n) v(xcol.bus) v(vthr) v(xcol.cmp) v(xcol.cmp_clk)
.save v(vs) v(vr) v(exp0) v(exp1) v(exp2) v(pix0) v(pix1) v(pix2) v(valid)
.save v(vdda) i(vdda) i(vbias) v(xcol.en_sink) v(xcol.en_amp)

* Each clock edge costs about 20 time points. At reltol 1e-3 the steady
* frame moved 0.66 points of rebuild at ff_hot against 1e-4; 3e-4 holds within
* 0.22 at tt and ff_hot and is recorded against 3e-5 in the table of simulator
* tolerances. Device bypass stays off: it skips the slow ramps of integrating
* pixels and relaxing followers.
* START holds, so frames of 2782 cycles (695.5 us) run back to back from
* about 4.75 us; the second frame's last read ends near 1395.8 us.
.options reltol=3e-4 klu
.tran 2n 1397u 0 50n

.control
set num_threads=1
run
write column.raw
rusage totalcputime
.endc
.end
