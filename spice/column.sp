* ============================================================================
* column.sp           eight pixels, core, drivers and sequencing logic
* ============================================================================

.subckt column PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 CLK RST_N START
+ IB_AMP IB_SINK IB_IDLE VTHR VS VR EXP0 EXP1 EXP2 PIX0 PIX1 PIX2 VALID VDDA VDDD VSS

* ----------------------------------------------------------------------------
* Pixels
* ----------------------------------------------------------------------------
xpix0 PD0 BUS DEC SEL0 WR0 FR_N0 RST_N_PIX SH_N VDDA VSS pixel
xpix1 PD1 BUS DEC SEL1 WR1 FR_N1 RST_N_PIX SH_N VDDA VSS pixel
xpix2 PD2 BUS DEC SEL2 WR2 FR_N2 RST_N_PIX SH_N VDDA VSS pixel
xpix3 PD3 BUS DEC SEL3 WR3 FR_N3 RST_N_PIX SH_N VDDA VSS pixel
xpix4 PD4 BUS DEC SEL4 WR4 FR_N4 RST_N_PIX SH_N VDDA VSS pixel
xpix5 PD5 BUS DEC SEL5 WR5 FR_N5 RST_N_PIX SH_N VDDA VSS pixel
xpix6 PD6 BUS DEC SEL6 WR6 FR_N6 RST_N_PIX SH_N VDDA VSS pixel
xpix7 PD7 BUS DEC SEL7 WR7 FR_N7 RST_N_PIX SH_N VDDA VSS pixel

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
xcore BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N
+ CMP CMP_N VS VR VDDA VSS core

* ----------------------------------------------------------------------------
* Idle bias: the array's idle reference sets the select drivers' low level,
* and a keeper holds the bus where every idle select carries a share of it
* ----------------------------------------------------------------------------
xidle IB_IDLE BUS VSS idle_bias

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
* Bus: 8 pixels at a 10 um pitch plus 60 um to the core, metal 2
Cw_bus      BUS        VSS  20f
* Lines shared by all pixels: 80 um each
Cw_dec      DEC        VSS  12f
Cw_rst      RST_N_PIX  VSS  12f
Cw_sh       SH_N       VSS  12f
* One pixel's own lines: 50 um on average
Cw_sel0 SEL0 VSS 8f
Cw_sel1 SEL1 VSS 8f
Cw_sel2 SEL2 VSS 8f
Cw_sel3 SEL3 VSS 8f
Cw_sel4 SEL4 VSS 8f
Cw_sel5 SEL5 VSS 8f
Cw_sel6 SEL6 VSS 8f
Cw_sel7 SEL7 VSS 8f
Cw_wr0 WR0 VSS 8f
Cw_wr1 WR1 VSS 8f
Cw_wr2 WR2 VSS 8f
Cw_wr3 WR3 VSS 8f
Cw_wr4 WR4 VSS 8f
Cw_wr5 WR5 VSS 8f
Cw_wr6 WR6 VSS 8f
Cw_wr7 WR7 VSS 8f
Cw_fr0 FR_N0 VSS 8f
Cw_fr1 FR_N1 VSS 8f
Cw_fr2 FR_N2 VSS 8f
Cw_fr3 FR_N3 VSS 8f
Cw_fr4 FR_N4 VSS 8f
Cw_fr5 FR_N5 VSS 8f
Cw_fr6 FR_N6 VSS 8f
Cw_fr7 FR_N7 VSS 8f
* Core control lines: 40 um
Cw_clk      CMP_CLK    VSS  5f
Cw_shs      SHS        VSS  5f
Cw_shsn     SHS_N      VSS  5f
Cw_shr      SHR        VSS  5f
Cw_shrn     SHR_N      VSS  5f

* ----------------------------------------------------------------------------
* Input buffers into the logic
* ----------------------------------------------------------------------------
* Buffers, not inverters: an inverter's output rises with the supply ramp
* while its input is held low, and that slow crossing of the bridge
* thresholds can make ngspice step back past a time the logic has run
xin_clk   CLK   VSS VSS VDDD VDDD CLK_B   sky130_fd_sc_hd__buf_2
xin_rst   RST_N VSS VSS VDDD VDDD RST_N_B sky130_fd_sc_hd__buf_1
xin_start START VSS VSS VDDD VDDD START_B sky130_fd_sc_hd__buf_1
xin_cmp   CMP   VSS VSS VDDD VDDD CMP_B   sky130_fd_sc_hd__buf_1

