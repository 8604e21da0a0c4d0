* model_threshold bench: the comparator's threshold seen at FD
* ============================================================================
* model_threshold.sp  comparator threshold as charge on a floating FD
* ============================================================================

.include $ROOT/build/spice/drivers.spice
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/bias.sp
.include $ROOT/benches/model_drive.sp

.param t_ramp = 2u
.param step   = 0.12

* Photocurrents, one a pixel, set for each pass
.param iph0 = 40p
.param iph1 = 45p
.param iph2 = 50p
.param iph3 = 55p
.param iph4 = 60p
.param iph5 = 65p
.param iph6 = 70p
.param iph7 = 75p

* Supplies from a ramp
Vdda   VDDA  0  pwl(0 0 {t_ramp} {vdd})
Vddd   VDDD  0  pwl(0 0 {t_ramp} {vdd})
Vbias  VIB   0  pwl(0 0 {t_ramp} {vdd})
Vddr   VDDR  0  pwl(0 0 {t_ramp} {vdd})

* Every store set from 3 us, reset from 3.75 us, the release at 4.5 us;
* then one slot a pixel from 40 us, as a window runs them: select for
* 0.75 us, the strobe over its last 0.25 us. The strobe ramps in 100 ps, as
* the logic's bridge does in the column: with 1 ns edges a strobe's rise was
* crossed in steps of up to 82.5 ps at tt, with 100 ps edges 42.7 ps.
Vdec   L_DEC  0  pwl(0 0 {t_ramp} {vdd} 3u {vdd} 3.001u 0 4.4u 0 4.401u {vdd})
Vwr    L_WR   0  pwl(0 0 {t_ramp} {vdd} 3.25u {vdd} 3.251u 0 3.5u 0 3.501u {vdd}
+                     4.5u {vdd} 4.501u 0 4.75u 0 4.751u {vdd})
Vrst   L_RST  0  pwl(0 0 3.75u 0 3.751u {vdd} 4.75u {vdd} 4.751u 0)
Vsh    L_SH   0  pwl(0 0 {t_ramp} {vdd})
Vsel   L_SEL  0  pwl(0 0 {t_ramp} {vdd})
Vfr    L_FR   0  dc 0
Vshs   L_SHS  0  pwl(0 0 {t_ramp} {vdd})
Vshr   L_SHR  0  pwl(0 0 {t_ramp} {vdd})
Vclk   L_CLK  0  pulse({vdd} 0 40.5u 100p 100p 0.25u 1u)
xdrive L_DEC L_WR L_RST L_SH L_SEL L_FR L_SHS L_SHR L_CLK
+      DEC WR RST_N_PIX SH_N SEL_NONE FR_N SHS SHS_N SHR SHR_N CMP_CLK VDDD 0 IB_IDLE model_drive

* Each pixel's own select
Vsel0  L_SEL0  0  pwl(0 0 {t_ramp} {vdd} 40u {vdd} 40.001u 0 40.75u 0 40.751u {vdd})
Rsel0  L_SEL0  I_SEL0  1k
xsel0  I_SEL0  IB_IDLE 0 VDDD VDDD SEL0 sky130_fd_sc_hd__inv_1
Cw_sel0 SEL0 0 8f
Vsel1  L_SEL1  0  pwl(0 0 {t_ramp} {vdd} 41u {vdd} 41.001u 0 41.75u 0 41.751u {vdd})
Rsel1  L_SEL1  I_SEL1  1k
xsel1  I_SEL1  IB_IDLE 0 VDDD VDDD SEL1 sky130_fd_sc_hd__inv_1
Cw_sel1 SEL1 0 8f
Vsel2  L_SEL2  0  pwl(0 0 {t_ramp} {vdd} 42u {vdd} 42.001u 0 42.75u 0 42.751u {vdd})
Rsel2  L_SEL2  I_SEL2  1k
xsel2  I_SEL2  IB_IDLE 0 VDDD VDDD SEL2 sky130_fd_sc_hd__inv_1
Cw_sel2 SEL2 0 8f
Vsel3  L_SEL3  0  pwl(0 0 {t_ramp} {vdd} 43u {vdd} 43.001u 0 43.75u 0 43.751u {vdd})
Rsel3  L_SEL3  I_SEL3  1k
xsel3  I_SEL3  IB_IDLE 0 VDDD VDDD SEL3 sky130_fd_sc_hd__inv_1
Cw_sel3 SEL3 0 8f
Vsel4  L_SEL4  0  pwl(0 0 {t_ramp} {vdd} 44u {vdd} 44.001u 0 44.75u 0 44.751u {vdd})
Rsel4  L_SEL4  I_SEL4  1k
xsel4  I_SEL4  IB_IDLE 0 VDDD VDDD SEL4 sky130_fd_sc_hd__inv_1
Cw_sel4 SEL4 0 8f
Vsel5  L_SEL5  0  pwl(0 0 {t_ramp} {vdd} 45u {vdd} 45.001u 0 45.75u 0 45.751u {vdd})
Rsel5  L_SEL5  I_SEL5  1k
xsel5  I_SEL5  IB_IDLE 0 VDDD VDDD SEL5 sky130_fd_sc_hd__inv_1
Cw_sel5 SEL5 0 8f
Vsel6  L_SEL6  0  pwl(0 0 {t_ramp} {vdd} 46u {vdd} 46.001u 0 46.75u 0 46.751u {vdd})
Rsel6  L_SEL6  I_SEL6  1k
xsel6  I_SEL6  IB_IDLE 0 VDDD VDDD SEL6 sky130_fd_sc_hd__inv_1
Cw_sel6 SEL6 0 8f
Vsel7  L_SEL7  0  pwl(0 0 {t_ramp} {vdd} 47u {vdd} 47.001u 0 47.75u 0 47.751u {vdd})
Rsel7  L_SEL7  I_SEL7  1k
xsel7  I_SEL7  IB_IDLE 0 VDDD VDDD SEL7 sky130_fd_sc_hd__inv_1
Cw_sel7 SEL7 0 8f

