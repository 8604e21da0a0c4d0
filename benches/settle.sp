* settle bench: select steps between reset level and full swing, both ways
* ============================================================================
* settle.sp           bus and sample-and-hold settling, eight pixels loading
* ============================================================================

.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/bias.sp
.include $ROOT/benches/pixel_drive.sp
.include $ROOT/build/spice/drivers.spice
.include $ROOT/build/xschem/pixel.spice
.include $ROOT/build/xschem/idle_bias.spice

.param t_ramp = 2u
.param t_down = 21u
.param t_up   = 26u

Vdda  VDDA  0  pwl(0 0 {t_ramp} {vdd})
Vib   VIB   0  pwl(0 0 {t_ramp} {vdd})
xbias IB_SINK IB_AMP VIB 0 bench_bias iref=1.5u

* Idle bias as in the column: the always-on reference, the select drivers'
* low rail and the bus keeper
xbias_idle IB_IDLE NC_IDLE VIB 0 bench_bias iref=100n
xidle      IB_IDLE BUS 0 idle_bias

* Threshold through its source resistance
Vthr  VTHR_SRC  0  pwl(0 0 {t_ramp} {vdd-1.05})
Rthr  VTHR_SRC  VTHR  1k

* Pixel 1 integrates 9 us at 2 nA (full swing), pixel 0 stays dark;
* then the bus steps from pixel 0 to pixel 1 and back
Vdec  DEC_S  0  pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
Vwr   WR_S   0  pwl(0 0 3.2u 0 3.201u {vdd} 3.5u {vdd} 3.501u 0 5u 0 5.001u {vdd} 5.2u {vdd} 5.201u 0)
Vrst  RST_S  0  pwl(0 {vdd} 3u {vdd} 3.001u 0 5.4u 0 5.401u {vdd})
Vsh   SH_S   0  pwl(0 0 14.2u 0 14.201u {vdd})
Vsel0 SEL0_S 0  pwl(0 0 16u 0 16.001u {vdd} {t_down} {vdd} {t_down+1n} 0 {t_up} 0 {t_up+1n} {vdd})
Vsel1 SEL1_S 0  pwl(0 0 {t_down} 0 {t_down+1n} {vdd} {t_up} {vdd} {t_up+1n} 0)
Vshs  SHS_S  0  pwl(0 0 15u 0 15.001u {vdd})
Ven   EN_S   0  pwl(0 0 5u 0 5.001u {vdd})
xdrive DEC_S WR_S RST_S SH_S SEL0_S VDDA SHS_S 0 EN_S
+ DEC WR RST_N SH_N SEL0 FR_N SHS SHS_N SHR SHR_N EN VDDA 0 IB_IDLE pixel_drive
Rsel1 SEL1_S SEL1_I 1k
xsel1 SEL1_I IB_IDLE 0 VDDA VDDA SEL1 sky130_fd_sc_hd__buf_1

* Comparator idle through readout: preamplifier off, clock low
Rena  0  ENA_I  1k
xena  ENA_I  0 0 VDDA VDDA EN_AMP  sky130_fd_sc_hd__buf_1
Rclk  0  CLK_I  1k
xclk  CLK_I  0 0 VDDA VDDA CMP_CLK sky130_fd_sc_hd__buf_1

* Eight pixels on the bus
xpd0   PD0 0 photodiode iph=0
xpd1   PD1 0 photodiode iph=2n
xpix0  PD0 BUS DEC SEL0 WR FR_N RST_N SH_N VDDA 0 pixel
xpix1  PD1 BUS DEC SEL1 WR FR_N RST_N SH_N VDDA 0 pixel
xpix2  PD2 BUS DEC IB_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xpix3  PD3 BUS DEC IB_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xpix4  PD4 BUS DEC IB_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xpix5  PD5 BUS DEC IB_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xpix6  PD6 BUS DEC IB_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xpix7  PD7 BUS DEC IB_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
Cw_bus BUS 0 20f

* The core as one cell
xcore  BUS VTHR CMP_CLK EN_AMP IB_AMP EN IB_SINK SHS SHS_N SHR SHR_N
+ CMP CMP_N VS VR VDDA 0 core

* Next stages
Cadc_s VS 0 20f
Cadc_r VR 0 20f
xcmp   CMP 0 0 VDDA VDDA CMP_B sky130_fd_sc_hd__buf_1

.save v(bus) v(vs)
.tran 2n 31u 0 20n

.control
set num_threads=1
run
meas tran vs_down_early find v(vs) at=22.5u
meas tran vs_down_final find v(vs) at=25.9u
meas tran vs_up_early   find v(vs) at=27.5u
meas tran vs_up_final   find v(vs) at=30.9u
meas tran bus_down_early find v(bus) at=22.5u
meas tran bus_down_final find v(bus) at=25.9u
let err_down = 1000 * abs(vs_down_early - vs_down_final)
let err_up   = 1000 * abs(vs_up_early - vs_up_final)
let step_mv  = 1000 * (vs_up_final - vs_down_final)
let err_bus  = 1000 * abs(bus_down_early - bus_down_final)
let worst    = err_down
if err_up > err_down
  let worst = err_up
end
echo "settle_err_mv = $&worst"
echo "settle_down_mv = $&err_down"
echo "settle_up_mv = $&err_up"
echo "settle_bus_down_mv = $&err_bus"
echo "settle_step_mv = $&step_mv"
.endc
.end
