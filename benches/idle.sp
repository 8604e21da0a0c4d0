* idle bench: idle followers' current, sink off and on, and a checkpoint's settling
* ============================================================================
* idle.sp             idle follower current and source settling
* ============================================================================

.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/bias.sp
.include $ROOT/build/spice/drivers.spice
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/core.sp

* ----------------------------------------------------------------------------
* Timing, in the logic's 250 ns cycles
* ----------------------------------------------------------------------------
.param t_ramp = 2u
.param tc     = 250n
.param tr     = 1n

* Frame start: DEC over cycles 1 to 3, WR over cycle 2, then the release
.param t_frame = 3u
.param rel     = {t_frame+8.5*tc}

* Light after the release: pixel 7 well below reset, pixel 6 near the threshold
.param t_light   = {rel+1u}
.param t_deep    = 9u
.param t_near    = 3.3u

* Idle intervals, every select low: sink off, then on, then off to the window
.param t_sink_on  = 40u
.param t_sink_off = 65u
.param t_average  = 5u

* Window: sink on from phase 0; pixel 6 read in slot 6 and pixel 7 in slot 7,
* each marked; the checkpoint's reset over phases 35 and 36. Pixel 7's select
* falls 250 ns before the reset, and its kick to the rail is part of what the
* source settles from.
.param t_window = 80u
.param slot6    = {t_window+28*tc}
.param slot7    = {t_window+32*tc}
.param t_check  = {t_window+35*tc}
.param t_late   = {t_check+10u}
.param t_stop   = {t_late+0.5u}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdda      VDDA   0  pwl(0 0 {t_ramp} {vdd})
Vddd      VDDD   0  pwl(0 0 {t_ramp} {vdd})
Vib       VIB    0  pwl(0 0 {t_ramp} {vdd})
xbias     IB_AMP IB_SINK VIB 0 bench_bias iref=1.5u

* Idle reference, always on; each current read through its own 0 V source
xbias_idle IB_IDLE_REF NC_IDLE VIB 0 bench_bias iref=100n
Vreference IB_IDLE_REF IB_IDLE     0
Vdiode     IB_IDLE     IDLE_DIODE  0
Vkeeper    BUS         BUS_KEEPER  0
xidle      IDLE_DIODE  BUS_KEEPER  0 idle_bias

* Threshold through its source resistance; the preamplifier stays off
Vthr      VTHR_S  0  pwl(0 0 {t_ramp} {vdd-0.75})
Rthr      VTHR_S  VTHR  1k