aadc [CLK_B RST_N_B START_B CMP_B] [clk_d rst_n_d start_d cmp_d] column_a2d

* ----------------------------------------------------------------------------
* Sequencing logic
* ----------------------------------------------------------------------------
acosim [clk_d rst_n_d start_d cmp_d]
+ [sel_d0 sel_d1 sel_d2 sel_d3 sel_d4 sel_d5 sel_d6 sel_d7
+  wr_d0 wr_d1 wr_d2 wr_d3 wr_d4 wr_d5 wr_d6 wr_d7
+  fr_n_d0 fr_n_d1 fr_n_d2 fr_n_d3 fr_n_d4 fr_n_d5 fr_n_d6 fr_n_d7
+  rst_n_pix_d sh_n_d dec_d cmp_clk_d shs_d shr_d en_sink_d en_amp_d
+  exp_d0 exp_d1 exp_d2 pix_d0 pix_d1 pix_d2 valid_d] null column_logic

adac [sel_d0 sel_d1 sel_d2 sel_d3 sel_d4 sel_d5 sel_d6 sel_d7
+  wr_d0 wr_d1 wr_d2 wr_d3 wr_d4 wr_d5 wr_d6 wr_d7
+  fr_n_d0 fr_n_d1 fr_n_d2 fr_n_d3 fr_n_d4 fr_n_d5 fr_n_d6 fr_n_d7
+  rst_n_pix_d sh_n_d dec_d cmp_clk_d shs_d shr_d en_sink_d en_amp_d
+  exp_d0 exp_d1 exp_d2 pix_d0 pix_d1 pix_d2 valid_d]
+ [L_SEL0 L_SEL1 L_SEL2 L_SEL3 L_SEL4 L_SEL5 L_SEL6 L_SEL7
+  L_WR0 L_WR1 L_WR2 L_WR3 L_WR4 L_WR5 L_WR6 L_WR7
+  L_FR_N0 L_FR_N1 L_FR_N2 L_FR_N3 L_FR_N4 L_FR_N5 L_FR_N6 L_FR_N7
+  L_RST_N_PIX L_SH_N L_DEC L_CMP_CLK L_SHS L_SHR L_EN_SINK L_EN_AMP
+  L_EXP0 L_EXP1 L_EXP2 L_PIX0 L_PIX1 L_PIX2 L_VALID] column_d2a

* ----------------------------------------------------------------------------
* Drivers, kit cells on VDDD
* Inverters, not buffers: half the transistors in a run that evaluates every
* device at every time point. The logic hands each driver its complement.
* The select drivers pull low to the idle bias's rail, not to VSS.
* ----------------------------------------------------------------------------
xd_sel0 L_SEL0 IB_IDLE VSS VDDD VDDD SEL0 sky130_fd_sc_hd__inv_1
xd_sel1 L_SEL1 IB_IDLE VSS VDDD VDDD SEL1 sky130_fd_sc_hd__inv_1
xd_sel2 L_SEL2 IB_IDLE VSS VDDD VDDD SEL2 sky130_fd_sc_hd__inv_1
xd_sel3 L_SEL3 IB_IDLE VSS VDDD VDDD SEL3 sky130_fd_sc_hd__inv_1
xd_sel4 L_SEL4 IB_IDLE VSS VDDD VDDD SEL4 sky130_fd_sc_hd__inv_1
xd_sel5 L_SEL5 IB_IDLE VSS VDDD VDDD SEL5 sky130_fd_sc_hd__inv_1
xd_sel6 L_SEL6 IB_IDLE VSS VDDD VDDD SEL6 sky130_fd_sc_hd__inv_1
xd_sel7 L_SEL7 IB_IDLE VSS VDDD VDDD SEL7 sky130_fd_sc_hd__inv_1
xd_wr0 L_WR0 VSS VSS VDDD VDDD WR0 sky130_fd_sc_hd__inv_1
xd_wr1 L_WR1 VSS VSS VDDD VDDD WR1 sky130_fd_sc_hd__inv_1
xd_wr2 L_WR2 VSS VSS VDDD VDDD WR2 sky130_fd_sc_hd__inv_1
xd_wr3 L_WR3 VSS VSS VDDD VDDD WR3 sky130_fd_sc_hd__inv_1
xd_wr4 L_WR4 VSS VSS VDDD VDDD WR4 sky130_fd_sc_hd__inv_1
xd_wr5 L_WR5 VSS VSS VDDD VDDD WR5 sky130_fd_sc_hd__inv_1
xd_wr6 L_WR6 VSS VSS VDDD VDDD WR6 sky130_fd_sc_hd__inv_1
xd_wr7 L_WR7 VSS VSS VDDD VDDD WR7 sky130_fd_sc_hd__inv_1
xd_fr0 L_FR_N0 VSS VSS VDDD VDDD FR_N0 sky130_fd_sc_hd__inv_1
xd_fr1 L_FR_N1 VSS VSS VDDD VDDD FR_N1 sky130_fd_sc_hd__inv_1
xd_fr2 L_FR_N2 VSS VSS VDDD VDDD FR_N2 sky130_fd_sc_hd__inv_1
xd_fr3 L_FR_N3 VSS VSS VDDD VDDD FR_N3 sky130_fd_sc_hd__inv_1
xd_fr4 L_FR_N4 VSS VSS VDDD VDDD FR_N4 sky130_fd_sc_hd__inv_1
xd_fr5 L_FR_N5 VSS VSS VDDD VDDD FR_N5 sky130_fd_sc_hd__inv_1
xd_fr6 L_FR_N6 VSS VSS VDDD VDDD FR_N6 sky130_fd_sc_hd__inv_1
xd_fr7 L_FR_N7 VSS VSS VDDD VDDD FR_N7 sky130_fd_sc_hd__inv_1

