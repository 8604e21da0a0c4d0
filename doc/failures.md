# Design failures

Each entry gives what failed, the cause, and the fix. Figures are from the
schematic netlists through `signoff sim` unless an entry says otherwise.

## Photodiode bench model pinned PD to VSS
The bench junction was written as `area=1e12 perim=4e6`, copied from the kit's
xschem diode symbol. Under the kit's `scale=1e-6` that is read in square
micrometres, a junction of a square metre with 2 mA of reverse current.
The kit's n+/p-well diode model then stopped every transient near -0.1 V with
"timestep too small" once a bright photodiode reached its clip.
Fix: the bench photodiode clips on a plain junction model of its own
(`benches/photodiode.sp`); it is part of the bench, not of the IP.

## Default gmin read as pixel leakage
With ngspice's default gmin of 1 pS a DC run of the pixel showed 1.3 pA of false
current into PD+FD at tt, about the dimmest pixel's 1.56 pA.
Fix: `gmin=1e-15` for every run (`[spice] options` in `signoff/column.toml`);
the leakage bench sets 1e-16 itself.

## Readout offset of 273 mV on a 5 fF floating diffusion
The first pixel had no capacitance on FD but its own devices, about 5 fF once
the shutter is open. In the inl bench at tt the shutter's turn-off lifted FD by
178 mV, the follower's channel charge pulled it down by 490 mV when the pixel
was selected, and the FD reset switch left FD 0.48 V above VDDA. An unexposed
pixel read 273 mV and the mantissa curve compressed.
Fix: a 2.2 x 2.2 um MIM capacitor on FD (about 10 fF, PD+FD now about 24 fF),
and a follower with less channel charge.

## Short follower compressed the top of the range
A 4/0.25 follower (same area, less channel charge) gave 4.9 mV of deviation in
the first 100 mV below reset at tt: drain-induced barrier lowering changes its
threshold with its source voltage.
Fix: longer follower, 2/0.5 and then 1.4/0.7.

## Short shutter and FD reset devices leaked at ff_hot
With M3 and M4 at L = 0.5 um (less channel charge), the pixel_leak bench at
ff_hot gave 0.82 pA into PD+FD and 3.9 mV of FD drift over 32 us.
Fix: M3 back to L = 1 um and M4 to L = 2 um; the FD capacitor keeps their
charge small. ff_hot: 0.033 pA and 0.04 mV.

## Select acting as a second follower at ss_cold
At ss_cold the pixel's DC gain 60 mV below reset was 0.787 against 0.872 lower
down, and the inl bench showed 5 mV of deviation near reset (0.99 % INL). FD
sits above VDDA after release and after the shutter closes, and the select
device, W/L 53, is then no longer deep in triode.
Fix: select W/L 107 and follower W/L 2, which lower the bus top against
SEL - Vgs6. ss_cold: gain 0.849 at the top, INL 0.23 %.

## Swing bench missed the top of the range
The first swing bench selected the pixel 0.8 us after its release, so the top
120 mV of FD was never recorded. Fix: select and wake the sink before release.

## Co-simulation port of 40 bits hung ngspice
ngspice's Icarus bridge keeps each port in one 32-bit word; a 40-bit output
port hung ngspice-45. Fix: the wrapper splits the outputs into a 32-bit and an
8-bit port, in the same order.

## Clock edges counted twice through the bridge
The adc_bridge reports "unknown" between its thresholds, which the wrapper first
passed on as a change, so each slow clock edge made two rising edges.
Fix: the wrapper holds each input's last 0 or 1 while the bridge reports unknown.

## Floating bus dragged the idle pixels
With the sink disabled between windows the bus floated and crept up, the
idle followers' sources followed it through their select devices' leakage,
and M5's capacitance carried it onto FD. In the first full column run at tt a
dark pixel's FD rose 49 mV over the frame and dim pixels about 20-30 mV, which
the dark subtraction cannot remove (rebuild 17.9 %). A single pixel with its
bus held low showed no drift, and with its bus floating 3.7 mV over 90 us.
Fix: the sink clamps the bus to VSS while disabled (M9). Column at tt: the dark
pixel moves 6.7 mV, rebuild 14.1 %.