* ----------------------------------------------------------------------------
* Logic levels: each source gives its driver's complement, as the logic does
* ----------------------------------------------------------------------------
* Stores set, release, both marks and the checkpoint's release
Vl_dec  L_DEC_S  0  pwl(0 0 {t_ramp} {vdd}
+  {t_frame+tc} {vdd} {t_frame+tc+tr} 0 {t_frame+4*tc} 0 {t_frame+4*tc+tr} {vdd}
+  {slot6+2*tc} {vdd} {slot6+2*tc+tr} 0 {slot6+3.5*tc} 0 {slot6+3.5*tc+tr} {vdd}
+  {slot7+2*tc} {vdd} {slot7+2*tc+tr} 0 {slot7+3.5*tc} 0 {slot7+3.5*tc+tr} {vdd})
Vl_wr   L_WR_S   0  pwl(0 0 {t_ramp} {vdd}
+  {t_frame+2*tc} {vdd} {t_frame+2*tc+tr} 0 {t_frame+3*tc} 0 {t_frame+3*tc+tr} {vdd}
+  {t_frame+8*tc} {vdd} {t_frame+8*tc+tr} 0 {rel} 0 {rel+tr} {vdd}
+  {t_check+tc} {vdd} {t_check+tc+tr} 0 {t_check+1.5*tc} 0 {t_check+1.5*tc+tr} {vdd})
Vl_wr6  L_WR6_S  0  pwl(0 0 {t_ramp} {vdd}
+  {t_frame+2*tc} {vdd} {t_frame+2*tc+tr} 0 {t_frame+3*tc} 0 {t_frame+3*tc+tr} {vdd}
+  {t_frame+8*tc} {vdd} {t_frame+8*tc+tr} 0 {rel} 0 {rel+tr} {vdd}
+  {slot6+2.5*tc} {vdd} {slot6+2.5*tc+tr} 0 {slot6+3*tc} 0 {slot6+3*tc+tr} {vdd}
+  {t_check+tc} {vdd} {t_check+tc+tr} 0 {t_check+1.5*tc} 0 {t_check+1.5*tc+tr} {vdd})
Vl_wr7  L_WR7_S  0  pwl(0 0 {t_ramp} {vdd}
+  {t_frame+2*tc} {vdd} {t_frame+2*tc+tr} 0 {t_frame+3*tc} 0 {t_frame+3*tc+tr} {vdd}
+  {t_frame+8*tc} {vdd} {t_frame+8*tc+tr} 0 {rel} 0 {rel+tr} {vdd}
+  {slot7+2.5*tc} {vdd} {slot7+2.5*tc+tr} 0 {slot7+3*tc} 0 {slot7+3*tc+tr} {vdd}
+  {t_check+tc} {vdd} {t_check+tc+tr} 0 {t_check+1.5*tc} 0 {t_check+1.5*tc+tr} {vdd})
* RST_N high from the ramp until the frame starts
Vl_rst  L_RST_S  0  pwl(0 0 {t_frame} 0 {t_frame+tr} {vdd}
+  {t_frame+9*tc} {vdd} {t_frame+9*tc+tr} 0
+  {t_check} 0 {t_check+tr} {vdd} {t_check+2*tc} {vdd} {t_check+2*tc+tr} 0)
* Sink on between the idle intervals, and from the window's start to
* 250 ns into the checkpoint's reset
Vl_ens  L_ENS_S  0  pwl(0 0 {t_ramp} {vdd}
+  {t_sink_on} {vdd} {t_sink_on+tr} 0 {t_sink_off} 0 {t_sink_off+tr} {vdd}
+  {t_window} {vdd} {t_window+tr} 0 {t_check+tc} 0 {t_check+tc+tr} {vdd})
Vl_sel6 L_SEL6_S 0  pwl(0 0 {t_ramp} {vdd}
+  {slot6} {vdd} {slot6+tr} 0 {slot6+2*tc} 0 {slot6+2*tc+tr} {vdd})
Vl_sel7 L_SEL7_S 0  pwl(0 0 {t_ramp} {vdd}
+  {slot7} {vdd} {slot7+tr} 0 {slot7+2*tc} 0 {slot7+2*tc+tr} {vdd})
* Lines held low: idle selects, SH_N (shutter open), EN_AMP, CMP_CLK, SHS, SHR
Vl_high L_HIGH   0  pwl(0 0 {t_ramp} {vdd})

Rl_dec   L_DEC_S  L_DEC    1k
Rl_wr0   L_WR_S   L_WR0    1k
Rl_wr1   L_WR_S   L_WR1    1k
Rl_wr2   L_WR_S   L_WR2    1k
Rl_wr3   L_WR_S   L_WR3    1k
Rl_wr4   L_WR_S   L_WR4    1k
Rl_wr5   L_WR_S   L_WR5    1k
Rl_wr6   L_WR6_S  L_WR6    1k
Rl_wr7   L_WR7_S  L_WR7    1k
Rl_rst   L_RST_S  L_RST_N  1k
Rl_ens   L_ENS_S  L_EN_SINK 1k
Rl_sel0  L_HIGH   L_SEL0   1k
Rl_sel1  L_HIGH   L_SEL1   1k
Rl_sel2  L_HIGH   L_SEL2   1k
Rl_sel3  L_HIGH   L_SEL3   1k
Rl_sel4  L_HIGH   L_SEL4   1k
Rl_sel5  L_HIGH   L_SEL5   1k
Rl_sel6  L_SEL6_S L_SEL6   1k
Rl_sel7  L_SEL7_S L_SEL7   1k
Rl_sh    L_HIGH   L_SH_N   1k
Rl_ena   L_HIGH   L_EN_AMP 1k
Rl_clk   L_HIGH   L_CMP_CLK 1k
Rl_shs   L_HIGH   L_SHS    1k
Rl_shr   L_HIGH   L_SHR    1k
* FD reset off
Rl_fr    0        L_FR_N   1k

