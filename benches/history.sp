* history bench: what a read leaves on its own and its neighbours' FD
* ============================================================================
* history.sp          read history on idle and own floating diffusions
* ============================================================================

.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/bias.sp
.include $ROOT/build/spice/drivers.spice
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/core.sp

.param t_ramp = 2u
.param step   = 0.12

* ----------------------------------------------------------------------------
* Supplies, bias and threshold
* ----------------------------------------------------------------------------
Vdda      VDDA   0  pwl(0 0 {t_ramp} {vdd})
Vib       VIB    0  pwl(0 0 {t_ramp} {vdd})
Vddr      VDDR   0  pwl(0 0 {t_ramp} {vdd})
xbias     IB_AMP IB_SINK VIB 0 bench_bias iref=1.5u
xbias_ref IB_AMP_QUIET IB_QUIET VIB 0 bench_bias iref=1.5u
xbias_rep IB_REP NC_REP VDDR 0 bench_bias iref=1.5u
Vgate     VGATE_SRC  0  pwl(0 0 {t_ramp} {vdd-step})
Rgate     VGATE_SRC  VGATE  10k
xreplica  VTHR_REP VGATE IB_REP VDDR 0 threshold_replica
Rthr      VTHR_REP   VTHR   1k

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------
* Frame start: every store set, PD and FD reset, stores cleared while RST_N
* is low, RST_N released at 5.4 us. The shutter stays open.
Vdec   DEC_S  0  pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
Vwr    WR_S   0  pwl(0 0 3.2u 0 3.201u {vdd} 3.5u {vdd} 3.501u 0 5u 0 5.001u {vdd} 5.2u {vdd} 5.201u 0)
Vrst   RST_S  0  pwl(0 0 5.4u 0 5.401u {vdd})

* Windows of 1 us slots: sink and preamplifier awake 1 us ahead, SEL over
* 0.75 us, strobe over its last 0.25 us. The first window reads each own
* pixel once (slots 0 and 1), the second reads the neighbour eight times.
Ven    EN_S   0  pwl(0 0 20u 0 20.001u {vdd} 29u {vdd} 29.001u 0
+                70u 0 70.001u {vdd} 79.25u {vdd} 79.251u 0)
Vown0  OWN0_S 0  pulse(0 {vdd} 21u 1n 1n 0.75u 100u)
Vown1  OWN1_S 0  pulse(0 {vdd} 22u 1n 1n 0.75u 100u)
Vread  READ_S 0  pulse(0 {vdd} 71u 1n 1n 0.75u 1u 8)
Vclk1  CLK_A  0  pulse(0 {vdd} 21.5u 1n 1n 0.25u 1u 2)
Vclk8  CLK_S  CLK_A  pulse(0 {vdd} 71.5u 1n 1n 0.25u 1u 8)

Rdec   DEC_S   DEC_I   1k
Rwr    WR_S    WR_I    1k
Rrst   RST_S   RST_I   1k
Ren    EN_S    EN_I    1k
Rown0  OWN0_S  OWN0_I  1k
Rown1  OWN1_S  OWN1_I  1k
Rread  READ_S  READ_I  1k
Rclk   CLK_S   CLK_I   1k
Ridle  0       IDLE_I  1k
xbdec  DEC_I   0 0 VDDA VDDA DEC      sky130_fd_sc_hd__buf_1
xbwr   WR_I    0 0 VDDA VDDA WR       sky130_fd_sc_hd__buf_1
xbrst  RST_I   0 0 VDDA VDDA RST_N    sky130_fd_sc_hd__buf_1
xbens  EN_I    0 0 VDDA VDDA EN_SINK  sky130_fd_sc_hd__buf_1
xbena  EN_I    0 0 VDDA VDDA EN_AMP   sky130_fd_sc_hd__buf_1
xbown0 OWN0_I  0 0 VDDA VDDA SEL_OWN0 sky130_fd_sc_hd__buf_1
xbown1 OWN1_I  0 0 VDDA VDDA SEL_OWN1 sky130_fd_sc_hd__buf_1
xbread READ_I  0 0 VDDA VDDA SEL_READ sky130_fd_sc_hd__buf_1
xbclk  CLK_I   0 0 VDDA VDDA CMP_CLK  sky130_fd_sc_hd__buf_1
xbidle IDLE_I  0 0 VDDA VDDA SEL_IDLE sky130_fd_sc_hd__buf_1
xbquiet IDLE_I 0 0 VDDA VDDA EN_QUIET sky130_fd_sc_hd__buf_1
xbqclk IDLE_I 0 0 VDDA VDDA CLK_QUIET sky130_fd_sc_hd__buf_1

