* history bench: what reads leave on their own and their neighbours' FD
* ============================================================================
* history.sp          read history on idle and own floating diffusions
* ============================================================================

.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/bias.sp
.include $ROOT/build/spice/drivers.spice
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/core.sp

* Edges fall on the logic's 250 ns cycles, as its registers put them out.
* Frame 1 is shortened: the own reads' window stands for window 1 but opens
* 19 us after the release, not 311 us, and the neighbour's window follows
* 80 us later. Windows 2 to 4 are left out. The transfer comes 320 us after
* the first window's checkpoint, as T comes after checkpoint 1.
.param t_ramp = 2u
.param step   = 0.12
.param tr     = 1n

* Frame 1: preamble, own window, neighbour's window, transfer and readout
.param start1    = 3u
.param rel1      = {start1+22.5u}
.param win_own   = {rel1+19u}
.param own       = {win_own+1u}
.param win_reads = {rel1+99u}
.param reads     = {win_reads+1u}
.param at_t      = {win_own+9u+320u}
.param rdo       = {at_t+1u}
* Frame 2: preamble right after the readout, then window 1's opening
.param start2    = {at_t+33u}
.param rel2      = {start2+22.5u}
.param win2      = {rel2+311u}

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
* Frame controls of both buses, through kit drivers
* ----------------------------------------------------------------------------
* Preamble: stores set, every pixel read at its reset level, release 20.25 us
* after that read. Window: reset pulse over its last two cycles, stores
* cleared in the first half of the last. Readout: stores set with the reset
* on, which holds PD at reset until the next frame's release.
Vdec   DEC_S  0  pwl(0 0 {start1+0.25u} 0 {start1+0.25u+tr} {vdd} {start1+1u} {vdd} {start1+1u+tr} 0
+                {at_t+0.25u} 0 {at_t+0.25u+tr} {vdd} {at_t+1u} {vdd} {at_t+1u+tr} 0
+                {start2+0.25u} 0 {start2+0.25u+tr} {vdd} {start2+1u} {vdd} {start2+1u+tr} 0)
Vwr    WR_S   0  pwl(0 0 {start1+0.5u} 0 {start1+0.5u+tr} {vdd} {start1+0.75u} {vdd} {start1+0.75u+tr} 0
+                {rel1} 0 {rel1+tr} {vdd} {rel1+0.125u} {vdd} {rel1+0.125u+tr} 0
+                {win_own+9u} 0 {win_own+9u+tr} {vdd} {win_own+9.125u} {vdd} {win_own+9.125u+tr} 0
+                {win_reads+9u} 0 {win_reads+9u+tr} {vdd} {win_reads+9.125u} {vdd} {win_reads+9.125u+tr} 0
+                {at_t+0.5u} 0 {at_t+0.5u+tr} {vdd} {at_t+0.75u} {vdd} {at_t+0.75u+tr} 0
+                {start2+0.5u} 0 {start2+0.5u+tr} {vdd} {start2+0.75u} {vdd} {start2+0.75u+tr} 0
+                {rel2} 0 {rel2+tr} {vdd} {rel2+0.125u} {vdd} {rel2+0.125u+tr} 0)
Vrst   RST_S  0  pwl(0 0 {rel1+0.25u} 0 {rel1+0.25u+tr} {vdd}
+                {win_own+8.75u} {vdd} {win_own+8.75u+tr} 0 {win_own+9.25u} 0 {win_own+9.25u+tr} {vdd}
+                {win_reads+8.75u} {vdd} {win_reads+8.75u+tr} 0 {win_reads+9.25u} 0 {win_reads+9.25u+tr} {vdd}
+                {at_t+0.25u} {vdd} {at_t+0.25u+tr} 0 {rel2+0.25u} 0 {rel2+0.25u+tr} {vdd})
* Shutter off from the transfer to frame 2's start
Vsh    SH_S   0  pwl(0 0 {at_t} 0 {at_t+tr} {vdd} {start2} {vdd} {start2+tr} 0)

Rdec   DEC_S   DEC_I   1k
Rwr    WR_S    WR_I    1k
Rrst   RST_S   RST_I   1k
Rsh    SH_S    SH_I    1k
xbwr   WR_I    0 0 VDDA VDDA WR       sky130_fd_sc_hd__buf_1