* ----------------------------------------------------------------------------
* Drivers, kit cells on VDDD as in the column
* ----------------------------------------------------------------------------
xd_sel0 L_SEL0 IB_IDLE 0 VDDD VDDD SEL0 sky130_fd_sc_hd__inv_1
xd_sel1 L_SEL1 IB_IDLE 0 VDDD VDDD SEL1 sky130_fd_sc_hd__inv_1
xd_sel2 L_SEL2 IB_IDLE 0 VDDD VDDD SEL2 sky130_fd_sc_hd__inv_1
xd_sel3 L_SEL3 IB_IDLE 0 VDDD VDDD SEL3 sky130_fd_sc_hd__inv_1
xd_sel4 L_SEL4 IB_IDLE 0 VDDD VDDD SEL4 sky130_fd_sc_hd__inv_1
xd_sel5 L_SEL5 IB_IDLE 0 VDDD VDDD SEL5 sky130_fd_sc_hd__inv_1
xd_sel6 L_SEL6 IB_IDLE 0 VDDD VDDD SEL6 sky130_fd_sc_hd__inv_1
xd_sel7 L_SEL7 IB_IDLE 0 VDDD VDDD SEL7 sky130_fd_sc_hd__inv_1
xd_wr0  L_WR0  0 0 VDDD VDDD WR0 sky130_fd_sc_hd__inv_1
xd_wr1  L_WR1  0 0 VDDD VDDD WR1 sky130_fd_sc_hd__inv_1
xd_wr2  L_WR2  0 0 VDDD VDDD WR2 sky130_fd_sc_hd__inv_1
xd_wr3  L_WR3  0 0 VDDD VDDD WR3 sky130_fd_sc_hd__inv_1
xd_wr4  L_WR4  0 0 VDDD VDDD WR4 sky130_fd_sc_hd__inv_1
xd_wr5  L_WR5  0 0 VDDD VDDD WR5 sky130_fd_sc_hd__inv_1
xd_wr6  L_WR6  0 0 VDDD VDDD WR6 sky130_fd_sc_hd__inv_1
xd_wr7  L_WR7  0 0 VDDD VDDD WR7 sky130_fd_sc_hd__inv_1
xd_fr0  L_FR_N 0 0 VDDD VDDD FR_N0 sky130_fd_sc_hd__inv_1
xd_fr1  L_FR_N 0 0 VDDD VDDD FR_N1 sky130_fd_sc_hd__inv_1
xd_fr2  L_FR_N 0 0 VDDD VDDD FR_N2 sky130_fd_sc_hd__inv_1
xd_fr3  L_FR_N 0 0 VDDD VDDD FR_N3 sky130_fd_sc_hd__inv_1
xd_fr4  L_FR_N 0 0 VDDD VDDD FR_N4 sky130_fd_sc_hd__inv_1
xd_fr5  L_FR_N 0 0 VDDD VDDD FR_N5 sky130_fd_sc_hd__inv_1
xd_fr6  L_FR_N 0 0 VDDD VDDD FR_N6 sky130_fd_sc_hd__inv_1
xd_fr7  L_FR_N 0 0 VDDD VDDD FR_N7 sky130_fd_sc_hd__inv_1
xd_rst  L_RST_N 0 0 VDDD VDDD RST_N sky130_fd_sc_hd__inv_2
xd_sh   L_SH_N  0 0 VDDD VDDD SH_N  sky130_fd_sc_hd__inv_2
xd_dec  L_DEC   0 0 VDDD VDDD DEC   sky130_fd_sc_hd__inv_4
xd_clk  L_CMP_CLK 0 0 VDDD VDDD CMP_CLK sky130_fd_sc_hd__inv_1
xd_shs  L_SHS   0 0 VDDD VDDD SHS   sky130_fd_sc_hd__inv_1
xd_shsn L_SHS   0 0 VDDD VDDD SHS_N sky130_fd_sc_hd__buf_1
xd_shr  L_SHR   0 0 VDDD VDDD SHR   sky130_fd_sc_hd__inv_1
xd_shrn L_SHR   0 0 VDDD VDDD SHR_N sky130_fd_sc_hd__buf_1
xd_ens  L_EN_SINK 0 0 VDDD VDDD EN_SINK sky130_fd_sc_hd__inv_1
xd_ena  L_EN_AMP  0 0 VDDD VDDD EN_AMP  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Pixels, each reaching the bus through its own 0 V source
* ----------------------------------------------------------------------------
xpd0 PD0 0 photodiode iph=0
xpd1 PD1 0 photodiode iph=0
xpd2 PD2 0 photodiode iph=0
xpd3 PD3 0 photodiode iph=0
xpd4 PD4 0 photodiode iph=0
xpd5 PD5 0 photodiode iph=0
xpd6 PD6 0 photodiode iph=0
xpd7 PD7 0 photodiode iph=0
* 1 nA: pixel 6 over 3.3 us (about 130 mV), pixel 7 over 9 us (about 360 mV)
Ilight6 PD6 0 pwl(0 0 {t_light} 0 {t_light+tr} 1n {t_light+t_near} 1n {t_light+t_near+tr} 0)
Ilight7 PD7 0 pwl(0 0 {t_light} 0 {t_light+tr} 1n {t_light+t_deep} 1n {t_light+t_deep+tr} 0)

