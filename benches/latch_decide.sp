Latch decision time for 1 mV at the preamp's own output common mode
* ============================================================================
* latch_decide.sp     latch decision time for 1 mV, both signs
* ============================================================================

.include $ROOT/build/spice/drivers.spice
.include $ROOT/spice/comparator.sp

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
* bus_level: the bus 120 mV below its top at ss_cold. drive is the input
* difference; the control block sets it for exactly 1 mV at the latch.
.param bus_level = 0.73
.param drive     = 0
.param period    = 1u
.param first     = 200n

* ----------------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------------
Vsupply    vdda     0        {vdd}
Venable    en_in    0        {vdd}
Renable    en_in    en       1k

* bench PMOS mirror, so that the pin rises to the rail when EN opens it
Ireference bias_gate 0       1.5u
XMreference bias_gate bias_gate vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMbias     ibias    bias_gate vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1

* ----------------------------------------------------------------------------
* Inputs: negative, positive, negative, one decision each
* ----------------------------------------------------------------------------
Vthreshold threshold_source 0 pwl(0 {bus_level-drive/2} 500n {bus_level-drive/2}
+ 501n {bus_level+drive/2} 1500n {bus_level+drive/2} 1501n {bus_level-drive/2})
Rthreshold threshold_source inp  100k
Cthreshold inp      0        300f
Vbus       bus_source 0      {bus_level}
Rbus       bus_source inn    100k
Cbus       inn      0        300f

* ----------------------------------------------------------------------------
* Clock: 1 MHz, 1 ns edges, through 1 kOhm into a kit buffer
* ----------------------------------------------------------------------------
Vclock     clock_source 0    pulse(0 {vdd} {first} 1n 1n {period/2-1n} {period})
Rclock     clock_source clock_in 1k
Xclock     clock_in 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Comparator and its next stage
* ----------------------------------------------------------------------------
Xcomparator inp inn clk en ibias q qb vdda 0 comparator
Xload      q 0 0 vdda vdda q_load sky130_fd_sc_hd__inv_1

.save v(vdda) v(clk) v(q) v(qb) v(xcomparator.outp) v(xcomparator.outn)

.control
set numdgt=10

* Preamp output common mode and gain from two operating points; the
* threshold starts at bus_level - drive/2
op
let preamp_cm_v = (v(xcomparator.outp) + v(xcomparator.outn)) / 2
let zero_out = v(xcomparator.outp) - v(xcomparator.outn)
set zero_out = "$&zero_out"
print preamp_cm_v
alterparam drive = 1m
reset
op
let preamp_gain = ($zero_out - v(xcomparator.outp) + v(xcomparator.outn)) / 0.5m
print preamp_gain

* 1 mV at the latch's inputs
let drive = 1m / preamp_gain
set drive = "$&drive"
alterparam drive = $drive
reset
tran 0.1n 2.5u

let half = v(vdda)[0] / 2
meas tran clock_positive when v(clk)=$&half rise=2
meas tran clock_negative when v(clk)=$&half rise=3
meas tran q_positive when v(q)=$&half rise=1 from=1100n to=2100n
meas tran qb_negative when v(qb)=$&half rise=1 from=2100n
let decide_pos_ns = 1e9 * (q_positive - clock_positive)
let decide_neg_ns = 1e9 * (qb_negative - clock_negative)
let decide_ns = decide_pos_ns
if decide_neg_ns > decide_pos_ns
  let decide_ns = decide_neg_ns
end
print decide_pos_ns decide_neg_ns decide_ns
.endc