* Each bus has its own DEC, RST_N and SH_N drivers and 80 um lines, as the
* column has. DEC sets eight stores against their latches at once: a
* single buf_1 for both buses' sixteen sagged to 0.16 V at tt and set none.
xidec  DEC_I   0 0 VDDA VDDA DEC_B    sky130_fd_sc_hd__inv_1
xirst  RST_I   0 0 VDDA VDDA RST_B    sky130_fd_sc_hd__inv_1
xish   SH_I    0 0 VDDA VDDA SH_B     sky130_fd_sc_hd__inv_1
xbdec  DEC_B   0 0 VDDA VDDA DEC         sky130_fd_sc_hd__inv_4
xbdecq DEC_B   0 0 VDDA VDDA DEC_QUIET   sky130_fd_sc_hd__inv_4
xbrst  RST_B   0 0 VDDA VDDA RST_N       sky130_fd_sc_hd__inv_2
xbrstq RST_B   0 0 VDDA VDDA RST_N_QUIET sky130_fd_sc_hd__inv_2
xbsh   SH_B    0 0 VDDA VDDA SH_N        sky130_fd_sc_hd__inv_2
xbshq  SH_B    0 0 VDDA VDDA SH_N_QUIET  sky130_fd_sc_hd__inv_2
Cw_dec   DEC         0 12f
Cw_decq  DEC_QUIET   0 12f
Cw_rst   RST_N       0 12f
Cw_rstq  RST_N_QUIET 0 12f
Cw_sh    SH_N        0 12f
Cw_shq   SH_N_QUIET  0 12f

* ----------------------------------------------------------------------------
* Core controls of the tested bus
* ----------------------------------------------------------------------------
* Sink: preamble to release, windows, readout
Vens   ENS_S  0  pwl(0 0 {start1+1u} 0 {start1+1u+tr} {vdd} {rel1} {vdd} {rel1+tr} 0
+                {win_own} 0 {win_own+tr} {vdd} {win_own+9u} {vdd} {win_own+9u+tr} 0
+                {win_reads} 0 {win_reads+tr} {vdd} {win_reads+9u} {vdd} {win_reads+9u+tr} 0
+                {at_t} 0 {at_t+tr} {vdd} {start2} {vdd} {start2+tr} 0
+                {start2+1u} 0 {start2+1u+tr} {vdd} {rel2} {vdd} {rel2+tr} 0)
* Preamplifier: windows alone
Vena   ENA_S  0  pwl(0 0 {win_own} 0 {win_own+tr} {vdd} {win_own+9u} {vdd} {win_own+9u+tr} 0
+                {win_reads} 0 {win_reads+tr} {vdd} {win_reads+9u} {vdd} {win_reads+9u+tr} 0)

* Strobe, 375 to 750 ns into a read slot
Vclk1  CLK_A  0      pulse(0 {vdd} {own+0.375u} {tr} {tr} {0.375u-tr} 1u 2)
Vclk8  CLK_S  CLK_A  pulse(0 {vdd} {reads+0.375u} {tr} {tr} {0.375u-tr} 1u 8)

* Readout samples, 4 us slots
Vshs   SHS_S  0  pulse(0 {vdd} {rdo} {tr} {tr} {1.5u-tr} 4u 8)
Vshr   SHR_S  0  pulse(0 {vdd} {rdo+2u} {tr} {tr} {1.5u-tr} 4u 8)

