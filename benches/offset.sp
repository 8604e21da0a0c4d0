Comparator input offset, ramped both ways
* ============================================================================
* offset.sp           comparator input offset, ramped both ways
* ============================================================================

.include $ROOT/build/spice/drivers.spice
.include $ROOT/spice/comparator.sp

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
* bus_level: the bus 120 mV below its reset level at tt.
* center and span are set by the search below: the threshold sits at
* bus_level + center and ramps span either side of it.
.param bus_level = 0.75
.param center    = 0
.param span      = 0
.param period    = 250n
.param first     = 60n
.param ramp      = 15u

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
* Inputs through the bus and replica source impedance
* ----------------------------------------------------------------------------
Vthreshold threshold_source 0 pwl(0 {bus_level+center-span}
+ {ramp} {bus_level+center+span} {2*ramp} {bus_level+center-span})
Rthreshold threshold_source inp  100k
Cthreshold inp      0        300f
Vbus       bus_source 0      {bus_level}
Rbus       bus_source inn    100k
Cbus       inn      0        300f

* ----------------------------------------------------------------------------
* Clock: 4 MHz, 1 ns edges, through 1 kOhm into a kit buffer
* ----------------------------------------------------------------------------
Vclock     clock_source 0    pulse(0 {vdd} {first} 1n 1n {period/2-1n} {period})
Rclock     clock_source clock_in 1k
Xclock     clock_in 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Comparator and its next stage
* ----------------------------------------------------------------------------
Xcomparator inp inn clk en ibias q qb vdda 0 comparator
Xload      q 0 0 vdda vdda q_load sky130_fd_sc_hd__inv_1

.save v(inp) v(inn) v(q) v(qb)

.control
set numdgt=10

* Search: one decision per run from a settled operating point, 0.2 mV steps
set low = -0.05
set high = 0.05
repeat 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam center = $middle
  reset
  tran 1n 100n
  meas tran q_end find v(q) at=100n
  meas tran qb_end find v(qb) at=100n
  if q_end > qb_end
    set high = $middle
  else
    set low = $middle
  end
end

* Ramps: 0.1 mV a clock, 3 mV either side of the search's result
let middle = ($low + $high) / 2
set middle = "$&middle"
alterparam center = $middle
alterparam span = 3m
reset
tran 5n 30u

* The input is read at the start of the deciding clock edge, ahead of its
* kickback.
let decision = v(q) - v(qb)
let input = v(inp) - v(inn)
meas tran t_up when decision=0 rise=1 from=100n
meas tran t_down when decision=0 fall=1 from=15u
let edge_up = 60n + 250n * floor((t_up - 60n) / 250n)
let edge_down = 60n + 250n * floor((t_down - 60n) / 250n)
meas tran input_up find input at=$&edge_up
meas tran input_down find input at=$&edge_down
let offset_up_mv = 1000 * input_up
let offset_down_mv = 1000 * input_down
let offset_mv = (offset_up_mv + offset_down_mv) / 2
print offset_up_mv offset_down_mv offset_mv
.endc