That column run used device bypass, which skips slowly moving devices. A
three-pixel bench without it (sink, sample-and-hold and comparator on the bus,
one window of reads, then 260 us with the sink disabled; reltol 1e-4 and 1e-5
agree within 0.01 mV) showed no drag. Against a never-selected twin on a quiet
bus, an idle dark pixel moved 0.12 mV at tt from the window's end to 289 us
with the bus floating, and -2.1 mV with it clamped. At ff_hot it moved 0.1 mV
from 100 to 289 us floating and -0.9 mV clamped. The 49 mV was an artefact of
bypass, and the clamp itself drags the idle followers. The clamp is removed
(see the entry on FD hold drift below).

## Rebuild error of 14 % at tt
After the bus clamp, the readout still adds offsets of a few millivolts that
differ from pixel to pixel: the unexposed-level difference between the dark
pixel and the dim pixels is 2 to 4 mV larger than their FD difference times
the follower gain. On the 1.56 pA pixel's 25 mV that is -14 %. Tried:
a 10 fF FD capacitor with a lower-charge follower (readout offset 273 mV down
to about 60 mV), the bus clamp (17.9 % to 14.1 %), and, in a 160 us frame,
releasing SEL a quarter slot early so that every pixel is selected from a low
bus (no change, not kept). With SEL released at the decision edge (below) the
whole run gave 10.5 % at tt and 10.9 % at ss_cold.
Cause: the column deck set ngspice's device bypass, which skips evaluating a
device whose terminal voltages moved less than the tolerance since its last
evaluation. An integrating pixel and an idle follower relaxing in
subthreshold are exactly such devices, so the stored charges drifted: equal
photocharge gave 135 mV of FD swing at EXP 4 and 126 mV at EXP 0, and an idle
FD disturbed by a neighbour's reads stayed 0.4 to 0.8 mV off. Without bypass
the same netlists give 1.5 % at tt. Fix: no bench sets bypass, and every
tolerance a bench keeps is recorded against a tenfold tighter one (the
table Simulator tolerances). Of the three attempts above, the FD capacitor stays (it
removed a real 273 mV offset), the early SEL release was not kept, and the bus
clamp is removed (entry on FD hold drift).

## Column transient over its CPU budget
The full frame at tt took 706 s on one thread under `signoff sim` against a
5 min budget, and 623 to 781 s a corner with the five corners side by side in
the whole `signoff run` of commit d9379b8. Each clock edge is a breakpoint, after which ngspice restarts from a
step of a few picoseconds, so an idle clock period costs about 40 time points
at about five Newton iterations each. Tried: reltol 1e-3 with KLU (about a
third of the time at 1e-4), device bypass (about a third less again), no
maximum step (slower) and a 25 ns one (no change), and a clock source with
tanh edges and no breakpoints (2.4 times fewer points, but the Icarus bridge
then reports time reversals, which void the run; not kept).
Without bypass the frame takes about 1100 s at tt, so three more attempts were
made, each first on the first 40 us of the frame at tt:
- A 4 MHz sine clock squared by the input buffer, which has no breakpoints:
  half the time points, but 7.1 Newton iterations a point against 4.4 and
  1,480 rejected points, and two time reversals in the Icarus bridge, which
  void the run. Not kept.
- Kit inverters for the 39 drivers and outputs, with the logic handing each its
  complement: 2.7 ms of device evaluation an iteration against 3.3 ms, and 18 %
  fewer iterations, 37 % less CPU time side by side with the baseline. Kept
  for the drivers and outputs.
- The same inverters at the logic's four inputs. Their outputs rise with the
  supply ramp while their inputs are held low, and the window-4 bench then met
  time reversals at ss_cold. Not kept: the inputs stay buffers.
The frame at tt then took 941 s of ngspice time on one thread, and at fs_hot
932 s, each with seven other runs beside it on eight cores, against 600 s. In
the whole `.ci/run` of commit b218a6c the five corners took 583 to 836 s (tt
756 s). The row stays in signoff/pending with its figure.
Every idle clock edge still costs about 20 time points: ngspice restarts its
step at a tenth of the last one after each breakpoint and can only double it
on each accepted point, and every device of the column is evaluated at each.

