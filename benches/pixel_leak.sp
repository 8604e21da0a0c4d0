pixel_leak: pixel leakage, hold drift, reset time, pedestal and store writes
* ============================================================================
* pixel_leak.sp       pixel leakage, reset, pedestal and store writes
* ============================================================================

.include $ROOT/benches/photodiode.sp

* Leakage of tens of fA moves PD+FD by tens of uV, so the tolerances are
* tightened and gmin is taken well below the default 1 pS, which alone would
* put 0.5 pA across every junction at 0.5 V.
.option reltol=1e-5 abstol=1e-15 vntol=1e-7 gmin=1e-16

.param tr=2n rs=1k
.param idim=100p ibright=1n ibias=1.5u

* supply
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdda 1
vground vss 0 0

* pixel under test
xpix pd bus dec sel wr fr_n rst_n sh_n vdda vss pixel
xpd0 pd vss photodiode iph=0

* bench IBIAS mirror
.subckt bench_mirror out vdda ibias=1.5u
iref diode 0 pwl(0 0 1u {ibias})
xdiode diode diode vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout out diode vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_mirror

* Bus: the sink, off during integration as between windows, and on for the FD
* hold, where a second pixel drives the bus as in readout. Between windows the
* column's idle bias holds the bus: its keeper and the select drivers' low
* rail, from the always-on 100 nA idle reference.
xmirror ibias vdda bench_mirror ibias={ibias}
xsink bus ibias en vdda vss sink
ven en_s 0 pwl(0 0 100u 0 '100u+tr' {vdd})
ren en_s en {rs}
xmirror_idle ib_idle vdda bench_mirror ibias=100n
xidle ib_idle bus vss idle_bias
xother pdother bus vss sel_other vss vdda vdda vss vdda vss pixel
vother vdda pdother_s {0.3}
rother pdother_s pdother 10k
* The other pixel drives the bus from 100 us, except while the held pixel is
* read at the start and the end of its hold
.func ramp(t0) {min(max((time - t0)/tr, 0), 1)}
.func reads() {ramp(104u) - ramp(105u) + ramp(136u) - ramp(137u)}
bsel_other sel_other_s 0 v = v(ib_idle) + (v(vdda) - v(ib_idle))*(ramp(100u) - reads())
rsel_other sel_other_s sel_other {rs}

* light: 100 pA to mid-range, then two bright pulses
ilight pd light pwl(0 0
+ 4u 0   4.01u {idim}    54u {idim}    54.01u 0
+ 88u 0  88.01u {ibright} 93u {ibright} 93.01u 0
+ 96.5u 0 96.51u {ibright} 102.9u {ibright} 102.91u 0)
vlight light vss 0

* copy of the photodiode junction at the PD voltage: its dark current
epdcopy pdcopy_s 0 pd 0 1
vpdcopy pdcopy_s pdcopy 0
xjunction_copy vss pdcopy sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4

* second pixel with PD held near mid-range: device leakage alone
vdd2 vdda2 0 {vdd}
vhold pdhold 0 {vdd-0.33}
xpixdc pdhold bus2 vss vss vdda2 vdda2 vdda2 vss vdda2 vss pixel
xsink2 bus2 vdda2 vss vdda2 vss sink

* controls, each through its source resistance
bsel sel_s 0 v = v(ib_idle) + (v(vdda) - v(ib_idle))*reads()
rsel sel_s sel {rs}
vfr fr_s 0 pwl(0 0 1u {vdd} 141u {vdd} '141u+tr' 0 141.25u 0 '141.25u+tr' {vdd})
rfr fr_s fr_n {rs}
vsh sh_s 0 pwl(0 0 103u 0 '103u+tr' {vdd})
rsh sh_s sh_n {rs}
vrst rst_s 0 pwl(0 0 1u {vdd}
+ 2u {vdd}      '2u+tr' 0      2.75u 0  '2.75u+tr' {vdd}
+ 94.75u {vdd}  '94.75u+tr' 0  95.25u 0 '95.25u+tr' {vdd}
+ 103.75u {vdd} '103.75u+tr' 0)
rrst rst_s rst_n {rs}
vdec dec_s 0 pwl(0 0
+ 1.5u 0    '1.5u+tr' {vdd}    2.4u {vdd}    '2.4u+tr' 0
+ 94u 0     '94u+tr' {vdd}     94.9u {vdd}   '94.9u+tr' 0
+ 103.4u 0  '103.4u+tr' {vdd}  142.9u {vdd}  '142.9u+tr' 0
+ 143.9u 0  '143.9u+tr' {vdd}  144.9u {vdd}  '144.9u+tr' 0)
rdec dec_s dec {rs}
vwr wr_s 0 pwl(0 0
+ 1.6u 0    '1.6u+tr' {vdd}    1.725u {vdd}    '1.725u+tr' 0
+ 2.5u 0    '2.5u+tr' {vdd}    2.625u {vdd}    '2.625u+tr' 0
+ 94.1u 0   '94.1u+tr' {vdd}   94.225u {vdd}   '94.225u+tr' 0
+ 95u 0     '95u+tr' {vdd}     95.125u {vdd}   '95.125u+tr' 0
+ 103.5u 0  '103.5u+tr' {vdd}  103.625u {vdd}  '103.625u+tr' 0
+ 143u 0    '143u+tr' {vdd}    143.125u {vdd}  '143.125u+tr' 0
+ 144u 0    '144u+tr' {vdd}    144.125u {vdd}  '144.125u+tr' 0
+ 145u 0    '145u+tr' {vdd}    145.125u {vdd}  '145.125u+tr' 0)
rwr wr_s wr {rs}

