* history bench: what reads leave on their own and their neighbours' FD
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
.param tr     = 1n

* Frame 1: preamble read, release, own reads, eight reads of a neighbour
.param pre1   = 4.25u
.param rel1   = 25.5u
.param own    = {rel1+20u}
.param reads  = {rel1+100u}
* The same distance as from an EXP 0 pixel's window-1 read to T
.param at_t   = {own+1.75u+327.5u}
* Readout of the four test pixels, then frame 2's preamble and release
.param rdo    = {at_t+1u}
.param start2 = {rdo+16.5u}
.param pre2   = {start2+2u}
.param rel2   = {pre2+1u+20.25u}
* Frame 2's first window opens 312 us after its release
.param win2   = {rel2+312u}

* ----------------------------------------------------------------------------
* Supplies, bias and threshold
* ----------------------------------------------------------------------------
Vdda      VDDA   0  pwl(0 0 {t_ramp} {vdd})
Vib       VIB    0  pwl(0 0 {t_ramp} {vdd})
Vddr      VDDR   0  pwl(0 0 {t_ramp} {vdd})
xbias     IB_AMP IB_SINK VIB 0 bench_bias iref=1.5u
xbias_q   IB_AMP_Q IB_SINK_Q VIB 0 bench_bias iref=1.5u
xbias_rep IB_REP NC_REP VDDR 0 bench_bias iref=1.5u
Vgate     VGATE_SRC  0  pwl(0 0 {t_ramp} {vdd-step})
Rgate     VGATE_SRC  VGATE  10k
xreplica  VTHR_REP VGATE IB_REP VDDR 0 threshold_replica
Rthr      VTHR_REP   VTHR   1k

* Each bus has its column's idle bias and its own always-on reference
xbias_idle   IB_IDLE   NC_IDLE   VIB 0 bench_bias iref=100n
xbias_idle_q IB_IDLE_Q NC_IDLE_Q VIB 0 bench_bias iref=100n
xidle        IB_IDLE   BUS       0 idle_bias
xidle_q      IB_IDLE_Q BUS_QUIET 0 idle_bias

* ----------------------------------------------------------------------------
* Frame controls, shared by both buses, through kit buffers
* ----------------------------------------------------------------------------
* Stores set, PD and FD held at reset, every pixel read at its reset level,
* then the release 20.25 us after that read, as the logic's preamble does.
* Unlike the logic, which keeps the sink on from the read to the release,
* the bench enables it over the read alone, on both buses alike. The
* shutter stays open throughout.
Vdec   DEC_S  0  pwl(0 0 3u 0 {3u+tr} {vdd} 4u {vdd} {4u+tr} 0
+                {start2} 0 {start2+tr} {vdd} {start2+1u} {vdd} {start2+1u+tr} 0)
Vwr    WR_S   0  pwl(0 0 3.2u 0 {3.2u+tr} {vdd} 3.5u {vdd} {3.5u+tr} 0
+                {rel1-0.2u} 0 {rel1-0.2u+tr} {vdd} {rel1} {vdd} {rel1+tr} 0
+                {start2+0.2u} 0 {start2+0.2u+tr} {vdd} {start2+0.5u} {vdd} {start2+0.5u+tr} 0
+                {rel2-0.2u} 0 {rel2-0.2u+tr} {vdd} {rel2} {vdd} {rel2+tr} 0)
Vrst   RST_S  0  pwl(0 0 {rel1+0.2u} 0 {rel1+0.2u+tr} {vdd}
+                {rdo+16u} {vdd} {rdo+16u+tr} 0 {rel2+0.2u} 0 {rel2+0.2u+tr} {vdd})

Rdec   DEC_S   DEC_I   1k
Rwr    WR_S    WR_I    1k
Rrst   RST_S   RST_I   1k
xbdec  DEC_I   0 0 VDDA VDDA DEC      sky130_fd_sc_hd__buf_1
xbwr   WR_I    0 0 VDDA VDDA WR       sky130_fd_sc_hd__buf_1
xbrst  RST_I   0 0 VDDA VDDA RST_N    sky130_fd_sc_hd__buf_1

* Shutter open, FD reset off, sample-and-hold switches open
Rsh    SH_N    0     1k
Rfr    FR_N    VDDA  1k
Rshs   SHS     0     1k
Rshsn  SHS_N   VDDA  1k
Rshr   SHR     0     1k
Rshrn  SHR_N   VDDA  1k