* Lines to all eight pixels
xd_rst  L_RST_N_PIX VSS VSS VDDD VDDD RST_N_PIX sky130_fd_sc_hd__inv_2
xd_sh   L_SH_N      VSS VSS VDDD VDDD SH_N      sky130_fd_sc_hd__inv_2
* DEC sets all eight stores against their latches at once; a 2x driver
* sagged to 0.46 V for 150 ns at sf_cold
xd_dec  L_DEC       VSS VSS VDDD VDDD DEC       sky130_fd_sc_hd__inv_4

* Core controls; each complement from the same logic bit
xd_clk   L_CMP_CLK VSS VSS VDDD VDDD CMP_CLK sky130_fd_sc_hd__inv_1
xd_shs   L_SHS     VSS VSS VDDD VDDD SHS     sky130_fd_sc_hd__inv_1
xd_shsn  L_SHS     VSS VSS VDDD VDDD SHS_N   sky130_fd_sc_hd__buf_1
xd_shr   L_SHR     VSS VSS VDDD VDDD SHR     sky130_fd_sc_hd__inv_1
xd_shrn  L_SHR     VSS VSS VDDD VDDD SHR_N   sky130_fd_sc_hd__buf_1
xd_ens   L_EN_SINK VSS VSS VDDD VDDD EN_SINK sky130_fd_sc_hd__inv_1
xd_ena   L_EN_AMP  VSS VSS VDDD VDDD EN_AMP  sky130_fd_sc_hd__inv_1

* Outputs to the readout
xo_exp0  L_EXP0  VSS VSS VDDD VDDD EXP0  sky130_fd_sc_hd__inv_1
xo_exp1  L_EXP1  VSS VSS VDDD VDDD EXP1  sky130_fd_sc_hd__inv_1
xo_exp2  L_EXP2  VSS VSS VDDD VDDD EXP2  sky130_fd_sc_hd__inv_1
xo_pix0  L_PIX0  VSS VSS VDDD VDDD PIX0  sky130_fd_sc_hd__inv_1
xo_pix1  L_PIX1  VSS VSS VDDD VDDD PIX1  sky130_fd_sc_hd__inv_1
xo_pix2  L_PIX2  VSS VSS VDDD VDDD PIX2  sky130_fd_sc_hd__inv_1
xo_valid L_VALID VSS VSS VDDD VDDD VALID sky130_fd_sc_hd__inv_1
.ends column

* Bridges at the logic's edge; thresholds follow the supply
.model column_a2d adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
* 100 ps ramps: ngspice restarts with short steps at a ramp's start, and a
* comparator strobe that comes within them is integrated finely. Behind a
* 1 ns ramp the steps had grown to 0.6 ns once, and the StrongARM resolved
* a 200 mV input the wrong way inside one step.
.model column_d2a dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n)
* The logic's outputs leave 55 ns after the input that made them, longer
* than a bench's largest step (50 ns): the bridge then never has to cut a
* step ngspice has taken, which would send Icarus back in time
.model column_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_cosim.vvp"] delay=55n