Fix: the time reversals of the smooth clock came from d_cosim itself. An
output that Icarus makes inside a step longer than the bridge's delay (1 ns)
is already in the past, and the bridge's recovery sends Icarus back. With the
bridge delay at 55 ns, longer than the benches' largest step (50 ns), every
output is due after the step that made it. The bench clock is now a tanh-edged
4 MHz source (1.1 ns from 10 to 90 %) through its 1 kOhm, with no
breakpoints. On the first 40 us at tt this took 15 s against 42 s, with no
reversal (a 5 ns delay still met reversals); the whole frame at tt took 365 s
of ngspice time beside four other runs, with 0 faults and rebuild 1.38 %
(1.17 % before, within the tolerance record's spread). The logic's outputs
now lag their clock edge by 55 ns; section 4 of the design review checks the
timing.

## DEC sagged while setting every store
When all eight stores are set at once (after the transfer), DEC drives eight
latches through their write devices. At sf_cold its buf_2 driver sagged to
0.46 V for 150 ns; the stores still flipped within the pulse, but the column
post read DEC at the middle of the pulse and counted eight store faults.
Fix: DEC is driven by a buf_4, and the post takes the written value from DEC
20 ns before WR rises, where the logic sets it up.

## Bus step counted as a reset disturbance at ff_hot
In slot 7 the bus rose to the selected pixel's level and fell back when SEL
fell, on the same edge as the checkpoint's RST_N. Every idle pixel's FD
follows the bus by about 6 mV at ff_hot (through the select's drain capacitance
and the follower), up and then down again, so the down half landed inside the
reset pulse and ten unmarked pixels were counted as moved by more than 5 mV.
Fix: SEL falls on the edge that takes the decision (c2's rising edge), 250 ns
before the reset pulse can begin.

## Early reset of a marked pixel at fs_hot
M1 is a thin-oxide PMOS whose leakage holds N12 at VDDA. At fs_hot that leakage
(about 0.4 nA) already pulls a marked pixel's PD up through M2 in the microseconds
between its slot and the checkpoint, so the rise seen during the reset pulse
was under the 50 mV the post looked for, and two exponents were counted as
faults although the pixels were reset and released as marked. The release
stays exact. Fix in the post: a reset is seen from the pixel's level when its
slot started, not from its level when RST_N falls.

## FD hold drift at ff_hot after the bus clamp
With the bus clamp in the sink, the pixel_leak bench at ff_hot shows 4.6 mV of
FD drift over 32 us of hold, against 0.04 mV before the clamp and a 1 mV
budget. In that bench the sink is disabled, so the bus is clamped, until the
hold begins; then a second pixel lifts the bus to about 1 V and the held
pixel's FD creeps up while its idle follower recovers from the clamped bus.
The column's readout follows the same order (bus clamped from the last
checkpoint until the transfer), so this drift is one candidate for the
pixel-to-pixel readout offsets above. Tried: a standard-Vt select, which left
2.96 mV of drift and raised INL at ss_cold to 3.3 % (not kept).
Fix: M9 no longer clamps the bus. A disabled sink leaves the bus floating,
which the idle pixels do not follow (entry above). An enabled sink with no
pixel selected pulled the bus to VSS, where every idle select leaks most, so
M9 is now an 8/0.5 bus floor from VDDA with its gate on the mirror's gate. It
holds the idle bus at about 0.15 V at every corner and is off with the sink.
pixel_leak at ff_hot: 0.044 mV of drift with its bus resting at 0.6 V, and
0.27 mV with it at the floor, as the column leaves it (tt 0.005 mV). The floor
lifts the sink's compliance from 0.15 V to 0.25 V at ss_cold and to 0.29 V at
fs_hot (budget 0.30 V). Against the clamp, at tt, ss_cold and sf_cold, swing
moves by 1.3 mV at most, inl by 0.02 points and settle by under 0.002 mV.

## Dummies on the pair's diffusion counted by LVS
The preamplifier pair's end dummies first shared the row's diffusion, with
source and drain on OUTN (or OUTP) and gate on VSS. LVS drops only a dummy
whose terminals are all on one net, so the layout showed two more
nfet_01v8_lvt than the schematic. Fix: each dummy stands on its own diffusion
with gate, source and drain tied to VSS.

## Capacitors of the sample-and-hold too close together
At an 11.9 um pitch each MIM capacitor's bottom plate lay within 1.34 um of
the other's top plate (Magic capm.11, MIM to unrelated metal 3), and so did
the via3 that lands the top plate on metal 3. Fix: a 12.1 um pitch, and the
via3 moved up until its metal 3 lies 1.49 um from the capacitor.

## Gate contacts of short devices
Two 0.15 um fingers on one diffusion (0.44 um pitch) with their gate contacts
on the same side break poly and li spacing, and an unused gate contact of a
device of L 0.3 um or less is below the metal 1 minimum area. Fix: the SR
latch and precharge devices stand on their own diffusions, and every short
device carries a gate contact only on the side that is wired.

## Read history on the floating diffusion
A read leaves the follower's source (the M5-M6 node) at the bus level, 0.3 to
0.45 V below where an idle pixel's sits. Once SEL is low that node recovers
only through M5's subthreshold current, slower with every decade of time, and
FD follows it through M5's gate capacitance (about 2.6 % at ss_cold). In the
history bench, with the drawn core's extraction on the bus, a pixel 150 mV
below reset is still 2.1 to 2.5 mV low 20 us after its own read at tt,
ss_cold, sf_cold and fs_hot, and 3.8 mV at ff_hot, against 0.5 mV allowed.
A dark pixel is 0.5 to 0.7 mV low, and 2.4 mV at ff_hot. At ff_hot a window
also drags the idle pixels: the enabled sink holds the bus at its floor
(0.16 V), below where it floats (0.24 V), so the idle selects leak more and an
idle FD is 2.3 mV low after a window of two reads. The sink cannot reach the
follower's source once SEL is low. A clamped bus speeds the recovery at tt
(0.01 mV, schematic core) through the idle select's leakage, but not at
ss_cold (2.0 mV), and it lets idle pixels creep while a neighbour is read
(1.3 mV at tt, 4.1 mV at ff_hot); a floating bus without the floor was worse
on both counts (4.0 mV at tt).

Cause, as it bears on a reading: FD floats, so what a read sees is FD's
charge, not the voltage it has while idle. A read selects the pixel and sets
the follower's source from the follower's own current, so the source's idle
state before the read drops out. It enters twice. At each release the charge
left on PD and FD holds the gate's share at the source's voltage of that
instant. At the transfer the shutter splits PD from FD at the source's
voltage of that instant. Any source that has not settled at a release or at
T carries its read history into the mantissa.

The history bench was rebuilt for the attempts below. It measures each
pixel against an undisturbed twin on a quiet bus: two pixels 20 us, 40 us
and 327.5 us (as from window 1 to T) after their own read, two idle pixels
20 us after eight reads of a neighbour and at the same T, and all four at
the first window of a second frame, after a readout and the next frame's
preamble. Three attempts, each with that bench at its worst corner and the
column at tt:
- The frame's preamble alone, in the logic: every pixel read at its reset
  level and the release 20.25 us later, so that every frame starts alike.
  No idle current: history as in the earlier history bench (3.78 mV at
  ff_hot; the rebuilt bench was not run on this attempt), and the column's
  second frame rebuilds 2.53 % at tt (first frame 2.84 %) and 2.36 % at
  ff_hot (5.65 %, where the 6.25 pA pixel was marked in window 1 of the
  first frame only). Kept.
- A fixed select low level (0.3 V from an ideal source) and an ideal 1 nA
  bus keeper, in the bench alone: own reads within 0.11 mV at tt, ss_cold
  and ff_hot, but the enabled sink holds the bus at its floor, below that
  level, so at ff_hot every idle select conducted hundreds of nA and idle
  FDs moved 13.4 mV within a window. The column was not run. Not kept.
- The idle bias (xschem/idle_bias.sch): a diode-connected copy of the
  select on an always-on reference sets the select drivers' low rail, and a
  keeper mirrored from it holds the bus where the eight idle selects share
  its current, so every idle follower has a defined current at every
  corner. First sized 16/0.15 and 6.4/0.15 on 10 nA, 500 pA a follower:
  own reads within 0.06 mV after 20 us at every corner (reltol 1e-4), but
  with the 5-cycle preamble the column's second frame rebuilt 4.06 % at tt
  (first 1.37 %). The readout stops every idle current, since the bus is
  high, and the release came 1.25 us after it. At ff_hot the comparator
  also held a 1 through slot 5 of window 1 in the first frame with the bus
  44 mV above the threshold, which marked the 3.125 pA pixel; its cause was
  not found, and it did not recur in the runs below. Resized to 1/0.15 and
  2/0.15 on 25 nA, 5 to 6 nA a follower, so that a source settles within
  the 250 ns between a checkpoint's reset and its release, and run with the
  preamble above: history 0.23 mV at tt, 0.21 mV at ss_cold and 0.16 mV at
  ff_hot (reltol 1e-5), and the column's second frame rebuilt 1.99 % at tt
  (first 2.16 %), with every exponent as in the first. Checkpoint-released
  pixels still read about 4 mV less than the frame start's at the same
  charge: with the sink on, the bus sits at its floor, 45 mV (tt) to 60 mV
  (ff_hot) below where the keeper held it, so an idle follower carried four
  to five times the keeper's share, and a window's falling select lines
  kicked the rail, whose 25 nA diode took about 1 us to recover. Resized to
  10/0.15 and 6.4/0.15 on 100 nA, 8 nA a follower either way and the rail
  back within 0.5 us, with the sink kept on into the frame's release as
  into a checkpoint's. In the history bench a falling select lifts the rail
  by 0.18 V at tt and 0.13 V at ss_cold, and 0.5 us later it is 1.1 and
  0.5 mV above rest. History 0.24 to 0.41 mV at the five corners (0.41 mV
  at ss_cold), and the column's second frame rebuilds 2.35 % at tt (first
  2.20 %), with the octave pixels of every exponent within 0.6 % of one
  another. Kept.