* Sink and preamp on 9 us ahead of the first slot
Vens   L_ENS  0  pwl(0 0 {t_ramp} {vdd} 31u {vdd} 31.001u 0)
Rens   L_ENS  I_ENS  1k
xens   I_ENS  0 0 VDDD VDDD EN_SINK sky130_fd_sc_hd__inv_1
Vena   L_ENA  0  pwl(0 0 {t_ramp} {vdd} 31u {vdd} 31.001u 0)
Rena   L_ENA  I_ENA  1k
xena   I_ENA  0 0 VDDD VDDD EN_AMP  sky130_fd_sc_hd__inv_1
xbias  IB_AMP IB_SINK VIB 0 bench_bias iref=1.5u
* The column's idle bias: select drivers' low rail and bus keeper
xbias_idle IB_IDLE NC_IDLE VIB 0 bench_bias iref=100n
xidle      IB_IDLE BUS 0 idle_bias

* Threshold from the replica, as the column bench makes it
xbias_rep IB_REP NC_REP  VDDR 0 bench_bias iref=1.5u
Vgate     VGATE_SRC  0  pwl(0 0 {t_ramp} {vdd-step})
Rgate     VGATE_SRC  VGATE  10k
xreplica  VTHR_REP VGATE IB_REP VDDR 0 threshold_replica
Rthr      VTHR_REP   VTHR   1k

* Eight pixels on the bus
xpd0  PD0 0 photodiode iph={iph0}
xpd1  PD1 0 photodiode iph={iph1}
xpd2  PD2 0 photodiode iph={iph2}
xpd3  PD3 0 photodiode iph={iph3}
xpd4  PD4 0 photodiode iph={iph4}
xpd5  PD5 0 photodiode iph={iph5}
xpd6  PD6 0 photodiode iph={iph6}
xpd7  PD7 0 photodiode iph={iph7}
xpix0 PD0 BUS DEC SEL0 WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix1 PD1 BUS DEC SEL1 WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix2 PD2 BUS DEC SEL2 WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix3 PD3 BUS DEC SEL3 WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix4 PD4 BUS DEC SEL4 WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix5 PD5 BUS DEC SEL5 WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix6 PD6 BUS DEC SEL6 WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix7 PD7 BUS DEC SEL7 WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xcore BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N
+ CMP CMP_N VS VR VDDA 0 core
Cw_bus BUS 0 20f
Ccmp   CMP 0 2f

.save v(cmp) v(vdda) v(xpix0.fd) v(xpix1.fd) v(xpix2.fd) v(xpix3.fd)
.save v(xpix4.fd) v(xpix5.fd) v(xpix6.fd) v(xpix7.fd) v(cmp_clk)

.options klu
.tran 2n 48.5u 0 50n

.control
set num_threads=1
run
wrdata threshold.txt v(cmp) v(vdda) v(xpix0.fd) v(xpix1.fd) v(xpix2.fd) v(xpix3.fd) v(xpix4.fd) v(xpix5.fd) v(xpix6.fd) v(xpix7.fd)
write threshold_strobe.raw v(cmp_clk) v(vdda)
rusage totalcputime
.endc
.end