Rens   ENS_S  ENS_I  1k
Rena   ENA_S  ENA_I  1k
Rclk   CLK_S  CLK_I  1k
Rshs   SHS_S  SHS_I  1k
Rshr   SHR_S  SHR_I  1k
xbens  ENS_I  0 0 VDDA VDDA EN_SINK  sky130_fd_sc_hd__buf_1
xbena  ENA_I  0 0 VDDA VDDA EN_AMP   sky130_fd_sc_hd__buf_1
xbclk  CLK_I  0 0 VDDA VDDA CMP_CLK  sky130_fd_sc_hd__buf_1
xbshs  SHS_I  0 0 VDDA VDDA SHS      sky130_fd_sc_hd__buf_1
xishs  SHS_I  0 0 VDDA VDDA SHS_N    sky130_fd_sc_hd__inv_1
xbshr  SHR_I  0 0 VDDA VDDA SHR      sky130_fd_sc_hd__buf_1
xishr  SHR_I  0 0 VDDA VDDA SHR_N    sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Pixel lines of the tested bus
* ----------------------------------------------------------------------------
* Every select carries both preamble reads (1 us, all pixels at once) and
* its own 4 us readout slot, in pixel order own0, own1, idle0, idle1, read,
* load5, load6, load7. A window read holds SEL 500 ns from its slot's start.
* The own window reads own0 and own1 in slots 0 and 1 and leaves the other
* six empty, where the logic's window 1 reads every pixel. The neighbour's
* window reads the one pixel in all eight slots, where the logic reads eight
* pixels.
Vpre   PRE_S   0  pwl(0 0 {start1+1.25u} 0 {start1+1.25u+tr} {vdd} {start1+2.25u} {vdd} {start1+2.25u+tr} 0
+                 {start2+1.25u} 0 {start2+1.25u+tr} {vdd} {start2+2.25u} {vdd} {start2+2.25u+tr} 0)
Vown0  OWN0_S  PRE_S  pwl(0 0 {own} 0 {own+tr} {vdd} {own+0.5u} {vdd} {own+0.5u+tr} 0
+                        {rdo} 0 {rdo+tr} {vdd} {rdo+4u} {vdd} {rdo+4u+tr} 0)
Vown1  OWN1_S  PRE_S  pwl(0 0 {own+1u} 0 {own+1u+tr} {vdd} {own+1.5u} {vdd} {own+1.5u+tr} 0
+                        {rdo+4u} 0 {rdo+4u+tr} {vdd} {rdo+8u} {vdd} {rdo+8u+tr} 0)
Vidle0 IDLE0_S PRE_S  pulse(0 {vdd} {rdo+8u}  {tr} {tr} {4u-tr} 1 1)
Vidle1 IDLE1_S PRE_S  pulse(0 {vdd} {rdo+12u} {tr} {tr} {4u-tr} 1 1)
Vread1 READ_A  PRE_S  pulse(0 {vdd} {rdo+16u} {tr} {tr} {4u-tr} 1 1)
Vread8 READ_S  READ_A pulse(0 {vdd} {reads} {tr} {tr} {0.5u-tr} 1u 8)
Vload5 LOAD5_S PRE_S  pulse(0 {vdd} {rdo+20u} {tr} {tr} {4u-tr} 1 1)
Vload6 LOAD6_S PRE_S  pulse(0 {vdd} {rdo+24u} {tr} {tr} {4u-tr} 1 1)
Vload7 LOAD7_S PRE_S  pulse(0 {vdd} {rdo+28u} {tr} {tr} {4u-tr} 1 1)

* Decision writes, 625 to 750 ns into a read slot. Every read writes a 0
* (DEC low): the logic would mark the mid-range pixel and the neighbour,
* both below the threshold, and reset them at the checkpoint, but here both
* must keep their level.
Vwr0   WR_OWN0_S WR_S  pwl(0 0 {own+0.625u} 0 {own+0.625u+tr} {vdd} {own+0.75u} {vdd} {own+0.75u+tr} 0)
Vwr1   WR_OWN1_S WR_S  pwl(0 0 {own+1.625u} 0 {own+1.625u+tr} {vdd} {own+1.75u} {vdd} {own+1.75u+tr} 0)
Vwr8   WR_READ_S WR_S  pulse(0 {vdd} {reads+0.625u} {tr} {tr} {0.125u-tr} 1u 8)