## Comparator bench measured nothing at ff with passives high
At the crossing of ff, 1.98 V and 70 C with resistors and capacitors high,
latch_decide printed no decision time. Its transient started from an
operating point that left the SR latch metastable (Q = QB = 0.86 V), and the
latch fell to Q low within 25 ns. The first decision, negative, then had to
keep Q low and came out with Q high, so the second, positive, decision left
no edge to measure.
Cause: the operating point left the latch in no defined state, so the first
decision could be a repeat rather than a change. Also, the bench stepped its
threshold by half its drive, so the latch saw 0.5 mV, not 1 mV. The
comparator leans towards the opposite of its last decision. At this corner,
from a ramped start, keeping Q low took between 0.50 and 0.62 mV at the latch
and keeping Q high between 0.25 and 0.50 mV, while every change of decision
came out right at 0.25 mV. Referred to the preamplifier's input that is about
0.1 mV, small against the offset row.
Fix: the bench ramps supply, enable, bias and inputs from 0 with the clock
held low, and two decisions that are not measured take the latch out of its
power-up state. It drives exactly 1 mV at the latch, from the gain of a first
run. Each measured decision follows a repeat of the sign before it, so a
wrong repeat leaves no edge, and a decision that has not held 400 ns after
the clock leaves no figure. The preamplifier's gain and common mode are read
in the transient 2 ns before the measured decisions. The comparator now
decides 1 mV in 0.334 ns at this crossing (common mode 1.571 V, gain 5.60)
and in 1.041 ns at ss_cold and at the slow and cold crossing, which read
1.257 ns before, at 0.5 mV.