xpix0 PD0 BUS0 DEC SEL0 WR0 FR_N0 RST_N SH_N VDDA 0 pixel
xpix1 PD1 BUS1 DEC SEL1 WR1 FR_N1 RST_N SH_N VDDA 0 pixel
xpix2 PD2 BUS2 DEC SEL2 WR2 FR_N2 RST_N SH_N VDDA 0 pixel
xpix3 PD3 BUS3 DEC SEL3 WR3 FR_N3 RST_N SH_N VDDA 0 pixel
xpix4 PD4 BUS4 DEC SEL4 WR4 FR_N4 RST_N SH_N VDDA 0 pixel
xpix5 PD5 BUS5 DEC SEL5 WR5 FR_N5 RST_N SH_N VDDA 0 pixel
xpix6 PD6 BUS6 DEC SEL6 WR6 FR_N6 RST_N SH_N VDDA 0 pixel
xpix7 PD7 BUS7 DEC SEL7 WR7 FR_N7 RST_N SH_N VDDA 0 pixel
Vbus0 BUS0 BUS 0
Vbus1 BUS1 BUS 0
Vbus2 BUS2 BUS 0
Vbus3 BUS3 BUS 0
Vbus4 BUS4 BUS 0
Vbus5 BUS5 BUS 0
Vbus6 BUS6 BUS 0
Vbus7 BUS7 BUS 0

* ----------------------------------------------------------------------------
* Core and next stages
* ----------------------------------------------------------------------------
xcore BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N
+ CMP CMP_N VS VR VDDA 0 core
Cadc_s VS  0 20f
Cadc_r VR  0 20f
xcmp   CMP 0 0 VDDD VDDD CMP_B sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Wire loads, as in the column
* ----------------------------------------------------------------------------
Cw_bus  BUS     0 20f
Cw_dec  DEC     0 12f
Cw_rst  RST_N   0 12f
Cw_sh   SH_N    0 12f
Cw_sel0 SEL0 0 8f
Cw_sel1 SEL1 0 8f
Cw_sel2 SEL2 0 8f
Cw_sel3 SEL3 0 8f
Cw_sel4 SEL4 0 8f
Cw_sel5 SEL5 0 8f
Cw_sel6 SEL6 0 8f
Cw_sel7 SEL7 0 8f
Cw_wr0 WR0 0 8f
Cw_wr1 WR1 0 8f
Cw_wr2 WR2 0 8f
Cw_wr3 WR3 0 8f
Cw_wr4 WR4 0 8f
Cw_wr5 WR5 0 8f
Cw_wr6 WR6 0 8f
Cw_wr7 WR7 0 8f
Cw_fr0 FR_N0 0 8f
Cw_fr1 FR_N1 0 8f
Cw_fr2 FR_N2 0 8f
Cw_fr3 FR_N3 0 8f
Cw_fr4 FR_N4 0 8f
Cw_fr5 FR_N5 0 8f
Cw_fr6 FR_N6 0 8f
Cw_fr7 FR_N7 0 8f
Cw_clk  CMP_CLK 0 5f
Cw_shs  SHS     0 5f
Cw_shsn SHS_N   0 5f
Cw_shr  SHR     0 5f
Cw_shrn SHR_N   0 5f

* Instants of the measures, read back in the control block
Vt_on    T_ON    0 {t_sink_on}
Vt_off   T_OFF   0 {t_sink_off}
Vt_avg   T_AVG   0 {t_average}
Vt_win   T_WIN   0 {t_window}
Vt_check T_CHECK 0 {t_check}
Vt_late  T_LATE  0 {t_late}
Vt_rel   T_REL   0 {rel}
Vt_slot6 T_SLOT6 0 {slot6}
Vt_slot7 T_SLOT7 0 {slot7}

