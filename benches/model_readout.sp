* model_readout bench: follower transfer and sample-and-hold for the model
* ============================================================================
* model_readout.sp    follower transfer and sample-and-hold levels
* ============================================================================

.include $ROOT/build/spice/drivers.spice
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/bias.sp
.include $ROOT/benches/model_drive.sp

.param t_ramp = 2u

* Supplies: DC for the sweep, a ramp for each transient
Vdda   VDDA  0  dc {vdd} pwl(0 0 {t_ramp} {vdd})
Vddd   VDDD  0  dc {vdd} pwl(0 0 {t_ramp} {vdd})
Vbias  VIB   0  dc {vdd} pwl(0 0 {t_ramp} {vdd})

* FD set through PD and the open shutter, VDDA less vdrop
Vdrop  VDDA  PD_SET  dc 0
Rpd    PD_SET  PD  10k
xpd    PD 0 photodiode iph=0

* Pixel selected, shutter open; the sample switch tracks over 3 to 5 us
* and the reset switch over 5.5 to 7 us
Vdec   L_DEC  0  dc {vdd}
Vwr    L_WR   0  dc {vdd}
Vrst   L_RST  0  dc 0
Vsh    L_SH   0  dc {vdd}
Vsel   L_SEL  0  dc 0
Vfr    L_FR   0  dc 0
Vshs   L_SHS  0  dc {vdd} pwl(0 0 {t_ramp} {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd})
Vshr   L_SHR  0  dc {vdd} pwl(0 0 {t_ramp} {vdd} 5.5u {vdd} 5.501u 0 7u 0 7.001u {vdd})
Vclk   L_CLK  0  dc {vdd}
xdrive L_DEC L_WR L_RST L_SH L_SEL L_FR L_SHS L_SHR L_CLK
+      DEC WR RST_N_PIX SH_N SEL FR_N SHS SHS_N SHR SHR_N CMP_CLK VDDD 0 IB_IDLE model_drive

* Sink on, preamp off
Vens   L_ENS  0  dc 0
Rens   L_ENS  I_ENS  1k
xens   I_ENS  0 0 VDDD VDDD EN_SINK sky130_fd_sc_hd__inv_1
Vena   L_ENA  0  dc {vdd}
Rena   L_ENA  I_ENA  1k
xena   I_ENA  0 0 VDDD VDDD EN_AMP  sky130_fd_sc_hd__inv_1
xbias  IB_AMP IB_SINK VIB 0 bench_bias iref=1.5u
* The column's idle bias: select drivers' low rail and bus keeper
xbias_idle IB_IDLE NC_IDLE VIB 0 bench_bias iref=100n
xidle      IB_IDLE BUS 0 idle_bias
Vthr   VTHR_SRC 0 dc 1
Rthr   VTHR_SRC VTHR 1k

xpix PD BUS DEC SEL WR FR_N RST_N_PIX SH_N VDDA 0 pixel
xcore BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N
+ CMP CMP_N VS VR VDDA 0 core
Cw_bus BUS 0 20f
Cadc_s VS  0 20f
Cadc_r VR  0 20f

.save v(xpix.fd) v(bus) v(vs) v(vr)

.options klu

.control
set num_threads=1

* FD to BUS
dc vdrop 0 0.6 0.02
wrdata follower.txt v(xpix.fd) v(bus)

* Sample-and-hold at several levels, each from a supply ramp
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3
  alter vdrop dc=$level
  tran 2n 8u 0 20n
  meas tran bus_v find v(bus) at=4.9u
  meas tran vs_v  find v(vs)  at=7.6u
  meas tran vr_v  find v(vr)  at=7.6u
  meas tran fd_v  find v(xpix.fd) at=4.9u
  echo "sh_point = $level $&fd_v $&bus_v $&vs_v $&vr_v"
end
rusage totalcputime
.endc
.end
