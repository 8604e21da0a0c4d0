* model_pixel bench: pedestals and capacitances of the pixel for the model
* ============================================================================
* model_pixel.sp      pixel pedestals, node capacitances and clip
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

* Line complements, as the logic gives them: stores set from 3 us, reset
* from 3.75 us, stores cleared (the release) at 4.5 us, shutter closed at
* 70 us; then each pixel read as the column reads it, the dark one from
* 72 us and the lit one from 77 us
Vdec   L_DEC  0  pwl(0 0 {t_ramp} {vdd} 3u {vdd} 3.001u 0 4.4u 0 4.401u {vdd})
Vwr    L_WR   0  pwl(0 0 {t_ramp} {vdd} 3.25u {vdd} 3.251u 0 3.5u 0 3.501u {vdd}
+                     4.5u {vdd} 4.501u 0 4.75u 0 4.751u {vdd})
Vrst   L_RST  0  pwl(0 0 3.75u 0 3.751u {vdd} 4.75u {vdd} 4.751u 0)
Vsh    L_SH   0  pwl(0 0 {t_ramp} {vdd} 70u {vdd} 70.001u 0)
Vsel   L_SEL  0  pwl(0 0 {t_ramp} {vdd} 72u {vdd} 72.001u 0 76u 0 76.001u {vdd})
Vfr    L_FR   0  pwl(0 0 73.75u 0 73.751u {vdd} 74u {vdd} 74.001u 0)
Vshs   L_SHS  0  pwl(0 0 {t_ramp} {vdd})
Vshr   L_SHR  0  pwl(0 0 {t_ramp} {vdd})
Vclk   L_CLK  0  pwl(0 0 {t_ramp} {vdd})
xdrive L_DEC L_WR L_RST L_SH L_SEL L_FR L_SHS L_SHR L_CLK
+      DEC WR RST_N_PIX SH_N SEL FR_N SHS SHS_N SHR SHR_N CMP_CLK VDDD 0 IB_IDLE model_drive
Vsel_l L_SEL_L 0 pwl(0 0 {t_ramp} {vdd} 77u {vdd} 77.001u 0 81u 0 81.001u {vdd})
Vfr_l  L_FR_L 0  pwl(0 0 78.75u 0 78.751u {vdd} 79u {vdd} 79.001u 0)
Rsel_l L_SEL_L I_SEL_L 1k
Rfr_l  L_FR_L  I_FR_L  1k
xsel_l I_SEL_L IB_IDLE 0 VDDD VDDD SEL_L  sky130_fd_sc_hd__inv_1
xfr_l  I_FR_L  0 0 VDDD VDDD FR_N_L sky130_fd_sc_hd__inv_1
Cw_sel_l SEL_L  0 8f
Cw_fr_l  FR_N_L 0 8f

* A dark pixel and a lit one on the bus, the sink on from 71 us
.param i_lit = 80p
xpd_dark PD_DARK 0 photodiode iph=0
xpd_lit  PD_LIT  0 photodiode iph={i_lit}
xdark PD_DARK BUS DEC SEL   WR FR_N   RST_N_PIX SH_N VDDA 0 pixel
xlit  PD_LIT  BUS DEC SEL_L WR FR_N_L RST_N_PIX SH_N VDDA 0 pixel
Vens   L_ENS  0  pwl(0 0 {t_ramp} {vdd} 71u {vdd} 71.001u 0)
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

* A photodiode alone for its clip level
.param i_clip = 200p
xpd_clip PD_CLIP 0 photodiode iph={i_clip}

.save v(xdark.fd) v(xlit.fd) v(pd_lit) v(pd_clip) v(vdda) v(bus)

.options klu
.tran 2n 110u 0 50n

.control
set num_threads=1
run
meas tran supply_v        find v(vdda)     at=10u
meas tran dark_release_v  find v(xdark.fd) at=5u
meas tran lit_release_v   find v(xlit.fd)  at=5u
let lit_050 = lit_release_v - 0.05
let lit_100 = lit_release_v - 0.1
let lit_150 = lit_release_v - 0.15
meas tran lit_050_s when v(xlit.fd)=lit_050 fall=1 from=5u to=70u
meas tran lit_100_s when v(xlit.fd)=lit_100 fall=1 from=5u to=70u
meas tran lit_150_s when v(xlit.fd)=lit_150 fall=1 from=5u to=70u
meas tran dark_before_v   find v(xdark.fd) at=69.9u
meas tran dark_after_v    find v(xdark.fd) at=70.5u
meas tran lit_early_v     find v(xlit.fd)  at=69u
meas tran lit_before_v    find v(xlit.fd)  at=69.9u
meas tran lit_after_v     find v(xlit.fd)  at=70.5u
meas tran pd_alone_a_v    find v(pd_lit)   at=71u
meas tran pd_alone_b_v    find v(pd_lit)   at=75u
meas tran dark_held_v     find v(xdark.fd) at=71.9u
meas tran dark_selected_v find v(xdark.fd) at=73.4u
meas tran dark_reset_v    find v(xdark.fd) at=75.9u
meas tran lit_held_v      find v(xlit.fd)  at=76.9u
meas tran lit_selected_v  find v(xlit.fd)  at=78.4u
meas tran lit_reset_v     find v(xlit.fd)  at=80.9u
meas tran clip_a_v        find v(pd_clip)  at=105u
meas tran clip_b_v        find v(pd_clip)  at=110u
rusage totalcputime
.endc
.end