## Follower relaxation read as pixel leakage
pixel_leak once held its bus at 0.6 V through 10 Mohm, as if it floated there
between windows. The column leaves it at the sink's floor (0.15 V) after every
window, so the bench now rests the bus there. Its leakage figure at ff_hot then
rose from 0.013 pA to 0.39 pA (0.12 pA at fs_hot, 0.79 pA at ff, 1.62 V,
70 C), against 0.05 pA. It is not charge lost: after the light pulse, FD has
fallen and the follower's source must follow it down through the idle
select's leakage, which takes tens of microseconds at a bus near 0.15 V, and
FD moves with it through M5's gate capacitance. With the bus clamped to VSS
the same tail showed at tt instead (0.43 pA), and with the bus at 0.6 V it
fell outside the window. The FD hold drift stays within budget (0.27 mV at
ff_hot). Open, with the read history above: the follower's source has no
defined idle current.

## Stock Verilog reader stopped on the timebase
The flow's default front end, Yosys's own `read_verilog -sv`, stopped with a
syntax error inside timebase.sv's `window_open` function, which Icarus
accepts. Fix: the flow reads the logic through read_slang
(`SYNTH_HDL_FRONTEND = slang` in flow/config.mk); the sources are unchanged.

## Model against the transistor column at tt
The model bench compares the model's seven rebuilt values with the transistor
column's at the same corner; the limit is 2 % of reading. Three attempts at
tt, each against the same transistor run:
- A constant capacitance for PD and FD, the reset, FD-reset and shutter
  pedestals, the follower's transfer from a DC sweep and the threshold from a
  DC sweep of a held FD: 5.4 %. The threshold came out 126 mV below reset,
  against 91 mV in the column, because selecting a floating FD pulls it down
  33 to 42 mV; the exponent-0 pixels read 2 to 5 % high in the transistors.