.save i(vbus0) i(vbus1) i(vbus2) i(vbus3) i(vbus4) i(vbus5) i(vbus6) i(vbus7)
.save i(vreference) i(vdiode) i(vkeeper)
.save v(bus) v(ib_idle) v(vdda) v(rst_n) v(wr7)
.save v(xpix6.follower) v(xpix7.follower) v(xpix6.fd) v(xpix7.fd)
.save v(t_on) v(t_off) v(t_avg) v(t_win) v(t_check) v(t_late) v(t_rel)
.save v(t_slot6) v(t_slot7)

* Under trapezoidal integration each follower's current rang by several nA
* from step to step for tens of microseconds after a sink edge, though its
* average held; gear damps it
.options method=gear
.tran 2n {t_stop} 0 20n

.control
set num_threads=1
run
rusage totalcputime

let t_on     = v(t_on)[0]
let t_off    = v(t_off)[0]
let t_avg    = v(t_avg)[0]
let t_window = v(t_win)[0]
let t_check  = v(t_check)[0]
let t_late   = v(t_late)[0]
let t_rel    = v(t_rel)[0]
let slot6    = v(t_slot6)[0]
let slot7    = v(t_slot7)[0]
let off_from = t_on - t_avg
let on_from  = t_off - t_avg
let late_from = t_late - 0.5e-6
let window_from = t_window - 0.5e-6

* Idle intervals: each follower, the keeper, the reference and the bus.
* Pixels 6 and 7 sit below the others' reset level, as lit pixels do.
meas tran off0 avg i(vbus0) from=$&off_from to=$&t_on
meas tran off1 avg i(vbus1) from=$&off_from to=$&t_on
meas tran off2 avg i(vbus2) from=$&off_from to=$&t_on
meas tran off3 avg i(vbus3) from=$&off_from to=$&t_on
meas tran off4 avg i(vbus4) from=$&off_from to=$&t_on
meas tran off5 avg i(vbus5) from=$&off_from to=$&t_on
meas tran off6 avg i(vbus6) from=$&off_from to=$&t_on
meas tran off7 avg i(vbus7) from=$&off_from to=$&t_on
meas tran on0 avg i(vbus0) from=$&on_from to=$&t_off
meas tran on1 avg i(vbus1) from=$&on_from to=$&t_off
meas tran on2 avg i(vbus2) from=$&on_from to=$&t_off
meas tran on3 avg i(vbus3) from=$&on_from to=$&t_off
meas tran on4 avg i(vbus4) from=$&on_from to=$&t_off
meas tran on5 avg i(vbus5) from=$&on_from to=$&t_off
meas tran on6 avg i(vbus6) from=$&on_from to=$&t_off
meas tran on7 avg i(vbus7) from=$&on_from to=$&t_off
meas tran keeper_off avg i(vkeeper) from=$&off_from to=$&t_on
meas tran keeper_on avg i(vkeeper) from=$&on_from to=$&t_off
meas tran diode_off avg i(vdiode) from=$&off_from to=$&t_on
meas tran reference_off avg i(vreference) from=$&off_from to=$&t_on
meas tran rail_off avg v(ib_idle) from=$&off_from to=$&t_on
meas tran bus_off avg v(bus) from=$&off_from to=$&t_on
meas tran bus_on avg v(bus) from=$&on_from to=$&t_off

