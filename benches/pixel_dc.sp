pixel_dc: pixel DC transfer from FD to BUS into the column sink
* ============================================================================
* pixel_dc.sp         pixel follower transfer and sink load
* ============================================================================

.include $ROOT/benches/photodiode.sp


.param ibias=1.5u rs=1k

* supply: DC for the sweeps, a ramp for the transient
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply vdda 1
vground vss 0 0

* bench IBIAS mirror, one per sink
.subckt bench_mirror out vdda ibias=1.5u
iref diode 0 dc {ibias} pwl(0 0 1u {ibias})
xdiode diode diode vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout out diode vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_mirror

* FD set through PD and the open shutter, VDDA less vdrop
vdrop vdda pdset dc 0
rpd pdset pd 10k
xpd0 pd vss photodiode iph=0

* pixel selected onto the bus
xpix pd bus dec sel wr fr_n rst_n sh_n vdda vss pixel
vsel sel_s 0 dc {vdd} pwl(0 0 1u {vdd})
rsel sel_s sel {rs}
vfr fr_s 0 dc {vdd} pwl(0 0 1u {vdd})
rfr fr_s fr_n {rs}
vrst rst_s 0 dc {vdd} pwl(0 0 1u {vdd})
rrst rst_s rst_n {rs}
rsh sh_n vss {rs}
rwr wr vss {rs}
rdec dec vss {rs}

* sink as the bus load
xmirror ibias vdda bench_mirror ibias={ibias}
xsink bus ibias en vdda vss sink
ven en_s 0 dc {vdd} pwl(0 0 1u {vdd})
ren en_s en {rs}

* second sink on a swept bus: current, compliance, enable
xmirror2 ibias2_out vdda bench_mirror ibias={ibias}
vpin ibias2_out ibias2 0
xsink2 bus2 ibias2 en2 vdda vss sink
vbus2 bus2 0 dc 0.5
ven2 en2_s 0 dc {vdd} pwl(0 0 1u {vdd} 3u {vdd} 3.002u 0 20u 0 20.002u {vdd})
ren2 en2_s en2 {rs}

.save v(bus) v(pd) v(xpix.fd) v(vdda) i(vbus2) i(vpin) v(ibias2) v(en2)

.control
* FD to BUS
dc vdrop 0 0.7 0.005
meas dc bus_top_v find v(bus) at=0
meas dc bus_low_v find v(bus) at=0.6
let slope = deriv(v(bus))
meas dc slope_top find slope at=0.06
meas dc slope_low find slope at=0.4
let gain_top = -slope_top
let gain_low = -slope_low
print gain_top gain_low

* sink output against bus voltage
dc vbus2 0 1 0.005
let isink = -i(vbus2)
meas dc sink_i find isink at=0.5
meas dc sink_i06 find isink at=0.6
let target = 0.95*sink_i06
meas dc sink_compliance_v when isink=target rise=1
let sink_i_ua = sink_i*1e6
print sink_i_ua

* Enable, from a supply ramp: IBIAS pin current and voltage 16 us after EN
* falls, wake to 99% after EN rises at 20 us. While disabled the sink leaves
* the bus floating (its floor, M9, turns off with the mirror), so the held bus
* draws only leakage: the off current is read at the IBIAS pin.
tran 1n 24u 0 5n uic
let isink = -i(vbus2)
meas tran off_bus find isink at=19u
meas tran off_pin find i(vpin) at=19u
meas tran pin_off_v find v(ibias2) at=19u
meas tran on_final find isink at=23u
let wake_level = 0.99*on_final
meas tran t_awake when isink=wake_level cross=1 from=19.9u to=23u
let sink_wake_ns = (t_awake - 20u)*1e9
let sink_off_na = abs(off_pin)*1e9
print sink_wake_ns sink_off_na
.endc
.end
