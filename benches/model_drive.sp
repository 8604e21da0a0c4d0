* ============================================================================
* model_drive.sp      column drivers for the model's block benches
* ============================================================================

* The column's own kit drivers on the pixel and sample-and-hold lines. Each
* source gives the complement of its line, as the logic does, through
* 1 kOhm. The select driver pulls low to the idle bias's rail SEL_LO.
.subckt model_drive L_DEC L_WR L_RST L_SH L_SEL L_FR L_SHS L_SHR L_CLK
+ DEC WR RST_N_PIX SH_N SEL FR_N SHS SHS_N SHR SHR_N CMP_CLK VDDD VSS SEL_LO
Rdec   L_DEC  I_DEC  1k
Rwr    L_WR   I_WR   1k
Rrst   L_RST  I_RST  1k
Rsh    L_SH   I_SH   1k
Rsel   L_SEL  I_SEL  1k
Rfr    L_FR   I_FR   1k
Rshs   L_SHS  I_SHS  1k
Rshr   L_SHR  I_SHR  1k
Rclk   L_CLK  I_CLK  1k
xdec   I_DEC  VSS VSS VDDD VDDD DEC       sky130_fd_sc_hd__inv_4
xwr    I_WR   VSS VSS VDDD VDDD WR        sky130_fd_sc_hd__inv_1
xrst   I_RST  VSS VSS VDDD VDDD RST_N_PIX sky130_fd_sc_hd__inv_2
xsh    I_SH   VSS VSS VDDD VDDD SH_N      sky130_fd_sc_hd__inv_2
xsel   I_SEL  SEL_LO VSS VDDD VDDD SEL    sky130_fd_sc_hd__inv_1
xfr    I_FR   VSS VSS VDDD VDDD FR_N      sky130_fd_sc_hd__inv_1
xshs   I_SHS  VSS VSS VDDD VDDD SHS       sky130_fd_sc_hd__inv_1
xshsn  I_SHS  VSS VSS VDDD VDDD SHS_N     sky130_fd_sc_hd__buf_1
xshr   I_SHR  VSS VSS VDDD VDDD SHR       sky130_fd_sc_hd__inv_1
xshrn  I_SHR  VSS VSS VDDD VDDD SHR_N     sky130_fd_sc_hd__buf_1
xclk   I_CLK  VSS VSS VDDD VDDD CMP_CLK   sky130_fd_sc_hd__inv_1
* Wire loads as the column's
Cw_dec  DEC       VSS 12f
Cw_rst  RST_N_PIX VSS 12f
Cw_sh   SH_N      VSS 12f
Cw_sel  SEL       VSS 8f
Cw_wr   WR        VSS 8f
Cw_fr   FR_N      VSS 8f
Cw_clk  CMP_CLK   VSS 5f
Cw_shs  SHS       VSS 5f
Cw_shsn SHS_N     VSS 5f
Cw_shr  SHR       VSS 5f
Cw_shrn SHR_N     VSS 5f
.ends model_drive
