* inl bench: photocharges in equal steps, each read by the CDS sequence
* ============================================================================
* inl.sp              mantissa linearity over 0 to 0.5 V of output
* ============================================================================

.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/bias.sp
.include $ROOT/benches/pixel_drive.sp
.include $ROOT/build/spice/drivers.spice

* Exposure steps of 0.75 us at 1 nA; each run resets, exposes and reads
.param texp    = 0
.param t_ramp  = 2u
.param t_rel   = 5.2u
.param t_close = {t_rel + texp}
.param t_read  = {t_close + 1u}

Vdda  VDDA  0  pwl(0 0 {t_ramp} {vdd})
Vib   VIB   0  pwl(0 0 {t_ramp} {vdd})
xbias IB_SINK IB_AMP VIB 0 bench_bias iref=1.5u

* Idle bias as in the column: the always-on reference, the select drivers'
* low rail and the bus keeper
xbias_idle IB_IDLE NC_IDLE VIB 0 bench_bias iref=100n
xidle      IB_IDLE BUS 0 idle_bias

* Store set, reset, release at t_rel, expose, close, read
Vdec  DEC_S  0  pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
Vwr   WR_S   0  pwl(0 0 3.2u 0 3.201u {vdd} 3.5u {vdd} 3.501u 0 5u 0 5.001u {vdd} {t_rel} {vdd} {t_rel+1n} 0)
Vrst  RST_S  0  pwl(0 {vdd} 3u {vdd} 3.001u 0 5.4u 0 5.401u {vdd})
Vsh   SH_S   0  pwl(0 0 {t_close} 0 {t_close+1n} {vdd})
Vsel  SEL_S  0  pwl(0 0 {t_read} 0 {t_read+1n} {vdd})
Vfr   FR_S   0  pwl(0 {vdd} {t_read+1.75u} {vdd} {t_read+1.751u} 0 {t_read+2u} 0 {t_read+2.001u} {vdd})
Vshs  SHS_S  0  pwl(0 0 {t_read} 0 {t_read+1n} {vdd} {t_read+1.5u} {vdd} {t_read+1.501u} 0)
Vshr  SHR_S  0  pwl(0 0 {t_read+2u} 0 {t_read+2.001u} {vdd} {t_read+3.5u} {vdd} {t_read+3.501u} 0)
Ven   EN_S   0  pwl(0 0 5u 0 5.001u {vdd})
xdrive DEC_S WR_S RST_S SH_S SEL_S FR_S SHS_S SHR_S EN_S
+ DEC WR RST_N SH_N SEL FR_N SHS SHS_N SHR SHR_N EN VDDA 0 IB_IDLE pixel_drive

* Pixel under test, seven idle pixels on the bus
xpd0   PD0 0 photodiode iph=1n
xpix0  PD0 BUS DEC SEL WR FR_N RST_N SH_N VDDA 0 pixel
xpix1  PD1 BUS 0 IB_IDLE 0 VDDA VDDA 0 VDDA 0 pixel
xpix2  PD2 BUS 0 IB_IDLE 0 VDDA VDDA 0 VDDA 0 pixel
xpix3  PD3 BUS 0 IB_IDLE 0 VDDA VDDA 0 VDDA 0 pixel
xpix4  PD4 BUS 0 IB_IDLE 0 VDDA VDDA 0 VDDA 0 pixel
xpix5  PD5 BUS 0 IB_IDLE 0 VDDA VDDA 0 VDDA 0 pixel
xpix6  PD6 BUS 0 IB_IDLE 0 VDDA VDDA 0 VDDA 0 pixel
xpix7  PD7 BUS 0 IB_IDLE 0 VDDA VDDA 0 VDDA 0 pixel
Cw_bus BUS 0 20f

* Comparator idle: preamplifier off, clock low
Vthr   VTHR_SRC  0  pwl(0 0 {t_ramp} {vdd-1.05})
Rthr   VTHR_SRC  VTHR  1k
Rena   0  ENA_I  1k
xena   ENA_I  0 0 VDDA VDDA EN_AMP  sky130_fd_sc_hd__buf_1
Rclk   0  CLK_I  1k
xclk   CLK_I  0 0 VDDA VDDA CMP_CLK sky130_fd_sc_hd__buf_1

* The core as one cell
xcore  BUS VTHR CMP_CLK EN_AMP IB_AMP EN IB_SINK SHS SHS_N SHR SHR_N
+ CMP CMP_N VS VR VDDA 0 core

* Next stages
Cadc_s VS 0 20f
Cadc_r VR 0 20f
xcmp   CMP 0 0 VDDA VDDA CMP_B sky130_fd_sc_hd__buf_1

.save v(vs) v(vr)

.control
set num_threads=1
echo "inl_step_us = 0.75"
let k = 0
foreach exposure 0 0.75u 1.5u 2.25u 3u 3.75u 4.5u 5.25u 6u 6.75u 7.5u 8.25u 9u 9.75u 10.5u 11.25u 12u 12.75u 13.5u 14.25u 15u
  alterparam texp = $exposure
  reset
  let t_meas = 9.95e-6 + $exposure
  let t_stop = t_meas + 0.3e-6
  tran 2n $&t_stop 0 20n
  meas tran vr_at find v(vr) at=$&t_meas
  meas tran vs_at find v(vs) at=$&t_meas
  let man_mv = 1000 * (vr_at - vs_at)
  echo "inl_man_mv_$&k = $&man_mv"
  let k = k + 1
end
.endc
.end