* Sample-and-hold switches open, shutter open, FD reset off
Rsh    SH_N    0     1k
Rfr    FR_N    VDDA  1k
Rshs   SHS     0     1k
Rshsn  SHS_N   VDDA  1k
Rshr   SHR     0     1k
Rshrn  SHR_N   VDDA  1k

* ----------------------------------------------------------------------------
* Pixels: dark and mid-range twins, the neighbour that is read eight times
* ----------------------------------------------------------------------------
* Each twin is lit alike: dark, or 1 nA over 3.6 us, which leaves FD 130 to
* 150 mV below reset before the first window, then dark.
xpd_own0   PD_OWN0   0 photodiode iph=0
xpd_own1   PD_OWN1   0 photodiode iph=0
xpd_idle0  PD_IDLE0  0 photodiode iph=0
xpd_idle1  PD_IDLE1  0 photodiode iph=0
xpd_quiet0 PD_QUIET0 0 photodiode iph=0
xpd_quiet1 PD_QUIET1 0 photodiode iph=0
xpd_read   PD_READ   0 photodiode iph=100p
Ilight_own1   PD_OWN1   0 pwl(0 0 8u 0 8.001u 1n 11.6u 1n 11.601u 0)
Ilight_idle1  PD_IDLE1  0 pwl(0 0 8u 0 8.001u 1n 11.6u 1n 11.601u 0)
Ilight_quiet1 PD_QUIET1 0 pwl(0 0 8u 0 8.001u 1n 11.6u 1n 11.601u 0)

xown0   PD_OWN0   BUS DEC SEL_OWN0 WR FR_N RST_N SH_N VDDA 0 pixel
xown1   PD_OWN1   BUS DEC SEL_OWN1 WR FR_N RST_N SH_N VDDA 0 pixel
xidle0  PD_IDLE0  BUS DEC SEL_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xidle1  PD_IDLE1  BUS DEC SEL_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xread   PD_READ   BUS DEC SEL_READ WR FR_N RST_N SH_N VDDA 0 pixel

* Undisturbed twins on a quiet bus loaded as the first: the same pixels and
* lights and a core of its own, all idle and driven by buffers held low, so
* that both buses float alike from power-up and the twins start level
xpd_quiet_dark  PD_QUIET_DARK  0 photodiode iph=0
xpd_quiet_mid   PD_QUIET_MID   0 photodiode iph=0
xpd_quiet_read  PD_QUIET_READ  0 photodiode iph=100p
Ilight_quiet_mid PD_QUIET_MID 0 pwl(0 0 8u 0 8.001u 1n 11.6u 1n 11.601u 0)
xquiet0     PD_QUIET0      BUS_QUIET DEC SEL_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xquiet1     PD_QUIET1      BUS_QUIET DEC SEL_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xquiet_dark PD_QUIET_DARK  BUS_QUIET DEC SEL_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xquiet_mid  PD_QUIET_MID   BUS_QUIET DEC SEL_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xquiet_read PD_QUIET_READ  BUS_QUIET DEC SEL_IDLE WR FR_N RST_N SH_N VDDA 0 pixel
xcore_quiet BUS_QUIET VTHR CLK_QUIET EN_QUIET IB_AMP_QUIET EN_QUIET IB_QUIET
+ SHS SHS_N SHR SHR_N CMP_QUIET CMP_N_QUIET VS_QUIET VR_QUIET VDDA 0 core
Cw_quiet    BUS_QUIET 0 20f
xcmp_quiet  CMP_QUIET 0 0 VDDA VDDA CMP_B_QUIET sky130_fd_sc_hd__buf_1
Cadc_qs     VS_QUIET  0 20f
Cadc_qr     VR_QUIET  0 20f