.save i(vlight) i(vhold) i(vpdcopy) v(vdda) v(pd) v(xpix.fd) v(xpix.q) v(rst_n) v(fr_n)
.tran 2n 146u 0 20n

.control
run

meas tran vdda_v find v(vdda) at=3.9u
let half = 0.5*vdda_v

* PD+FD capacitance from the charge of the 100 pA light
meas tran v_before find v(pd) at=3.9u
meas tran v_after find v(pd) at=54.5u
meas tran q_light integ i(vlight) from=3.9u to=54.5u
let c_pdfd = q_light/(v_before - v_after)

* Leakage into PD+FD over a 32 us hold, discharge positive: the total, the
* bench photodiode's own junction, and the pixel's share (their difference).
meas tran v_hold0 find v(pd) at=55u
meas tran v_hold1 find v(pd) at=87u
meas tran pd_dark avg i(vpdcopy) from=55u to=87u
meas tran device_dc find i(vhold) at=87u
let leak_total_pa = c_pdfd*(v_hold0 - v_hold1)/32u*1e12
let pd_dark_pa = pd_dark*1e12
let leak_pdfd_pa = leak_total_pa - pd_dark_pa
let leak_devices_pa = -device_dc*1e12

* reset from full swing, RST_N falling at 94.75 us
meas tran fd_swing find v(xpix.fd) at=94.7u
meas tran t_rst when v(rst_n)=half fall=1 from=94.7u to=94.8u
meas tran t_fd when v(xpix.fd)='vdda_v-1m' rise=last from=94.7u to=95u
meas tran t_pd when v(pd)='vdda_v-1m' rise=last from=94.7u to=95u
let reset_ns = (max(t_fd, t_pd) - t_rst)*1e9
let swing_mv = (vdda_v - fd_swing)*1e3

* pedestal 1 us after the checkpoint release (stores cleared at 95 us, RST_N up at 95.25 us)
meas tran fd_ped find v(xpix.fd) at=96.25u
meas tran vdda_ped find v(vdda) at=96.25u
let pedestal_mv = (fd_ped - vdda_ped)*1e3

* FD hold with SH_N high and PD at reset, as the readout reads it: the pixel
* selected at the start and the end of the hold. Unselected, FD also moves
* with its follower's source at a constant charge, which no read sees.
meas tran fd_held0 find v(xpix.fd) at=104.9u
meas tran fd_held1 find v(xpix.fd) at=136.9u
let fd_drift_mv = (fd_held1 - fd_held0)*1e3
let fd_below_mv = (vdda_v - fd_held0)*1e3
meas tran fd_idle0 find v(xpix.fd) at=106u
meas tran fd_idle1 find v(xpix.fd) at=135.9u
let fd_idle_move_mv = (fd_idle1 - fd_idle0)*1e3

* FD reset through FR_N at 141 us
meas tran t_fr when v(fr_n)=half fall=1 from=140.9u to=141.1u
meas tran t_frdone when v(xpix.fd)='vdda_v-1m' rise=last from=140.9u to=141.25u
let fr_reset_ns = (t_frdone - t_fr)*1e9

* store writes: Q after each, ones at odd and zeros at even
meas tran q1 find v(xpix.q) at=1.9u
meas tran q2 find v(xpix.q) at=2.7u
meas tran q3 find v(xpix.q) at=94.4u
meas tran q4 find v(xpix.q) at=95.2u
meas tran q5 find v(xpix.q) at=103.7u
meas tran q6 find v(xpix.q) at=143.3u
meas tran q7 find v(xpix.q) at=144.3u
meas tran q8 find v(xpix.q) at=145.3u
let ones = (q1 lt half) + (q3 lt half) + (q5 lt half) + (q7 lt half)
let zeros = (q2 gt half) + (q4 gt half) + (q6 gt half) + (q8 gt half)
let store_write_faults = ones + zeros

let pdfd_ff = c_pdfd*1e15
print pdfd_ff swing_mv fd_below_mv leak_total_pa pd_dark_pa leak_devices_pa
print leak_pdfd_pa fd_drift_mv fd_idle_move_mv reset_ns pedestal_mv fr_reset_ns store_write_faults
.endc
.end
