# nukta-column

Nukta-column is one column of a low-power global-shutter imager with a wide
dynamic range, on SKY130 (sky130A), for 1.62 to 1.98 V and 0 to 70 C. Eight
11-transistor pixels share one bus. Each pixel sets its own integration time by
the multiple-reset method: at four checkpoints, which leave T/2, T/4, T/8 and
T/16 of T = 640 us, a pixel whose level has fallen below a threshold is reset
through its PMOS and its exponent rises by one. After the global transfer each
pixel is read once, and the column rebuilds it as
Value = (Man - Man_dark) * 2^EXP, EXP 0 to 4, with the eighth pixel dark. That
is 24 dB more range than one integration gives.

Every unselected pixel's follower is held at a defined current by an idle
bias, 1.4 to 20 nA over the corners with the sink on or off (the idle
bench), so a read leaves nothing behind at the next release or at the
transfer, and every frame starts from the same state: the pixel forgets its
reads. A source that a checkpoint's reset lifts settles to 1 mV 0.76 to
1.06 us after the reset begins, after its release (Design failures, "Idle
followers' current set by the low bus"). The column is judged on the second
of two frames run back to back, as it runs in use.

Every switch is a kit transistor, the logic runs in the column transient
through ngspice's d_cosim, and the clock (1.1 ns edges) and bias currents
reach the column through real source impedances. The comparator, the sink and
the sample-and-hold are drawn as one Magic cell, the core, and every column
bench simulates its extraction. A real-number SystemVerilog model of the
column runs the same logic with parameters from block benches at each corner,
for records too long for the transistors. The datasheet is doc/datasheet.rst.

The project needs `signoff`, the sign-off tool that judges its benches
(section 3). Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off.

## 1. Block diagram

```
  PD0..PD7 (bench: current on 10 fF)      CLK 4 MHz     IB_SINK IB_AMP    VTHR
        |                                    |              |      |        |
        |       +-- idle bias: keeper <-- IB_IDLE (100 nA, always on)       |
        |       |                  |                                        |
  +-----v------+v  BUS   +========|========= core, drawn (layout/core.tcl) ==+
  | pixel x 8  |----+----|-> sink (bus floor) <----- EN_SINK, IB_SINK       |
  | 11 T       |    |    |                                                   |
  +------------+    +----|-> preamp --> StrongARM + SR --> CMP, CMP_N       |
    ^ SEL WR FR_N   |    |     ^ INP = VTHR, IB_AMP, EN_AMP    ^ CMP_CLK     |
    | RST_N SH_N DEC|    |                                                   |
    |               +----|-> CDS sample-and-hold (2 x MIM) --> VS, VR        |
    |                    |     ^ SHS SHS_N SHR SHR_N                         |
    |                    +===================================================+
  kit inverters (sky130_fd_sc_hd) <-- column_ctrl (SystemVerilog) --> EXP, PIX, VALID
  (the select drivers pull low to IB_IDLE, the idle bias's rail)
```

The blocks and their files are listed in the table below.

| Block | File | Ports |
|---|---|---|
| pixel | xschem/pixel.sch | PD BUS DEC SEL WR FR_N RST_N SH_N VDDA VSS |
| sink | xschem/sink.sch | BUS IBIAS EN VDDA VSS |
| preamp | xschem/preamp.sch | INP INN OUTP OUTN IBIAS EN VDDA VSS |
| latch | xschem/latch.sch | INP INN CLK Q QB VDDA VSS |
| cds_sh | xschem/cds_sh.sch | BUS SHS SHS_N SHR SHR_N VS VR VDDA VSS |
| idle_bias | xschem/idle_bias.sch | SEL_LO BUS VSS |
| comparator | spice/comparator.sp | INP INN CLK EN IBIAS Q QB VDDA VSS |
| core | spice/core.sp, layout/core.tcl | BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N CMP CMP_N VS VR VDDA VSS |
| column | spice/column.sp | PD0..PD7 CLK RST_N START IB_AMP IB_SINK IB_IDLE VTHR VS VR EXP0..2 PIX0..2 VALID VDDA VDDD VSS |
| column_ctrl | rtl/column_ctrl.sv | clk rst_n start cmp, then the pixel, core and readout lines |

The core measures 37.7 x 46.5 um. Its preamplifier pair is common-centroid
with dummies, the latch pair and the sink's mirror are interleaved, and the two
MIM capacitors sit side by side.

![The drawn core](doc/plots/core_layout.png)

## 2. Results

The column bench runs two frames back to back, and its rows (function
over both, rebuild and power) judge the second. The table below gives each row of the specification at each corner, both
configurations, with the state each row ends in. Where a bench instantiates the
core (column, model, swing, settle, inl, history, window4), the core is its
Magic extraction with wiring capacitance, and the pixels, drivers and replica
are schematic netlists with their junction areas; signoff names such a run
"schematic" because the pixel has no layout. The model row compares the
real-number model's rebuilt values with the transistor column's at the same
corner. The logic and flow rows judge no transistor corner, and signoff files
their figure under tt; the flow's slacks are at the cells' slow Liberty corner
(ss, 1.60 V, 100 C) and fast one (ff, 1.95 V, -40 C) with a 5 % derate. The
datasheet, doc/datasheet.rst, holds the same table.

<!-- results table: generated by measure/results_table.py, do not edit -->

Generated by measure/results_table.py from the spec/values.csv files that the whole .ci/run of commit d82002c in a clean clone (column SIGNOFF OPEN, core SIGNOFF PASS) left.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Netlist | State |
|---|---|---|---|---|---|---|---|---|
| function_tt (column) | <= 0 faults | 0 |  |  |  |  | schematic, extracted core | met |
| function (column) | <= 0 faults | 0 | 0 | 0 | 0 | 0 | schematic, extracted core | met |
| rebuild (column) | <= 7 % | 2.346 | 4.004 | 2.962 | 1.66 | 4.495 | schematic, extracted core | met |
| swing (column) | >= 0.5 V | 0.8113 | 0.6002 | 1.013 | 0.5845 | 0.6329 | schematic, extracted core | met |
| settle (column) | <= 1 mV | 0.091 | 0.0031 | 0.093 | 0.0033 | 0.0479 | schematic, extracted core | met |
| inl (column) | <= 1 % | 0.257 | 0.3069 | 0.3205 | 0.5601 | 0.3326 | schematic, extracted core | met |
| offset (column) | sigma <= 10 mV | 2.841 (sigma of 40 samples) |  |  |  |  | schematic | met |
| power (column) | <= 11 uW | 1.11 |  |  |  |  | schematic, extracted core | met |
| power_stretch (column) | <= 5 uW (stretch) | 1.11 |  |  |  |  | schematic, extracted core | met |
| model (column) | <= 2 % |  |  |  |  |  |  | open, pending |
| logic_bench (column) | <= 0 failures | 0 |  |  |  |  | RTL in Icarus | met |
| logic_reset (column) | <= 0 outputs | 0 |  |  |  |  | RTL in Icarus | met |
| flow_route (column) | <= 0 violations | 0 |  |  |  |  | routed netlist in OpenSTA | met |
| flow_setup_slow (column) | >= 0 ns | 72.03 |  |  |  |  | routed netlist in OpenSTA | met |
| flow_hold_slow (column) | >= 0 ns | 0.8576 |  |  |  |  | routed netlist in OpenSTA | met |
| flow_setup_fast (column) | >= 0 ns | 73.78 |  |  |  |  | routed netlist in OpenSTA | met |
| flow_hold_fast (column) | >= 0 ns | 0.1999 |  |  |  |  | routed netlist in OpenSTA | met |
| history (column) | <= 0.5 mV | 0.276 | 0.406 | 0.242 | 0.263 | 0.236 | schematic, extracted core | met |
| window4 (column) | <= 0 faults | 0 | 0 | 0 | 0 | 0 | schematic, extracted core | met |
| column_mismatch (column) | <= 420 mV | 239.8 (worst of 20 samples) |  |  |  |  | schematic, extracted core | met |
| settle (core) | <= 1 mV | 0.09 | 0.0069 | 0.071 | 0.0031 | 0.0817 | extracted | met |

<!-- end of results table -->

The column bench at tt reads each pixel as below.

<!-- pixel table: generated by measure/results_table.py, do not edit -->

Generated by measure/results_table.py from the column bench's figures at tt in the whole .ci/run of commit d82002c in a clean clone (column SIGNOFF OPEN, core SIGNOFF PASS): the second of two frames, which the bench judges, and the first frame's error beside it.

| Pixel | Photocurrent | EXP | Mantissa (mV) | Rebuilt (mV) | Error after gain (%) | First frame's error (%) |
|---|---|---|---|---|---|---|
| 0 | 50 pA | 3 | 200.01 | 1165.58 | 0.63 | 1.03 |
| 1 | dark | 0 | 54.31 |  |  |  |
| 2 | 25 pA | 2 | 200.22 | 583.64 | 0.78 | 0.43 |
| 3 | 1.5625 pA | 0 | 89.66 | 35.35 | -2.35 | -2.20 |
| 4 | 12.5 pA | 1 | 199.84 | 291.05 | 0.51 | 0.36 |
| 5 | 3.125 pA | 0 | 125.98 | 71.67 | -1.00 | -0.87 |
| 6 | 6.25 pA | 0 | 199.62 | 145.31 | 0.36 | 0.51 |
| 7 | 100 pA | 4 | 200.50 | 2339.10 | 0.97 | 0.66 |

<!-- end of pixel table -->

![Two frames at tt](doc/plots/column_frame_tt.png)

The plot shows each floating diffusion over two frames run back to back at
tt, the second (shaded) being the one the rows judge, drawn by
`doc/plots/make_plots.py` from the tt column run of the same run. The
datasheet's other curves (rebuilt value against photocurrent from the model,
mantissa INL, comparator offset, power by block and the core's layout) are in
doc/plots/.

The column bench rebuilds its second frame (the first in brackets) within
2.346 % (2.202 %) at tt, 4.004 % (3.807 %) at ss_cold, 2.962 % (1.706 %) at
ff_hot, 1.660 % (1.328 %) at sf_cold and 4.495 % (4.699 %) at fs_hot, with
0 function faults over both frames (schematic pixels, extracted core, whole
`.ci/run` of commit d82002c). The octave pixels of every exponent agree
within 1 %, and so do those that sit just past an exponent step at ff_hot;
the worst pixel at every corner is the dimmest, 1.5625 pA, which reads 1 to
1.5 mV low (Design failures, "Dim pixels read low with the idle bias"). The
read history is 0.236 to 0.406 mV at the five corners, within its 0.5 mV.
`make past-step` puts four pixels just past the steps to EXP 1 to 4 (the
other three as in the bench): every one landed where it was placed, in both
frames, with a mantissa of 90 to 105 mV against the octaves' 145 mV, and the
second frame rebuilds within 0.718 % at tt (first 0.696 %) and 1.371 % at
ff_hot (1.529 %), 0 function faults (schematic pixels, extracted core,
`signoff sim` of the same netlists as commit d82002c).

The model's row stays open: the model bench gives 2.13 % at ff_hot and
0.81 % at sf_cold, and at tt, ss_cold and fs_hot it stops in its threshold
search, whose trials disagree by 2.7 to 4.1 mV at FD, as `signoff/pending`
says. The model's transfer curve in
doc/transfer.csv and doc/plots/transfer.png is that of the earlier design
(`make transfer`, model figures). `make transfer` ran to the end in
28 minutes from a fresh clone of an earlier commit, with the model benches'
cell lists as committed since; it was not rerun on this one.

That whole `.ci/run` took 59 min 06 s on 8 cores, over the 45-minute
target. For its first 35 minutes a past-step run and tolerance runs shared
the machine with it. The column transient took 1731 to 2312 s of ngspice
time a corner (tt 1947 s), with about ten runs side by side. The run before
it, of commit 87bdc9b, whose core configuration then stopped on the settle
bench, took 51 min with the column at 1262 to 1735 s a corner. Two frames,
each with a 90-cycle start, double the column transient, and the model bench
runs its own.

The drawn core passes KLayout's DRC deck and Magic's full rules, and LVS
matches its 46 devices and 17 ports. Four planted faults are listed in the
configurations, each a patch that `signoff run` applies to a copy:
`select_min_width` (the select device at minimum width) is caught by the swing
row, `follower_min_length` (the follower at minimum length, which moves the
model's node capacitance from 27.6 to 25.7 fF and its threshold drop from 90
to 115 mV at tt, in `signoff sim` of the model_parameters bench on the patched
netlist) by the inl row, `core_bus_via` (a via left out of the
core's bus) by LVS, and `checkpoint_reset_late` (the checkpoint's reset pulse
a cycle late in the logic) by the logic bench.

Open rows and parts stand in `signoff/pending`. The design failures and what
was tried are in `doc/failures.md`, the reviews of the plan and of the first
column in `doc/design_review.rst`, the simulator tolerances in
`doc/tolerances.md`, and the block benches at the crossings of the ranges in
`doc/crossings.md`.

## 3. Set-up and use

The project needs `signoff`, the sign-off tool that judges the benches
(`signoff help`), and the tools of this machine kind: ngspice 45 with d_cosim's
Icarus bridge, xschem, Magic, KLayout, Icarus Verilog and the sky130A kit under
`$PDK_ROOT`. Python packages are installed by the Makefile from
`requirements.txt`.

Run the column at the typical corner; it prints each pixel's exponent,
mantissa and rebuilt value, then the state of each row, whatever they are:

    make column

Pass the tests (Python measurement tests, then `signoff run` on every
configuration in `signoff/`); `.ci/run` calls the same command:

    make check

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`,
which lists the rows not met yet and the parts not built yet, with reasons.

Runs outside CI, with their results committed: `make tolerances` (each
bench's simulator options against tenfold tighter ones, doc/tolerances.md),
`make crossings` (block benches at the crossings of the specification's
ranges, doc/crossings.md) and `make transfer` (the model's transfer curve at
tt, ss_cold and ff_hot, doc/transfer.csv and doc/plots/transfer.png). Each
row of the tolerance record names the commit it ran on; the column at
reltol 3e-4 holds within a tenth of the rebuild row's margin against 3e-5 at
tt and ff_hot. The model bench's rows there are of an earlier design: it
stops in its threshold search at tt. The history bench's reltol 1e-5 reads
0.196 and 0.297 mV at tt and ss_cold where 1e-6 reads 0.032 and 0.048 mV,
so its row overstates the history.
`make past-step` runs the column bench at tt and ff_hot with four pixels each
placed just past an exponent step (tests/cases/past_step.currents), where an
offset weighs most, and `make range` runs it at tt with a 0.5 pA and a
200 pA pixel (tests/cases/range.currents), the ends of the datasheet's
photocurrent range. The idle bench (`signoff sim signoff/column.toml idle
--corner CORNER`) gives each idle follower's current with the sink off and
on, and the settling of a source that a checkpoint's reset lifts; no row
reads it, so CI does not run it.
`make layout` draws the core into build/layout/, and `make layout-plot`
redraws its picture. `make logic` runs the logic's bench and reset test, and
`make flow` takes the logic through the stock OpenROAD flow.

## 4. Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols; `make netlists` writes build/xschem/ |
| spice/ | comparator, core and column, hand-written |
| layout/ | Magic script of the core, and the script of its picture |
| rtl/ | sequencing logic and its d_cosim wrapper |
| model/ | real-number SystemVerilog model of the column, and its frame run |
| flow/ | stock OpenROAD flow configuration and script for the logic |
| benches/ | ngspice decks, one question each, and the crossings configuration |
| measure/ | Python post-processing, tolerance and crossings tables, and their tests |
| signoff/ | configurations of the column and the core, the locked limits, pending rows |
| tests/logic/ | the logic's self-checking bench and reset test |
| tests/cases/ | the model's parameters at tt for the logic bench, and the past-step column case |
| tests/faults/ | planted faults, applied to a copy by `signoff run` |
| doc/ | datasheet, design review, design failures, tolerances, crossings, transfer curve, plots |