* ----------------------------------------------------------------------------
* Reads of the tested bus
* ----------------------------------------------------------------------------
* Sink and preamplifier awake for each preamble read, the two own reads
* (1 us slots, SEL over 0.75 us, strobe over its last 0.25 us), the eight
* reads of the neighbour and the readout (4 us slots, SEL over 3.5 us)
Ven    EN_S   0  pwl(0 0 4u 0 {4u+tr} {vdd} 5.5u {vdd} {5.5u+tr} 0
+                {own-1u} 0 {own-1u+tr} {vdd} {own+3u} {vdd} {own+3u+tr} 0
+                {reads-1u} 0 {reads-1u+tr} {vdd} {reads+8.25u} {vdd} {reads+8.25u+tr} 0
+                {rdo} 0 {rdo+tr} {vdd} {rdo+16.5u} {vdd} {rdo+16.5u+tr} 0
+                {pre2-0.25u} 0 {pre2-0.25u+tr} {vdd} {pre2+1.25u} {vdd} {pre2+1.25u+tr} 0)

* Every line carries both preamble reads
Vown0  OWN0_S  0  pwl(0 0 {pre1} 0 {pre1+tr} {vdd} {pre1+1u} {vdd} {pre1+1u+tr} 0
+                 {own} 0 {own+tr} {vdd} {own+0.75u} {vdd} {own+0.75u+tr} 0
+                 {rdo+1u} 0 {rdo+1u+tr} {vdd} {rdo+4.5u} {vdd} {rdo+4.5u+tr} 0
+                 {pre2} 0 {pre2+tr} {vdd} {pre2+1u} {vdd} {pre2+1u+tr} 0)
Vown1  OWN1_S  0  pwl(0 0 {pre1} 0 {pre1+tr} {vdd} {pre1+1u} {vdd} {pre1+1u+tr} 0
+                 {own+1u} 0 {own+1u+tr} {vdd} {own+1.75u} {vdd} {own+1.75u+tr} 0
+                 {rdo+5u} 0 {rdo+5u+tr} {vdd} {rdo+8.5u} {vdd} {rdo+8.5u+tr} 0
+                 {pre2} 0 {pre2+tr} {vdd} {pre2+1u} {vdd} {pre2+1u+tr} 0)
Vidle0 IDLE0_S 0  pwl(0 0 {pre1} 0 {pre1+tr} {vdd} {pre1+1u} {vdd} {pre1+1u+tr} 0
+                 {rdo+9u} 0 {rdo+9u+tr} {vdd} {rdo+12.5u} {vdd} {rdo+12.5u+tr} 0
+                 {pre2} 0 {pre2+tr} {vdd} {pre2+1u} {vdd} {pre2+1u+tr} 0)
Vidle1 IDLE1_S 0  pwl(0 0 {pre1} 0 {pre1+tr} {vdd} {pre1+1u} {vdd} {pre1+1u+tr} 0
+                 {rdo+13u} 0 {rdo+13u+tr} {vdd} {rdo+16.5u} {vdd} {rdo+16.5u+tr} 0
+                 {pre2} 0 {pre2+tr} {vdd} {pre2+1u} {vdd} {pre2+1u+tr} 0)
Vpre   PRE_S   0  pwl(0 0 {pre1} 0 {pre1+tr} {vdd} {pre1+1u} {vdd} {pre1+1u+tr} 0
+                 {pre2} 0 {pre2+tr} {vdd} {pre2+1u} {vdd} {pre2+1u+tr} 0)
Vread  READ_A  0  pwl(0 0 {pre1} 0 {pre1+tr} {vdd} {pre1+1u} {vdd} {pre1+1u+tr} 0
+                 {pre2} 0 {pre2+tr} {vdd} {pre2+1u} {vdd} {pre2+1u+tr} 0)
Vread8 READ_S  READ_A  pulse(0 {vdd} {reads} {tr} {tr} 0.75u 1u 8)
Vclk1  CLK_A   0  pulse(0 {vdd} {own+0.5u} {tr} {tr} 0.25u 1u 2)
Vclk8  CLK_S   CLK_A  pulse(0 {vdd} {reads+0.5u} {tr} {tr} 0.25u 1u 8)