* FD reset, 1.75 to 2 us into a readout slot
Vfr0   FR_OWN0_S  0  pwl(0 0 {t_ramp} {vdd} {rdo+1.75u}  {vdd} {rdo+1.75u+tr}  0 {rdo+2u}  0 {rdo+2u+tr}  {vdd})
Vfr1   FR_OWN1_S  0  pwl(0 0 {t_ramp} {vdd} {rdo+5.75u}  {vdd} {rdo+5.75u+tr}  0 {rdo+6u}  0 {rdo+6u+tr}  {vdd})
Vfr2   FR_IDLE0_S 0  pwl(0 0 {t_ramp} {vdd} {rdo+9.75u}  {vdd} {rdo+9.75u+tr}  0 {rdo+10u} 0 {rdo+10u+tr} {vdd})
Vfr3   FR_IDLE1_S 0  pwl(0 0 {t_ramp} {vdd} {rdo+13.75u} {vdd} {rdo+13.75u+tr} 0 {rdo+14u} 0 {rdo+14u+tr} {vdd})
Vfr4   FR_READ_S  0  pwl(0 0 {t_ramp} {vdd} {rdo+17.75u} {vdd} {rdo+17.75u+tr} 0 {rdo+18u} 0 {rdo+18u+tr} {vdd})
Vfr5   FR_LOAD5_S 0  pwl(0 0 {t_ramp} {vdd} {rdo+21.75u} {vdd} {rdo+21.75u+tr} 0 {rdo+22u} 0 {rdo+22u+tr} {vdd})
Vfr6   FR_LOAD6_S 0  pwl(0 0 {t_ramp} {vdd} {rdo+25.75u} {vdd} {rdo+25.75u+tr} 0 {rdo+26u} 0 {rdo+26u+tr} {vdd})
Vfr7   FR_LOAD7_S 0  pwl(0 0 {t_ramp} {vdd} {rdo+29.75u} {vdd} {rdo+29.75u+tr} 0 {rdo+30u} 0 {rdo+30u+tr} {vdd})

Rown0  OWN0_S     OWN0_I     1k
Rown1  OWN1_S     OWN1_I     1k
Ridle0 IDLE0_S    IDLE0_I    1k
Ridle1 IDLE1_S    IDLE1_I    1k
Rread  READ_S     READ_I     1k
Rload5 LOAD5_S    LOAD5_I    1k
Rload6 LOAD6_S    LOAD6_I    1k
Rload7 LOAD7_S    LOAD7_I    1k
Rwr0   WR_OWN0_S  WR_OWN0_I  1k
Rwr1   WR_OWN1_S  WR_OWN1_I  1k
Rwr8   WR_READ_S  WR_READ_I  1k
Rfr0   FR_OWN0_S  FR_OWN0_I  1k
Rfr1   FR_OWN1_S  FR_OWN1_I  1k
Rfr2   FR_IDLE0_S FR_IDLE0_I 1k
Rfr3   FR_IDLE1_S FR_IDLE1_I 1k
Rfr4   FR_READ_S  FR_READ_I  1k
Rfr5   FR_LOAD5_S FR_LOAD5_I 1k
Rfr6   FR_LOAD6_S FR_LOAD6_I 1k
Rfr7   FR_LOAD7_S FR_LOAD7_I 1k

