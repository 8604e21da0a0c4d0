* model_relax bench: slow drift of FD after a release, dark and lit
* ============================================================================
* model_relax.sp      FD drift after a release, no reads
* ============================================================================

.include $ROOT/build/spice/drivers.spice
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/bias.sp
.include $ROOT/benches/model_drive.sp

.param t_ramp = 2u

* Supplies from a ramp
Vdda   VDDA  0  pwl(0 0 {t_ramp} {vdd})
Vddd   VDDD  0  pwl(0 0 {t_ramp} {vdd})
Vbias  VIB   0  pwl(0 0 {t_ramp} {vdd})

* Line complements: stores set from 3 us, reset from 3.75 us, the release
* at 4.5 us; no read follows
Vdec   L_DEC  0  pwl(0 0 {t_ramp} {vdd} 3u {vdd} 3.001u 0 4.4u 0 4.401u {vdd})
Vwr    L_WR   0  pwl(0 0 {t_ramp} {vdd} 3.25u {vdd} 3.251u 0 3.5u 0 3.501u {vdd}
+                     4.5u {vdd} 4.501u 0 4.75u 0 4.751u {vdd})
Vrst   L_RST  0  pwl(0 0 3.75u 0 3.751u {vdd} 4.75u {vdd} 4.751u 0)
Vsh    L_SH   0  pwl(0 0 {t_ramp} {vdd})
Vsel   L_SEL  0  pwl(0 0 {t_ramp} {vdd})
Vfr    L_FR   0  dc 0
Vshs   L_SHS  0  pwl(0 0 {t_ramp} {vdd})
Vshr   L_SHR  0  pwl(0 0 {t_ramp} {vdd})
Vclk   L_CLK  0  pwl(0 0 {t_ramp} {vdd})
xdrive L_DEC L_WR L_RST L_SH L_SEL L_FR L_SHS L_SHR L_CLK
+      DEC WR RST_N_PIX SH_N SEL FR_N SHS SHS_N SHR SHR_N CMP_CLK VDDD 0 IB_IDLE model_drive

* Pixels from dark to bright on an idle bus
xpd0 PD0 0 photodiode iph=0
xpd1 PD1 0 photodiode iph=1p
xpd2 PD2 0 photodiode iph=2.5p
xpd3 PD3 0 photodiode iph=6p
xpd4 PD4 0 photodiode iph=15p
xpd5 PD5 0 photodiode iph=40p
xpd6 PD6 0 photodiode iph=100p
xpd7 PD7 0 photodiode iph=250p
xpix0 PD0 BUS DEC SEL WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix1 PD1 BUS DEC SEL WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix2 PD2 BUS DEC SEL WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix3 PD3 BUS DEC SEL WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix4 PD4 BUS DEC SEL WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix5 PD5 BUS DEC SEL WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix6 PD6 BUS DEC SEL WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xpix7 PD7 BUS DEC SEL WR FR_N RST_N_PIX SH_N VDDA 0 pixel
Vens   L_ENS  0  pwl(0 0 {t_ramp} {vdd})
Rens   L_ENS  I_ENS  1k
xens   I_ENS  0 0 VDDD VDDD EN_SINK sky130_fd_sc_hd__inv_1
Vena   L_ENA  0  pwl(0 0 {t_ramp} {vdd})
Rena   L_ENA  I_ENA  1k
xena   I_ENA  0 0 VDDD VDDD EN_AMP  sky130_fd_sc_hd__inv_1
xbias  IB_AMP IB_SINK VIB 0 bench_bias iref=1.5u
* The column's idle bias: select drivers' low rail and bus keeper
xbias_idle IB_IDLE NC_IDLE VIB 0 bench_bias iref=100n
xidle      IB_IDLE BUS 0 idle_bias
Vthr   VTHR_SRC 0 pwl(0 0 {t_ramp} 1)
Rthr   VTHR_SRC VTHR 1k
xcore BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N
+ CMP CMP_N VS VR VDDA 0 core
Cw_bus BUS 0 20f

.save v(xpix0.fd) v(xpix1.fd) v(xpix2.fd) v(xpix3.fd)
.save v(xpix4.fd) v(xpix5.fd) v(xpix6.fd) v(xpix7.fd)

.options klu
.tran 2n 660u 0 1u

.control
set num_threads=1
run
wrdata relax.txt v(xpix0.fd) v(xpix1.fd) v(xpix2.fd) v(xpix3.fd) v(xpix4.fd) v(xpix5.fd) v(xpix6.fd) v(xpix7.fd)
rusage totalcputime
.endc
.end