let idle_sink_off_pixel0_na = 1e9*off0
let idle_sink_off_pixel1_na = 1e9*off1
let idle_sink_off_pixel2_na = 1e9*off2
let idle_sink_off_pixel3_na = 1e9*off3
let idle_sink_off_pixel4_na = 1e9*off4
let idle_sink_off_pixel5_na = 1e9*off5
let idle_sink_off_pixel6_na = 1e9*off6
let idle_sink_off_pixel7_na = 1e9*off7
let idle_sink_on_pixel0_na = 1e9*on0
let idle_sink_on_pixel1_na = 1e9*on1
let idle_sink_on_pixel2_na = 1e9*on2
let idle_sink_on_pixel3_na = 1e9*on3
let idle_sink_on_pixel4_na = 1e9*on4
let idle_sink_on_pixel5_na = 1e9*on5
let idle_sink_on_pixel6_na = 1e9*on6
let idle_sink_on_pixel7_na = 1e9*on7
let idle_off = vector(8)
let idle_on = vector(8)
let idle_off[0] = idle_sink_off_pixel0_na
let idle_off[1] = idle_sink_off_pixel1_na
let idle_off[2] = idle_sink_off_pixel2_na
let idle_off[3] = idle_sink_off_pixel3_na
let idle_off[4] = idle_sink_off_pixel4_na
let idle_off[5] = idle_sink_off_pixel5_na
let idle_off[6] = idle_sink_off_pixel6_na
let idle_off[7] = idle_sink_off_pixel7_na
let idle_on[0] = idle_sink_on_pixel0_na
let idle_on[1] = idle_sink_on_pixel1_na
let idle_on[2] = idle_sink_on_pixel2_na
let idle_on[3] = idle_sink_on_pixel3_na
let idle_on[4] = idle_sink_on_pixel4_na
let idle_on[5] = idle_sink_on_pixel5_na
let idle_on[6] = idle_sink_on_pixel6_na
let idle_on[7] = idle_sink_on_pixel7_na
let idle_sink_off_na_min  = vecmin(idle_off)
let idle_sink_off_na_max  = vecmax(idle_off)
let idle_sink_off_na_mean = mean(idle_off)
let idle_sink_on_na_min   = vecmin(idle_on)
let idle_sink_on_na_max   = vecmax(idle_on)
let idle_sink_on_na_mean  = mean(idle_on)
let idle_sink_off_bus_v   = bus_off
let idle_sink_on_bus_v    = bus_on
let idle_sink_off_keeper_na = 1e9*keeper_off
let idle_sink_on_keeper_na  = 1e9*keeper_on
let idle_reference_na     = 1e9*reference_off
let idle_diode_na         = 1e9*diode_off
let idle_rail_v           = rail_off
let idle_keeper_ratio     = keeper_off/diode_off

* Bus settling after each switch of the sink, to 0.1 mV of where it ends
let bus_error = abs(v(bus) - bus_on)
let late = vector(length(time))
let late = late*(bus_error gt 1e-4)*(time ge t_on)*(time le t_off)
let idle_bus_settle_sink_on_us = 1e6*(time[vecmax(late)] - t_on)
meas tran bus_between avg v(bus) from=$&window_from to=$&t_window
let bus_error = abs(v(bus) - bus_between)
let late = vector(length(time))
let late = late*(bus_error gt 1e-4)*(time ge t_off)*(time le t_window)
let idle_bus_settle_sink_off_us = 1e6*(time[vecmax(late)] - t_off)

* Checkpoint: the reset's fall, the release, and where each node settles
meas tran supply find v(vdda) at=$&t_check
let half = supply/2
let after_window = t_window + 1e-6
let after_mark = t_check + 125e-9
meas tran reset_fall when v(rst_n)=$&half fall=1 td=$&after_window
meas tran release when v(wr7)=$&half fall=1 td=$&after_mark
meas tran source7_late avg v(xpix7.follower) from=$&late_from to=$&t_late
meas tran source6_late avg v(xpix6.follower) from=$&late_from to=$&t_late
meas tran source7_release find v(xpix7.follower) at=$&release
meas tran fd7_release find v(xpix7.fd) at=$&release
meas tran fd6_release find v(xpix6.fd) at=$&release
meas tran fd7_late avg v(xpix7.fd) from=$&late_from to=$&t_late
meas tran fd6_late avg v(xpix6.fd) from=$&late_from to=$&t_late
meas tran fd7_start find v(xpix7.fd) at=$&t_rel
meas tran fd6_start find v(xpix6.fd) at=$&t_rel
meas tran fd7_read find v(xpix7.fd) at=$&slot7
meas tran fd6_read find v(xpix6.fd) at=$&slot6
let before_release = reset_fall + 240e-9
meas tran fd7_reset find v(xpix7.fd) at=$&before_release