Ren    EN_S    EN_I    1k
Rown0  OWN0_S  OWN0_I  1k
Rown1  OWN1_S  OWN1_I  1k
Ridle0 IDLE0_S IDLE0_I 1k
Ridle1 IDLE1_S IDLE1_I 1k
Rpre   PRE_S   PRE_I   1k
Rread  READ_S  READ_I  1k
Rclk   CLK_S   CLK_I   1k
xbens  EN_I    0 0 VDDA VDDA EN_SINK  sky130_fd_sc_hd__buf_1
xbena  EN_I    0 0 VDDA VDDA EN_AMP   sky130_fd_sc_hd__buf_1
xbclk  CLK_I   0 0 VDDA VDDA CMP_CLK  sky130_fd_sc_hd__buf_1

* Select drivers pull low to their bus's idle rail, as in the column
xbown0  OWN0_I  IB_IDLE 0 VDDA VDDA SEL_OWN0  sky130_fd_sc_hd__buf_1
xbown1  OWN1_I  IB_IDLE 0 VDDA VDDA SEL_OWN1  sky130_fd_sc_hd__buf_1
xbidle0 IDLE0_I IB_IDLE 0 VDDA VDDA SEL_IDLE0 sky130_fd_sc_hd__buf_1
xbidle1 IDLE1_I IB_IDLE 0 VDDA VDDA SEL_IDLE1 sky130_fd_sc_hd__buf_1
xbread  READ_I  IB_IDLE 0 VDDA VDDA SEL_READ  sky130_fd_sc_hd__buf_1
xbpre   PRE_I   IB_IDLE 0 VDDA VDDA SEL_PRE   sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Reads of the quiet bus: the preamble reads alone
* ----------------------------------------------------------------------------
Venq   ENQ_S  0  pwl(0 0 4u 0 {4u+tr} {vdd} 5.5u {vdd} {5.5u+tr} 0
+                {pre2-0.25u} 0 {pre2-0.25u+tr} {vdd} {pre2+1.25u} {vdd} {pre2+1.25u+tr} 0)
Renq   ENQ_S  ENQ_I  1k
Rpreq  PRE_S  PREQ_I 1k
Rclkq  0      CLKQ_I 1k
xbenq  ENQ_I  0 0 VDDA VDDA EN_QUIET  sky130_fd_sc_hd__buf_1
xbclkq CLKQ_I 0 0 VDDA VDDA CLK_QUIET sky130_fd_sc_hd__buf_1
xbpreq PREQ_I IB_IDLE_Q 0 VDDA VDDA SEL_QUIET sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Pixels: each on the tested bus has an undisturbed twin on the quiet bus
* ----------------------------------------------------------------------------
* own0, own1: read once in frame 1 (dark and mid-range) and in the readout
* idle0, idle1: idle while the neighbour is read eight times, then read in
* the readout; read: the neighbour at 100 pA; load5-7: dark, idle. The
* mid-range pixels take 1 nA over 3.6 us after each release, which leaves
* FD 130 to 150 mV below reset, then dark.
.subckt history_pixels BUS DEC WR RST_N SH_N FR_N SEL_OWN0 SEL_OWN1 SEL_IDLE0
+ SEL_IDLE1 SEL_READ SEL_PRE VDDA VSS rel1=25u rel2=400u
xpd_own0  PD_OWN0  VSS photodiode iph=0
xpd_own1  PD_OWN1  VSS photodiode iph=0
xpd_idle0 PD_IDLE0 VSS photodiode iph=0
xpd_idle1 PD_IDLE1 VSS photodiode iph=0
xpd_read  PD_READ  VSS photodiode iph=100p
xpd_load5 PD_LOAD5 VSS photodiode iph=0
xpd_load6 PD_LOAD6 VSS photodiode iph=0
xpd_load7 PD_LOAD7 VSS photodiode iph=0
Ilight_own1  PD_OWN1  VSS pwl(0 0 {rel1+3u} 0 {rel1+3u+1n} 1n {rel1+6.6u} 1n {rel1+6.6u+1n} 0
+                            {rel2+3u} 0 {rel2+3u+1n} 1n {rel2+6.6u} 1n {rel2+6.6u+1n} 0)
Ilight_idle1 PD_IDLE1 VSS pwl(0 0 {rel1+3u} 0 {rel1+3u+1n} 1n {rel1+6.6u} 1n {rel1+6.6u+1n} 0
+                            {rel2+3u} 0 {rel2+3u+1n} 1n {rel2+6.6u} 1n {rel2+6.6u+1n} 0)
xown0  PD_OWN0  BUS DEC SEL_OWN0  WR FR_N RST_N SH_N VDDA VSS pixel
xown1  PD_OWN1  BUS DEC SEL_OWN1  WR FR_N RST_N SH_N VDDA VSS pixel
xidle0 PD_IDLE0 BUS DEC SEL_IDLE0 WR FR_N RST_N SH_N VDDA VSS pixel
xidle1 PD_IDLE1 BUS DEC SEL_IDLE1 WR FR_N RST_N SH_N VDDA VSS pixel
xread  PD_READ  BUS DEC SEL_READ  WR FR_N RST_N SH_N VDDA VSS pixel
xload5 PD_LOAD5 BUS DEC SEL_PRE   WR FR_N RST_N SH_N VDDA VSS pixel
xload6 PD_LOAD6 BUS DEC SEL_PRE   WR FR_N RST_N SH_N VDDA VSS pixel
xload7 PD_LOAD7 BUS DEC SEL_PRE   WR FR_N RST_N SH_N VDDA VSS pixel
.ends history_pixels

