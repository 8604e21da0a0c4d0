* swing bench: one pixel's floating diffusion run down, bus and S/H tracking
* ============================================================================
* swing.sp            column output swing from the pixel to VS
* ============================================================================

.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/bias.sp
.include $ROOT/build/spice/drivers.spice

.param t_ramp = 2u

Vdda   VDDA  0  pwl(0 0 {t_ramp} {vdd})
Vib    VIB   0  pwl(0 0 {t_ramp} {vdd})
xbias  IB_SINK IB_AMP VIB 0 bench_bias iref=1.5u

* Idle bias as in the column: the always-on reference, the select drivers'
* low rail and the bus keeper
xbias_idle IB_IDLE NC_IDLE VIB 0 bench_bias iref=100n
xidle      IB_IDLE BUS 0 idle_bias

* Controls through kit buffers: pixel selected and sink awake first, then
* store set, reset, release at 5.2 us and integrate
Vdec   DEC_S  0  pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
Vwr    WR_S   0  pwl(0 0 3.2u 0 3.201u {vdd} 3.5u {vdd} 3.501u 0 5u 0 5.001u {vdd} 5.2u {vdd} 5.201u 0)
Vrst   RST_S  0  pwl(0 {vdd} 3u {vdd} 3.001u 0 5.4u 0 5.401u {vdd})
Vsel   SEL_S  0  pwl(0 0 2.5u 0 2.501u {vdd})
Vsink  EN_S   0  pwl(0 0 2.5u 0 2.501u {vdd})
Rdec   DEC_S  DEC_I  1k
Rwr    WR_S   WR_I   1k
Rrst   RST_S  RST_I  1k
Rsel   SEL_S  SEL_I  1k
Rsink  EN_S   EN_I   1k
xbdec  DEC_I  0 0 VDDA VDDA DEC    sky130_fd_sc_hd__buf_1
xbwr   WR_I   0 0 VDDA VDDA WR     sky130_fd_sc_hd__buf_1
xbrst  RST_I  0 0 VDDA VDDA RST_N  sky130_fd_sc_hd__buf_1
xbsel  SEL_I  IB_IDLE 0 VDDA VDDA SEL sky130_fd_sc_hd__buf_1
xben   EN_I   0 0 VDDA VDDA EN     sky130_fd_sc_hd__buf_1

* Pixel under test, seven idle pixels on the same bus
xpd0   PD0 0 photodiode iph=1n
xpix0  PD0 BUS DEC SEL WR VDDA RST_N 0 VDDA 0 pixel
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

* The core as one cell, signal side tracking
xcore  BUS VTHR CMP_CLK EN_AMP IB_AMP EN IB_SINK VDDA 0 0 VDDA
+ CMP CMP_N VS VR VDDA 0 core

* Next stages
Cadc_s VS 0 20f
Cadc_r VR 0 20f
xcmp   CMP 0 0 VDDA VDDA CMP_B sky130_fd_sc_hd__buf_1

.save v(xpix0.fd) v(bus) v(vs) v(vdda)
.tran 5n 40u 0 20n

.control
set num_threads=1
run
write swing.raw
.endc
.end