* Last time point more than 1 mV from the settled level, interpolated
let error = abs(v(xpix7.follower) - source7_late)
let late = vector(length(time))
let late = late*(error gt 1e-3)*(time ge reset_fall)*(time le t_late)
let n = vecmax(late)
let settled = time[n] + (time[n+1] - time[n])*(error[n] - 1e-3)/(error[n] - error[n+1])
let source_settle_ns = 1e9*(settled - reset_fall)
let error = abs(v(xpix6.follower) - source6_late)
let late = vector(length(time))
let late = late*(error gt 1e-3)*(time ge reset_fall)*(time le t_late)
let n = vecmax(late)
let settled = time[n] + (time[n+1] - time[n])*(error[n] - 1e-3)/(error[n] - error[n+1])
let source_settle_threshold_ns = 1e9*(settled - reset_fall)

let release_ns = 1e9*(release - reset_fall)
let source_error_at_release_mv = 1000*(source7_late - source7_release)
let fd_move_after_release_uv = 1e6*(fd7_late - fd7_release)
let fd_move_after_release_threshold_uv = 1e6*(fd6_late - fd6_release)
let fd_drop_deep_mv = 1000*(fd7_start - fd7_read)
let fd_drop_threshold_mv = 1000*(fd6_start - fd6_read)
let fd_reset_below_supply_mv = 1000*(supply - fd7_reset)

echo "idle_sink_off_na_min = $&idle_sink_off_na_min"
echo "idle_sink_off_na_max = $&idle_sink_off_na_max"
echo "idle_sink_off_na_mean = $&idle_sink_off_na_mean"
echo "idle_sink_on_na_min = $&idle_sink_on_na_min"
echo "idle_sink_on_na_max = $&idle_sink_on_na_max"
echo "idle_sink_on_na_mean = $&idle_sink_on_na_mean"
echo "idle_sink_off_bus_v = $&idle_sink_off_bus_v"
echo "idle_sink_on_bus_v = $&idle_sink_on_bus_v"
echo "idle_sink_off_keeper_na = $&idle_sink_off_keeper_na"
echo "idle_sink_on_keeper_na = $&idle_sink_on_keeper_na"
echo "idle_reference_na = $&idle_reference_na"
echo "idle_diode_na = $&idle_diode_na"
echo "idle_rail_v = $&idle_rail_v"
echo "idle_keeper_ratio = $&idle_keeper_ratio"
echo "idle_bus_settle_sink_on_us = $&idle_bus_settle_sink_on_us"
echo "idle_bus_settle_sink_off_us = $&idle_bus_settle_sink_off_us"
echo "idle_sink_off_pixel0_na = $&idle_sink_off_pixel0_na"
echo "idle_sink_off_pixel1_na = $&idle_sink_off_pixel1_na"
echo "idle_sink_off_pixel2_na = $&idle_sink_off_pixel2_na"
echo "idle_sink_off_pixel3_na = $&idle_sink_off_pixel3_na"
echo "idle_sink_off_pixel4_na = $&idle_sink_off_pixel4_na"
echo "idle_sink_off_pixel5_na = $&idle_sink_off_pixel5_na"
echo "idle_sink_off_pixel6_na = $&idle_sink_off_pixel6_na"
echo "idle_sink_off_pixel7_na = $&idle_sink_off_pixel7_na"
echo "idle_sink_on_pixel0_na = $&idle_sink_on_pixel0_na"
echo "idle_sink_on_pixel1_na = $&idle_sink_on_pixel1_na"
echo "idle_sink_on_pixel2_na = $&idle_sink_on_pixel2_na"
echo "idle_sink_on_pixel3_na = $&idle_sink_on_pixel3_na"
echo "idle_sink_on_pixel4_na = $&idle_sink_on_pixel4_na"
echo "idle_sink_on_pixel5_na = $&idle_sink_on_pixel5_na"
echo "idle_sink_on_pixel6_na = $&idle_sink_on_pixel6_na"
echo "idle_sink_on_pixel7_na = $&idle_sink_on_pixel7_na"
echo "fd_drop_deep_mv = $&fd_drop_deep_mv"
echo "fd_drop_threshold_mv = $&fd_drop_threshold_mv"
echo "fd_reset_below_supply_mv = $&fd_reset_below_supply_mv"
echo "release_ns = $&release_ns"
echo "source_settle_ns = $&source_settle_ns"
echo "source_settle_threshold_ns = $&source_settle_threshold_ns"
echo "source_error_at_release_mv = $&source_error_at_release_mv"
echo "fd_move_after_release_uv = $&fd_move_after_release_uv"
echo "fd_move_after_release_threshold_uv = $&fd_move_after_release_threshold_uv"
.endc
.end
