* ============================================================================
* core.sp             comparator, column sink and sample-and-hold
* ============================================================================

* The block that is drawn. INP takes the threshold and INN the bus, so
* CMP = 1 marks a pixel whose bus level fell below the threshold.
.subckt core BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N
+ CMP CMP_N VS VR VDDA VSS

* Comparator
xcomparator VTHR BUS CMP_CLK EN_AMP IB_AMP CMP CMP_N VDDA VSS comparator

* Bus sink
xsink BUS IB_SINK EN_SINK VDDA VSS sink

* Sample-and-hold
xcds BUS SHS SHS_N SHR SHR_N VS VR VDDA VSS cds_sh

* No estimated wire loads: benches simulate the core's extraction
.ends core