xtested BUS DEC WR RST_N SH_N FR_N SEL_OWN0 SEL_OWN1 SEL_IDLE0 SEL_IDLE1
+ SEL_READ SEL_PRE VDDA 0 history_pixels rel1={rel1} rel2={rel2}
xquiet  BUS_QUIET DEC WR RST_N SH_N FR_N SEL_QUIET SEL_QUIET SEL_QUIET SEL_QUIET
+ SEL_QUIET SEL_QUIET VDDA 0 history_pixels rel1={rel1} rel2={rel2}

* ----------------------------------------------------------------------------
* Cores, bus wires and next stages
* ----------------------------------------------------------------------------
xcore BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N
+ CMP CMP_N VS VR VDDA 0 core
xcore_quiet BUS_QUIET VTHR CLK_QUIET EN_QUIET IB_AMP_Q EN_QUIET IB_SINK_Q
+ SHS SHS_N SHR SHR_N CMP_QUIET CMP_N_QUIET VS_QUIET VR_QUIET VDDA 0 core
Cw_bus      BUS       0 20f
Cw_quiet    BUS_QUIET 0 20f
Cadc_s      VS        0 20f
Cadc_r      VR        0 20f
Cadc_qs     VS_QUIET  0 20f
Cadc_qr     VR_QUIET  0 20f
xcmp        CMP       0 0 VDDA VDDA CMP_B       sky130_fd_sc_hd__buf_1
xcmp_quiet  CMP_QUIET 0 0 VDDA VDDA CMP_B_QUIET sky130_fd_sc_hd__buf_1

* Instants of the measures, read back in the control block
Vt_own0  T_OWN0  0 {own+0.75u}
Vt_own1  T_OWN1  0 {own+1.75u}
Vt_reads T_READS 0 {reads+7.75u}
Vt_at    T_AT    0 {at_t}
Vt_win2  T_WIN2  0 {win2}

.save v(xtested.xown0.fd) v(xtested.xown1.fd) v(xtested.xidle0.fd) v(xtested.xidle1.fd)
.save v(xquiet.xown0.fd) v(xquiet.xown1.fd) v(xquiet.xidle0.fd) v(xquiet.xidle1.fd)
.save v(bus) v(bus_quiet) v(ib_idle) v(sel_own0) v(sel_read)
.save v(t_own0) v(t_own1) v(t_reads) v(t_at) v(t_win2)

* Floating nodes keep the error of every step through a read: at reltol 1e-4
* eight reads of a neighbour left an idle FD 0.5 mV off its twin, at 1e-5
* 0.01 mV. 1e-5 is recorded against 1e-6 in the table of tolerances.
.options reltol=1e-5
.tran 2n {win2+1u} 0 20n

.control
set num_threads=1
run

let own0_20 = v(t_own0)[0] + 20e-6
let own0_40 = v(t_own0)[0] + 40e-6
let own1_20 = v(t_own1)[0] + 20e-6
let own1_40 = v(t_own1)[0] + 40e-6
let idle_20 = v(t_reads)[0] + 20e-6
let at_t    = v(t_at)[0]
let win2    = v(t_win2)[0]

