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
* difference, about 1 mV at the latch in the first run; the control block
* then sets it for exactly 1 mV.
.param bus_level = 0.73
.param drive     = 0.2m
.param ramp      = 1u
.param first     = 2u
.param period    = 1u
.param change    = {first + period/4}

* ----------------------------------------------------------------------------
* Supply, enable and bias, ramped from 0
* ----------------------------------------------------------------------------
Vsupply    vdda     0        pwl(0 0 {ramp} {vdd})
Venable    en_in    0        pwl(0 0 {ramp} {vdd})
Renable    en_in    en       1k

* bench PMOS mirror, so that the pin rises to the rail when EN opens it
Ireference bias_gate 0       pwl(0 0 {ramp} 1.5u)
XMreference bias_gate bias_gate vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMbias     ibias    bias_gate vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1

* ----------------------------------------------------------------------------
* Inputs: + - - + + -, one decision each
* ----------------------------------------------------------------------------
* The first two decisions take the latch out of its power-up state, and
* the fourth (positive) and sixth (negative) are measured. The third and
* fifth repeat the sign before them: the edge after each shows that it held.
* Each input changes while the clock is high, after its decision.
Vthreshold threshold_source 0 pwl(0 0 {ramp} {bus_level+drive}
+ {change}            {bus_level+drive} {change+1n}            {bus_level-drive}
+ {change+2*period}   {bus_level-drive} {change+2*period+1n}   {bus_level+drive}
+ {change+4*period}   {bus_level+drive} {change+4*period+1n}   {bus_level-drive})
Rthreshold threshold_source inp  100k
Cthreshold inp      0        300f
Vbus       bus_source 0      pwl(0 0 {ramp} {bus_level})
Rbus       bus_source inn    100k
Cbus       inn      0        300f

* ----------------------------------------------------------------------------
* Clock: 1 MHz, 1 ns edges, through 1 kOhm into a kit buffer
* ----------------------------------------------------------------------------
* held low through the ramp, so the latch precharges as the supply rises
Vclock     clock_source 0    pulse(0 {vdd} {first} 1n 1n {period/2-1n} {period})
Rclock     clock_source clock_in 1k
Xclock     clock_in 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Comparator and its next stage
* ----------------------------------------------------------------------------
Xcomparator inp inn clk en ibias q qb vdda 0 comparator
Xload      q 0 0 vdda vdda q_load sky130_fd_sc_hd__inv_1

.save v(vdda) v(clk) v(q) v(qb) v(inp) v(inn) v(xcomparator.outp) v(xcomparator.outn)

.control
set numdgt=10

* Two runs: the first finds the preamp gain, the second drives exactly 1 mV
* at the latch. Inputs and outputs are read 2 ns before the fourth and
* sixth decisions.
repeat 2
  tran 0.1n 7.5u
  meas tran supply_v find v(vdda) at=7.4u
  let half = supply_v / 2
  meas tran clock_positive when v(clk)=$&half rise=4
  meas tran clock_negative when v(clk)=$&half rise=6
  let before_positive = clock_positive - 2e-9
  let before_negative = clock_negative - 2e-9
  let input = v(inp) - v(inn)
  let output = v(xcomparator.outp) - v(xcomparator.outn)
  meas tran in_positive find input at=$&before_positive
  meas tran in_negative find input at=$&before_negative
  meas tran out_positive find output at=$&before_positive
  meas tran out_negative find output at=$&before_negative
  let preamp_gain = (out_positive - out_negative) / (in_positive - in_negative)
  let drive = 1m / preamp_gain
  set drive = "$&drive"
  alterparam drive = $drive
  reset
end

* Preamp output common mode, the lower of the two
let common_mode = (v(xcomparator.outp) + v(xcomparator.outn)) / 2
meas tran cm_positive find common_mode at=$&before_positive
meas tran cm_negative find common_mode at=$&before_negative
let preamp_cm_v = cm_positive
if cm_negative < cm_positive
  let preamp_cm_v = cm_negative
end
print preamp_cm_v preamp_gain

* Decision edges, each within its clock's high phase
let end_positive = clock_positive + 400e-9
let end_negative = clock_negative + 400e-9
meas tran q_positive when v(q)=$&half rise=1 from=$&clock_positive to=$&end_positive
meas tran qb_negative when v(qb)=$&half rise=1 from=$&clock_negative to=$&end_negative

let decide_pos_ns = 1e9 * (q_positive - clock_positive)
let decide_neg_ns = 1e9 * (qb_negative - clock_negative)

* A wrong decision that crosses and falls back leaves no figure
meas tran q_held_positive find v(q) at=$&end_positive
meas tran qb_held_positive find v(qb) at=$&end_positive
meas tran q_held_negative find v(q) at=$&end_negative
meas tran qb_held_negative find v(qb) at=$&end_negative
if q_held_positive < half or qb_held_positive > half
  echo Error: the positive decision did not hold
  unlet decide_pos_ns
end
if qb_held_negative < half or q_held_negative > half
  echo Error: the negative decision did not hold
  unlet decide_neg_ns
end
let decide_ns = decide_pos_ns
if decide_neg_ns > decide_pos_ns
  let decide_ns = decide_neg_ns
end
print decide_pos_ns decide_neg_ns decide_ns
.endc