* ----------------------------------------------------------------------------
* Core on the bus
* ----------------------------------------------------------------------------
xcore BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N
+ CMP CMP_N VS VR VDDA 0 core

* Estimated bus wire and next stages
Cw_bus  BUS 0 20f
Cadc_s  VS  0 20f
Cadc_r  VR  0 20f
xcmp    CMP 0 0 VDDA VDDA CMP_B sky130_fd_sc_hd__buf_1

.save v(xown0.fd) v(xown1.fd) v(xidle0.fd) v(xidle1.fd)
.save v(xquiet0.fd) v(xquiet1.fd) v(bus) v(sel_read) v(sel_own0)
.tran 2n 80u 0 20n

.control
set num_threads=1
run

* Each part is a pixel less its undisturbed twin
* own read: 20 us and 40 us after SEL falls
meas tran own0_late    find v(xown0.fd)   at=41.75u
meas tran quiet0_late  find v(xquiet0.fd) at=41.75u
meas tran own0_later   find v(xown0.fd)   at=61.75u
meas tran quiet0_later find v(xquiet0.fd) at=61.75u
meas tran own1_late    find v(xown1.fd)   at=42.75u
meas tran quiet1_late  find v(xquiet1.fd) at=42.75u
meas tran own1_later   find v(xown1.fd)   at=62.75u
meas tran quiet1_later find v(xquiet1.fd) at=62.75u

* idle pixels before the eight reads, which hold what the first window left,
* and at the end of the eighth slot
meas tran idle0_before   find v(xidle0.fd)  at=69.9u
meas tran quiet0_before  find v(xquiet0.fd) at=69.9u
meas tran idle1_before   find v(xidle1.fd)  at=69.9u
meas tran quiet1_before  find v(xquiet1.fd) at=69.9u
meas tran idle0_end    find v(xidle0.fd)  at=79u
meas tran quiet0_end   find v(xquiet0.fd) at=79u
meas tran idle1_end    find v(xidle1.fd)  at=79u
meas tran quiet1_end   find v(xquiet1.fd) at=79u

let history_own_dark20_mv = 1000*(own0_late - quiet0_late)
let history_own_dark40_mv = 1000*(own0_later - quiet0_later)
let history_own_mid20_mv  = 1000*(own1_late - quiet1_late)
let history_own_mid40_mv  = 1000*(own1_later - quiet1_later)
let history_idle_dark_mv  = 1000*(idle0_end - quiet0_end)
let history_idle_mid_mv   = 1000*(idle1_end - quiet1_end)
let idle_dark_before_mv   = 1000*(idle0_before - quiet0_before)
let idle_mid_before_mv    = 1000*(idle1_before - quiet1_before)

let parts = vector(6)
let parts[0] = history_own_dark20_mv
let parts[1] = history_own_dark40_mv
let parts[2] = history_own_mid20_mv
let parts[3] = history_own_mid40_mv
let parts[4] = history_idle_dark_mv
let parts[5] = history_idle_mid_mv
let history_mv = vecmax(abs(parts))

print history_own_dark20_mv history_own_dark40_mv history_own_mid20_mv history_own_mid40_mv
print history_idle_dark_mv history_idle_mid_mv idle_dark_before_mv idle_mid_before_mv
print history_mv
.endc
.end
