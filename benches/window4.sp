* window4 bench: the whole column from checkpoint 3's release to checkpoint 4
* ============================================================================
* window4.sp          column decisions in window 4, pixels graded
* ============================================================================

.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/bias.sp
.include $ROOT/build/spice/drivers.spice
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/core.sp

* The frame's release stands for checkpoint 3's and every pixel starts with
* exponent 3, so window 4 follows 32 us after it. The frame start (stores
* set, a reset-level read, 22.5 us in all) runs before the release. ngspice
* keeps a model's first definition, so this one must come ahead of the
* column's.
.model column_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_window4.vvp"] delay=55n
.include $ROOT/spice/column.sp

.param t_ramp   = 2u
.param t_reset  = 3u
.param t_start  = 4.1u
* Checkpoint 4's reset pulse ends near 67.56 us, and its checks 1.2 us later
.param t_stop   = 69.25u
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

* Photodiodes
* Each pixel's current sets its drop at its own strobe, 32.375 us + i us
* after the release, from the capacitance that PD and FD present together;
* the drop is the integrated fall, without the pull of the pixel's select.
* Pixel 0 sits 130 mV below its release at its strobe; the others run from
* well above the threshold to well below it, in mixed order. The post
* measures pixel 0's drop and reruns with c_pixel corrected where it is off;
* the default is the typical corner's.
.param c_pixel  = 26.35f
.param strobe0  = 32.375u
.param drop0    = 130m
.param drop1    = 100m
.param drop2    = 90m
.param drop3    = 170m
.param drop4    = 80m
.param drop5    = 110m
.param drop6    = 60m
.param drop7    = 70m
xpd0 PD0 0 photodiode iph={c_pixel*drop0/strobe0}
xpd1 PD1 0 photodiode iph={c_pixel*drop1/(strobe0+1u)}
xpd2 PD2 0 photodiode iph={c_pixel*drop2/(strobe0+2u)}
xpd3 PD3 0 photodiode iph={c_pixel*drop3/(strobe0+3u)}
xpd4 PD4 0 photodiode iph={c_pixel*drop4/(strobe0+4u)}
xpd5 PD5 0 photodiode iph={c_pixel*drop5/(strobe0+5u)}
xpd6 PD6 0 photodiode iph={c_pixel*drop6/(strobe0+6u)}
xpd7 PD7 0 photodiode iph={c_pixel*drop7/(strobe0+7u)}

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
.save v(xcol.sel0) v(xcol.sel1) v(xcol.sel2) v(xcol.sel3)
.save v(xcol.sel4) v(xcol.sel5) v(xcol.sel6) v(xcol.sel7)
.save v(xcol.dec) v(xcol.rst_n_pix) v(xcol.sh_n) v(xcol.cmp_clk) v(xcol.cmp)
.save v(xcol.bus) v(vthr) v(vdda)

* reltol 3e-4 as in the column bench, recorded against 3e-5 in the table of
* simulator tolerances. At 1e-3 a strobe at fs_hot was crossed in one 151 ps
* step, over the 100 ps that the post allows.
.options reltol=3e-4 klu
.tran 2n {t_stop} 0 50n

.control
set num_threads=1
run
write window4.raw
rusage totalcputime
.endc
.end
