* ============================================================================
* pixel_drive.sp      bench drivers for one pixel and the core's switches
* ============================================================================

* Each control comes from a source through 1 kOhm into a kit buffer, as the
* column's drivers do; the complements come from kit inverters. The select
* driver pulls low to the idle bias's rail SEL_LO, as in the column.
.subckt pixel_drive DEC_S WR_S RST_S SH_S SEL_S FR_S SHS_S SHR_S EN_S
+ DEC WR RST_N SH_N SEL FR_N SHS SHS_N SHR SHR_N EN VDD VSS SEL_LO
Rdec  DEC_S  DEC_I  1k
Rwr   WR_S   WR_I   1k
Rrst  RST_S  RST_I  1k
Rsh   SH_S   SH_I   1k
Rsel  SEL_S  SEL_I  1k
Rfr   FR_S   FR_I   1k
Rshs  SHS_S  SHS_I  1k
Rshr  SHR_S  SHR_I  1k
Ren   EN_S   EN_I   1k
xdec  DEC_I  VSS VSS VDD VDD DEC    sky130_fd_sc_hd__buf_1
xwr   WR_I   VSS VSS VDD VDD WR     sky130_fd_sc_hd__buf_1
xrst  RST_I  VSS VSS VDD VDD RST_N  sky130_fd_sc_hd__buf_1
xsh   SH_I   VSS VSS VDD VDD SH_N   sky130_fd_sc_hd__buf_1
xsel  SEL_I  SEL_LO VSS VDD VDD SEL sky130_fd_sc_hd__buf_1
xfr   FR_I   VSS VSS VDD VDD FR_N   sky130_fd_sc_hd__buf_1
xshs  SHS_I  VSS VSS VDD VDD SHS    sky130_fd_sc_hd__buf_1
xshsn SHS_I  VSS VSS VDD VDD SHS_N  sky130_fd_sc_hd__inv_1
xshr  SHR_I  VSS VSS VDD VDD SHR    sky130_fd_sc_hd__buf_1
xshrn SHR_I  VSS VSS VDD VDD SHR_N  sky130_fd_sc_hd__inv_1
xen   EN_I   VSS VSS VDD VDD EN     sky130_fd_sc_hd__buf_1
.ends pixel_drive