* Select drivers pull low to their bus's idle rail, as in the column
xbown0  OWN0_I  IB_IDLE 0 VDDA VDDA SEL_OWN0  sky130_fd_sc_hd__buf_1
xbown1  OWN1_I  IB_IDLE 0 VDDA VDDA SEL_OWN1  sky130_fd_sc_hd__buf_1
xbidle0 IDLE0_I IB_IDLE 0 VDDA VDDA SEL_IDLE0 sky130_fd_sc_hd__buf_1
xbidle1 IDLE1_I IB_IDLE 0 VDDA VDDA SEL_IDLE1 sky130_fd_sc_hd__buf_1
xbread  READ_I  IB_IDLE 0 VDDA VDDA SEL_READ  sky130_fd_sc_hd__buf_1
xbload5 LOAD5_I IB_IDLE 0 VDDA VDDA SEL_LOAD5 sky130_fd_sc_hd__buf_1
xbload6 LOAD6_I IB_IDLE 0 VDDA VDDA SEL_LOAD6 sky130_fd_sc_hd__buf_1
xbload7 LOAD7_I IB_IDLE 0 VDDA VDDA SEL_LOAD7 sky130_fd_sc_hd__buf_1
xbwr0   WR_OWN0_I  0 0 VDDA VDDA WR_OWN0   sky130_fd_sc_hd__buf_1
xbwr1   WR_OWN1_I  0 0 VDDA VDDA WR_OWN1   sky130_fd_sc_hd__buf_1
xbwr8   WR_READ_I  0 0 VDDA VDDA WR_READ   sky130_fd_sc_hd__buf_1
xbfr0   FR_OWN0_I  0 0 VDDA VDDA FR_N_OWN0  sky130_fd_sc_hd__buf_1
xbfr1   FR_OWN1_I  0 0 VDDA VDDA FR_N_OWN1  sky130_fd_sc_hd__buf_1
xbfr2   FR_IDLE0_I 0 0 VDDA VDDA FR_N_IDLE0 sky130_fd_sc_hd__buf_1
xbfr3   FR_IDLE1_I 0 0 VDDA VDDA FR_N_IDLE1 sky130_fd_sc_hd__buf_1
xbfr4   FR_READ_I  0 0 VDDA VDDA FR_N_READ  sky130_fd_sc_hd__buf_1
xbfr5   FR_LOAD5_I 0 0 VDDA VDDA FR_N_LOAD5 sky130_fd_sc_hd__buf_1
xbfr6   FR_LOAD6_I 0 0 VDDA VDDA FR_N_LOAD6 sky130_fd_sc_hd__buf_1
xbfr7   FR_LOAD7_I 0 0 VDDA VDDA FR_N_LOAD7 sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Quiet bus: the preambles alone
* ----------------------------------------------------------------------------
* Its sink runs over each preamble as the tested bus's does; no window,
* strobe, write, readout or FD reset reaches it
Venq   ENQ_S  0  pwl(0 0 {start1+1u} 0 {start1+1u+tr} {vdd} {rel1} {vdd} {rel1+tr} 0
+                {start2+1u} 0 {start2+1u+tr} {vdd} {rel2} {vdd} {rel2+tr} 0)
Renq   ENQ_S  ENQ_I  1k
Renaq  0      ENAQ_I 1k
Rclkq  0      CLKQ_I 1k
Rpreq  PRE_S  PREQ_I 1k
xbenq  ENQ_I  0 0 VDDA VDDA EN_QUIET     sky130_fd_sc_hd__buf_1
xbenaq ENAQ_I 0 0 VDDA VDDA EN_AMP_QUIET sky130_fd_sc_hd__buf_1
xbclkq CLKQ_I 0 0 VDDA VDDA CLK_QUIET    sky130_fd_sc_hd__buf_1

* One select driver a pixel, as on the tested bus
xbselq0 PREQ_I IB_IDLE_Q 0 VDDA VDDA SEL_QUIET0 sky130_fd_sc_hd__buf_1
xbselq1 PREQ_I IB_IDLE_Q 0 VDDA VDDA SEL_QUIET1 sky130_fd_sc_hd__buf_1
xbselq2 PREQ_I IB_IDLE_Q 0 VDDA VDDA SEL_QUIET2 sky130_fd_sc_hd__buf_1
xbselq3 PREQ_I IB_IDLE_Q 0 VDDA VDDA SEL_QUIET3 sky130_fd_sc_hd__buf_1
xbselq4 PREQ_I IB_IDLE_Q 0 VDDA VDDA SEL_QUIET4 sky130_fd_sc_hd__buf_1
xbselq5 PREQ_I IB_IDLE_Q 0 VDDA VDDA SEL_QUIET5 sky130_fd_sc_hd__buf_1
xbselq6 PREQ_I IB_IDLE_Q 0 VDDA VDDA SEL_QUIET6 sky130_fd_sc_hd__buf_1
xbselq7 PREQ_I IB_IDLE_Q 0 VDDA VDDA SEL_QUIET7 sky130_fd_sc_hd__buf_1

* FD reset off, sample-and-hold switches open
Rfrq   FR_N_QUIET VDDA 1k
Rshsq  SHS_Q      0    1k
Rshsnq SHS_N_Q    VDDA 1k
Rshrq  SHR_Q      0    1k
Rshrnq SHR_N_Q    VDDA 1k