- A capacitance that falls with the drop (27.6 fF less 19 fF/V), the shutter
  and select steps at two levels, the threshold on floating pixels read as a
  window reads them, the read history of the history bench, and a table of
  FD's slow rise after a release (the follower's source relaxing, up to
  6 mV over a frame for a dark pixel) against photocurrent and time: 2.9 %.
  The bright pixels now read 2 to 3 % high: the dark pixel, read in window 1,
  ends 1.6 mV below the model, and the bright ones 1 to 2 mV above it.
- The same with the relaxation started over at each window read: 3.2 %, not
  kept.
The row stays in `signoff/pending` with its figures. The missing piece is
the follower's source node itself: its relaxation depends on the pixel's
level, its photocurrent and its read history together, which the model's
tables take one at a time.

## Kit cells that break the kit's layout rules
The first routed logic was clean in the router's own check, but Magic's full
deck found 85 licon.8a errors in its GDS, all inside instances of
clkdlybuf4s15_1 (the flow's output buffers) and a2111oi_0, and the flow's
KLayout deck flagged 8,773 items, nearly all li spacing and area. The stock
sky130hd platform does not keep out the cells that the kit itself lists as
breaking its rules. Fix: flow/config.mk adds that list to DONT_USE_CELLS;
the final GDS then reads 0 errors in both decks.

## Window-4 run ended short of its last check
The first whole run with the bridge delay voided the window-4 bench at every
corner: its deck stopped at 47.5 us, and the checks after checkpoint 4 need
1.2 us past the end of its reset pulse, which now ends 55 ns later, 7.5 ns
past the run. The deck now stops at 48 us. The same bench took 220 s at tt
at reltol 1e-4 and 72 s at 1e-3, with the same mantissa (206.82 mV) and
threshold (93.75 mV against 93.7 mV before the smooth clock), so it now runs
at 1e-3 like the column bench, recorded against 1e-4 in the table of
simulator tolerances.


## Floating nodes at reltol 1e-4 in the history bench
With the idle bias in place, the history bench at reltol 1e-4 left every
pixel on the tested bus 0.5 mV above its twin after the neighbour's eight
reads, at tt, ss_cold and ff_hot alike, and the offset never decayed. The
same run at reltol 1e-5 left 0.01 mV. FD is a node with no conductance, so
the error of every step taken through a read stays on it. Fix: the history
bench runs at reltol 1e-5, recorded against 1e-6 in the table of
simulator tolerances.

## FD hold drift read while unselected
With the idle bias, pixel_leak at ff_hot read 4.7 to 11 mV of FD hold drift
over 32 us against 1 mV allowed, with its leakage into PD and FD at
-0.03 pA. The held pixel's follower loses its idle current while another
pixel drives the bus, so its source relaxes upwards and FD follows at a
constant charge. The readout reads FD through its own follower, which sees
only the charge. Fix: the bench reads the held pixel, as the readout does, at
the start and the end of the hold: 0.09 mV at ff_hot, while the unselected
FD moved 11.2 mV (printed as fd_idle_move_mv).

## Comparator strobe integrated in one step
With the idle bias in its first and second sizings, the column at ff_hot
marked a 3.125 pA pixel in window 1 of its first frame, and in another run
left the 50 pA pixel unmarked in window 2 of its second frame, which then
read a mantissa of 722 mV. In the second case the bus was 210 mV below the
threshold at the strobe, and the comparator decided the other way. Saving
the latch's nodes showed why: ngspice crossed the strobe in steps of 0.31
and 0.6 ns, the clock rose from 0 to 1.5 V and both of the StrongARM's
outputs fell from 1.98 V to 1.0 V inside one step, and the latch resolved
the wrong way from there. The same strobe one frame earlier took steps of
30 to 100 ps and resolved right. After each logic output's edge ngspice
restarts with short steps, but the bridge's 1 ns ramp left time for them to
grow before the comparator's clock switched, by how much depending on the
steps before. Fix: the logic's bridge ramps in 100 ps, so the clock switches
while the steps are still short: the window-4 bench at ff_hot then crossed
every strobe's midpoint in 31 to 44 ps, against 600 ps in the failed one.
The earlier whole runs may have been exposed to the same thing without
showing it. The figures above come from the runs' time points, read outside
the project; the column, window-4 and model benches now read the longest
step across each strobe's rise from their own records, print it and fail a
run over 100 ps (measure/strobe.py).

## Dim pixels read low with the idle bias
In the whole run of the final design the worst rebuilt pixel at every corner
is the dimmest, 1.5625 pA, which reads low: -2.35 % at tt, -4.00 % at
ss_cold, -2.96 % at ff_hot and -4.49 % at fs_hot of its 34 to 38 mV (about
1 to 1.5 mV), with the 3.125 pA pixel -1.0 to -2.2 %. The octave pixels of
every exponent agree within 1 %. The inl bench at fs_hot shows the same at
the top of the range: its deviation within 100 mV of reset is 1.66 mV
(inl 0.33 %), against 0.46 mV (0.17 %) with the earlier bench. Runs of that
bench at fs_hot with one part changed at a time: without the keeper, 1.87 mV;
with the idle pixels' selects at VSS, 1.83 mV; with the selected pixel's
select driver pulling low to VSS instead of the idle rail, 0.45 mV. So the
deviation comes with the read pixel's own idle current before its read, not
with its neighbours. Its mechanism was not found in this work, and rebuild's
2 % goal is missed at tt, ss_cold, ff_hot and fs_hot (the row's 7 % is met).

## Idle followers' current set by the low bus
The idle bias was sized for 8 nA an idle follower whether the sink is on or
off, so that a source that a checkpoint's reset lifts settles before its
release. The idle bench (benches/idle.sp: eight pixels, the column's idle
bias, select drivers and wire loads, the extracted core, each follower's
current through its own 0 V source; `signoff sim` at each corner on the
netlists of commit 350729a, schematic pixels with the extracted core)
measures otherwise. An idle follower at reset level carries 5.1 nA at tt, 3.6 nA at
ss_cold, 9.6 nA at ff_hot, 4.4 nA at sf_cold and 6.3 nA at fs_hot with the
sink off, and 6.3, 2.1, 20.3, 5.8 and 4.9 nA with it on; a lit pixel's
carries less (down to 1.4 nA at ss_cold, 360 mV below reset). The keeper sinks 27
to 71 nA, not 64 nA: its drain sits at the low bus (0.14 to 0.19 V) while the
diode's sits at its gate (0.28 to 0.45 V), and at L = 0.15 um the drain's
voltage moves the current. With the sink on the bus sits at the sink's floor,
which is below the keeper's level at ff_hot and above it at ss_cold. A pixel
whose FD sat 130 or 360 mV below reset and is reset at a checkpoint has its
source within 1 mV of its final level 0.96 us after RST_N falls at tt (0.76
to 1.06 us over the corners), against the 375 ns from RST_N's fall to the
release; at the release the source is still 8 to 19 mV below, and FD moves
0.6 to 1.6 mV after the release as it settles. A frame's release comes
20.25 us after its last read, so the dark pixel carries no such move, and a
pixel released at a checkpoint reads that much less than one released at the
frame start, times 2^EXP in its rebuilt value. Cause: the keeper's current
follows its drain voltage, and a few nA cannot slew the source's few fF
within 375 ns. Not fixed in this change: the documents now give the measured
currents and settling, and the budget stands in signoff/pending.

## History bench's second frame never reset
The history bench drove DEC for all sixteen pixels of both buses from one
kit buf_1. When the second frame's preamble set the stores, DEC collapsed to
about -0.07 V, so no store was set and no pixel of the second frame was
reset: its four parts compared pixels that had gone on integrating, alike on
both buses (checked at tt on a scratch copy at reltol 1e-3). The bench also
ran its own sequence where the logic runs another: SEL over 0.75 us with the
strobe over its last 0.25 us, a readout with no FD reset and the shutter
left open, and the sink on over the preamble's read alone. Fix: the bench
runs the logic's sequence (window slots of 500 ns of SEL with the strobe
from 375 to 750 ns inside the window's 9 us of sink and preamplifier, each
window closed by its checkpoint, the shutter off from T, a readout of 4 us
slots with the FD reset, and the sink on to each release), and each bus has
the column's own drivers for DEC (inv_4), RST_N and SH_N (inv_2) and a
select driver for each pixel. The row is met at every corner: 0.196 mV at
tt, 0.297 mV at ss_cold, 0.125 mV at ff_hot, 0.213 mV at sf_cold and
0.187 mV at fs_hot (`signoff sim` of the bench at each corner on the netlists of commit
2bb756c), against 0.276, 0.406, 0.242, 0.263 and 0.236 mV with the earlier
bench in the whole run of commit d82002c. Where the bench still differs from
the logic (a shortened first frame, one neighbour read in all eight slots,
every decision a 0, a quiet bus with its preambles alone) is said in the
bench.

## Column at reltol 1e-3 not converged
The two-frame column at reltol 1e-3 rebuilt its steady frame 2.346 % at tt
and 2.962 % at ff_hot, against 2.477 % and 2.302 % at reltol 1e-4 with
nothing else changed; at ff_hot the first frame read 1.706 % against
2.349 %, so at 1e-3 the two frames seemed to differ by 1.3 points where at
1e-4 they agree within 0.05. Mantissas moved by up to 1.1 mV, which the dim
and dark pixels weigh most. The move at ff_hot, 0.66 points, is more than a
tenth of the margin the row leaves. Cause: at reltol 1e-3 ngspice accepts
each step's Newton solution within about 1 mV of a 1 V node and each
device current within a part in a thousand, and the floating FDs and PDs
keep what every step through an edge leaves on them. Tried at ff_hot, each
against 1e-4 (`signoff sim` of copies of the bench, outside CI, on the
netlists of commit f3f0e6c, schematic pixels with the extracted core;
ngspice times with seven runs side by side):
- trtol 1 beside reltol 1e-3: identical figures, since ngspice already
  lowers trtol to 1 for a circuit with XSPICE devices (622 and 636 s).
- abstol 1e-14: 2.117 % and 2.567 % (frames 2 and 1), the dark pixel 1.1 mV
  above 1e-4's (608 s).
- chgtol 1e-16: 3.405 % and 3.474 %, every EXP 0 mantissa about 2 mV below
  1e-4's (642 s).
- abstol 1e-14 and chgtol 1e-16 together: 2.452 % and 2.818 %, frame 1
  0.47 points off (540 s).
- reltol 3e-4: 2.239 % and 2.307 % at ff_hot, and 2.264 % and 2.313 % at tt,
  every mantissa within 0.4 mV of 1e-4's at ff_hot and 0.8 mV at tt
  (885 and 678 s, against 2306 and 2122 s at 1e-4).
Fix: the column bench runs at reltol 3e-4, which holds within a tenth of the
margin of 1e-4 at tt and ff_hot, at about 1.4 times the time of 1e-3; it is
recorded against 3e-5 in the table of simulator tolerances.

## Window-4 strobe crossed in a 151 ps step
With the strobe's step read from every record, the window-4 bench at fs_hot
(reltol 1e-3) crossed the rise of one strobe in each of its two passes in a
single step of 143 and 151 ps, where its other strobes took 36 to 48 ps
and the post allows 100 ps; ss_cold and sf_cold took up to 69 and 73 ps.
No decision went wrong in those runs, but a 0.6 ns step once resolved one
the wrong way (entry "Comparator strobe integrated in one step"). Fix: the
window-4 bench runs at reltol 3e-4, as the column bench does: its longest
rising step is then 27.7, 71.4, 18.4, 43.8 and 29.1 ps at tt, ss_cold,
ff_hot, sf_cold and fs_hot, with 0 faults (`signoff sim` at each corner,
outside CI, on the netlists of commit 728b381 with a copy of the bench that
differs in that option alone, schematic pixels with the extracted core; the
same figures in the whole run of commit 216c455).