* A pixel and its undisturbed twin at each instant
meas tran own0_late find v(xtested.xown0.fd) at=$&own0_20
meas tran quiet0_late find v(xquiet.xown0.fd)  at=$&own0_20
meas tran own0_later find v(xtested.xown0.fd) at=$&own0_40
meas tran quiet0_later find v(xquiet.xown0.fd)  at=$&own0_40
meas tran a_dt  find v(xtested.xown0.fd) at=$&at_t
meas tran q_dt  find v(xquiet.xown0.fd)  at=$&at_t
meas tran own1_late find v(xtested.xown1.fd) at=$&own1_20
meas tran quiet1_late find v(xquiet.xown1.fd)  at=$&own1_20
meas tran own1_later find v(xtested.xown1.fd) at=$&own1_40
meas tran quiet1_later find v(xquiet.xown1.fd)  at=$&own1_40
meas tran a_mt  find v(xtested.xown1.fd) at=$&at_t
meas tran q_mt  find v(xquiet.xown1.fd)  at=$&at_t
meas tran a_i0  find v(xtested.xidle0.fd) at=$&idle_20
meas tran q_i0  find v(xquiet.xidle0.fd)  at=$&idle_20
meas tran a_i1  find v(xtested.xidle1.fd) at=$&idle_20
meas tran q_i1  find v(xquiet.xidle1.fd)  at=$&idle_20
meas tran a_i0t find v(xtested.xidle0.fd) at=$&at_t
meas tran q_i0t find v(xquiet.xidle0.fd)  at=$&at_t
meas tran a_i1t find v(xtested.xidle1.fd) at=$&at_t
meas tran q_i1t find v(xquiet.xidle1.fd)  at=$&at_t
meas tran a_s0  find v(xtested.xown0.fd) at=$&win2
meas tran q_s0  find v(xquiet.xown0.fd)  at=$&win2
meas tran a_s1  find v(xtested.xown1.fd) at=$&win2
meas tran q_s1  find v(xquiet.xown1.fd)  at=$&win2
meas tran a_s2  find v(xtested.xidle0.fd) at=$&win2
meas tran q_s2  find v(xquiet.xidle0.fd)  at=$&win2
meas tran a_s3  find v(xtested.xidle1.fd) at=$&win2
meas tran q_s3  find v(xquiet.xidle1.fd)  at=$&win2

* Own read: 20 us, 40 us and T after it
let history_own_dark20_mv = 1000*(own0_late - quiet0_late)
let history_own_dark40_mv = 1000*(own0_later - quiet0_later)
let history_own_dark_t_mv = 1000*(a_dt - q_dt)
let history_own_mid20_mv  = 1000*(own1_late - quiet1_late)
let history_own_mid40_mv  = 1000*(own1_later - quiet1_later)
let history_own_mid_t_mv  = 1000*(a_mt - q_mt)

* Idle through eight reads of the neighbour: 20 us after them and at T
let history_idle_dark20_mv = 1000*(a_i0 - q_i0)
let history_idle_mid20_mv  = 1000*(a_i1 - q_i1)
let history_idle_dark_t_mv = 1000*(a_i0t - q_i0t)
let history_idle_mid_t_mv  = 1000*(a_i1t - q_i1t)

* Frame 2's first window, after a readout and the preamble
let history_second_own_dark_mv  = 1000*(a_s0 - q_s0)
let history_second_own_mid_mv   = 1000*(a_s1 - q_s1)
let history_second_idle_dark_mv = 1000*(a_s2 - q_s2)
let history_second_idle_mid_mv  = 1000*(a_s3 - q_s3)

let parts = vector(14)
let parts[0]  = history_own_dark20_mv
let parts[1]  = history_own_dark40_mv
let parts[2]  = history_own_dark_t_mv
let parts[3]  = history_own_mid20_mv
let parts[4]  = history_own_mid40_mv
let parts[5]  = history_own_mid_t_mv
let parts[6]  = history_idle_dark20_mv
let parts[7]  = history_idle_mid20_mv
let parts[8]  = history_idle_dark_t_mv
let parts[9]  = history_idle_mid_t_mv
let parts[10] = history_second_own_dark_mv
let parts[11] = history_second_own_mid_mv
let parts[12] = history_second_idle_dark_mv
let parts[13] = history_second_idle_mid_mv
let history_mv = vecmax(abs(parts))

print history_own_dark20_mv history_own_dark40_mv history_own_dark_t_mv
print history_own_mid20_mv history_own_mid40_mv history_own_mid_t_mv
print history_idle_dark20_mv history_idle_mid20_mv history_idle_dark_t_mv history_idle_mid_t_mv
print history_second_own_dark_mv history_second_own_mid_mv
print history_second_idle_dark_mv history_second_idle_mid_mv
print history_mv
.endc
.end