* ----------------------------------------------------------------------------
* Pixels: each on the tested bus has an undisturbed twin on the quiet bus
* ----------------------------------------------------------------------------
* own0, own1: read once in frame 1 (dark and mid-range) and in the readout
* idle0, idle1: idle while the neighbour is read eight times, then read in
* the readout; read: the neighbour at 100 pA; load5-7: dark, read in the
* preambles and the readout alone. The mid-range pixels take 1 nA over
* 3.6 us after each release, which leaves FD 130 to 150 mV below reset, then
* dark.
.subckt history_pixels BUS DEC RST_N SH_N WR WR_OWN0 WR_OWN1 WR_READ
+ SEL_OWN0 SEL_OWN1 SEL_IDLE0 SEL_IDLE1 SEL_READ SEL_LOAD5 SEL_LOAD6 SEL_LOAD7
+ FR_N_OWN0 FR_N_OWN1 FR_N_IDLE0 FR_N_IDLE1 FR_N_READ FR_N_LOAD5 FR_N_LOAD6
+ FR_N_LOAD7 VDDA VSS rel1=25u rel2=400u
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
xown0  PD_OWN0  BUS DEC SEL_OWN0  WR_OWN0 FR_N_OWN0  RST_N SH_N VDDA VSS pixel
xown1  PD_OWN1  BUS DEC SEL_OWN1  WR_OWN1 FR_N_OWN1  RST_N SH_N VDDA VSS pixel
xidle0 PD_IDLE0 BUS DEC SEL_IDLE0 WR      FR_N_IDLE0 RST_N SH_N VDDA VSS pixel
xidle1 PD_IDLE1 BUS DEC SEL_IDLE1 WR      FR_N_IDLE1 RST_N SH_N VDDA VSS pixel
xread  PD_READ  BUS DEC SEL_READ  WR_READ FR_N_READ  RST_N SH_N VDDA VSS pixel
xload5 PD_LOAD5 BUS DEC SEL_LOAD5 WR      FR_N_LOAD5 RST_N SH_N VDDA VSS pixel
xload6 PD_LOAD6 BUS DEC SEL_LOAD6 WR      FR_N_LOAD6 RST_N SH_N VDDA VSS pixel
xload7 PD_LOAD7 BUS DEC SEL_LOAD7 WR      FR_N_LOAD7 RST_N SH_N VDDA VSS pixel
.ends history_pixels

xtested BUS DEC RST_N SH_N WR WR_OWN0 WR_OWN1 WR_READ
+ SEL_OWN0 SEL_OWN1 SEL_IDLE0 SEL_IDLE1 SEL_READ SEL_LOAD5 SEL_LOAD6 SEL_LOAD7
+ FR_N_OWN0 FR_N_OWN1 FR_N_IDLE0 FR_N_IDLE1 FR_N_READ FR_N_LOAD5 FR_N_LOAD6
+ FR_N_LOAD7 VDDA 0 history_pixels rel1={rel1} rel2={rel2}
xquiet  BUS_QUIET DEC_QUIET RST_N_QUIET SH_N_QUIET WR WR WR WR
+ SEL_QUIET0 SEL_QUIET1 SEL_QUIET2 SEL_QUIET3 SEL_QUIET4 SEL_QUIET5 SEL_QUIET6 SEL_QUIET7
+ FR_N_QUIET FR_N_QUIET FR_N_QUIET FR_N_QUIET FR_N_QUIET FR_N_QUIET FR_N_QUIET
+ FR_N_QUIET VDDA 0 history_pixels rel1={rel1} rel2={rel2}

* ----------------------------------------------------------------------------
* Cores, bus wires and next stages
* ----------------------------------------------------------------------------
xcore BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N
+ CMP CMP_N VS VR VDDA 0 core
xcore_quiet BUS_QUIET VTHR CLK_QUIET EN_AMP_QUIET IB_AMP_Q EN_QUIET IB_SINK_Q
+ SHS_Q SHS_N_Q SHR_Q SHR_N_Q CMP_QUIET CMP_N_QUIET VS_QUIET VR_QUIET VDDA 0 core
Cw_bus      BUS       0 20f
Cw_quiet    BUS_QUIET 0 20f
Cadc_s      VS        0 20f
Cadc_r      VR        0 20f
Cadc_qs     VS_QUIET  0 20f
Cadc_qr     VR_QUIET  0 20f
xcmp        CMP       0 0 VDDA VDDA CMP_B       sky130_fd_sc_hd__buf_1
xcmp_quiet  CMP_QUIET 0 0 VDDA VDDA CMP_B_QUIET sky130_fd_sc_hd__buf_1

* Instants of the measures, read back in the control block: the own reads'
* and the neighbour's last select falling, T and frame 2's window 1
Vt_own0  T_OWN0  0 {own+0.5u}
Vt_own1  T_OWN1  0 {own+1.5u}
Vt_reads T_READS 0 {reads+7.5u}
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
.tran 2n {win2+0.5u} 0 20n

.control
set num_threads=1
run
rusage totalcputime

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
