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

Generated by measure/results_table.py from the spec/values.csv files that the whole .ci/run of commit 216c455 in a clean clone (column SIGNOFF OPEN, core SIGNOFF PASS) left.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Netlist | State |
|---|---|---|---|---|---|---|---|---|
| function_tt (column) | <= 0 faults | 0 |  |  |  |  | schematic, extracted core | met |
| function (column) | <= 0 faults | 0 | 0 | 0 | 0 | 0 | schematic, extracted core | met |
| rebuild (column) | <= 7 % | 2.264 | 3.719 | 2.239 | 1.48 | 4.329 | schematic, extracted core | met |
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
| history (column) | <= 0.5 mV | 0.196 | 0.297 | 0.125 | 0.213 | 0.187 | schematic, extracted core | met |
| window4 (column) | <= 0 faults | 0 | 0 | 0 | 0 | 0 | schematic, extracted core | met |
| column_mismatch (column) | <= 420 mV | 239.4 (worst of 20 samples) |  |  |  |  | schematic, extracted core | met |
| settle (core) | <= 1 mV | 0.09 | 0.0069 | 0.071 | 0.0031 | 0.0817 | extracted | met |

<!-- end of results table -->

The column bench at tt reads each pixel as below.

<!-- pixel table: generated by measure/results_table.py, do not edit -->

Generated by measure/results_table.py from the column bench's figures at tt in the whole .ci/run of commit 216c455 in a clean clone (column SIGNOFF OPEN, core SIGNOFF PASS): the second of two frames, which the bench judges, and the first frame's error beside it.

| Pixel | Photocurrent | EXP | Mantissa (mV) | Rebuilt (mV) | Error after gain (%) | First frame's error (%) |
|---|---|---|---|---|---|---|
| 0 | 50 pA | 3 | 200.09 | 1164.37 | 0.65 | 0.71 |
| 1 | dark | 0 | 54.54 |  |  |  |
| 2 | 25 pA | 2 | 200.17 | 582.48 | 0.70 | 0.71 |
| 3 | 1.5625 pA | 0 | 89.88 | 35.33 | -2.26 | -2.31 |
| 4 | 12.5 pA | 1 | 199.90 | 290.71 | 0.52 | 0.58 |
| 5 | 3.125 pA | 0 | 126.20 | 71.65 | -0.90 | -0.93 |
| 6 | 6.25 pA | 0 | 199.86 | 145.31 | 0.49 | 0.46 |
| 7 | 100 pA | 4 | 200.20 | 2330.51 | 0.73 | 0.71 |

<!-- end of pixel table -->

![Two frames at tt](doc/plots/column_frame_tt.png)

The plot shows each floating diffusion over two frames run back to back at
tt, the second (shaded) being the one the rows judge, drawn by
`doc/plots/make_plots.py` from the tt column run of the same run. The
datasheet's other curves (rebuilt value against photocurrent from the model,
mantissa INL, comparator offset, power by block and the core's layout) are in
doc/plots/.

The column bench rebuilds its second frame (the first in brackets) within
2.264 % (2.313 %) at tt, 3.719 % (3.673 %) at ss_cold, 2.239 % (2.307 %) at
ff_hot, 1.480 % (1.434 %) at sf_cold and 4.329 % (4.398 %) at fs_hot, with
0 function faults over both frames (schematic pixels, extracted core, whole
`.ci/run` of commit 216c455, reltol 3e-4). The octave pixels of every
exponent agree within 1.4 %; the worst pixel at every corner is the dimmest,
1.5625 pA, which reads 1 to 1.5 mV low (Design failures, "Dim pixels read low
with the idle bias"). The read history, with the history bench on the
logic's own sequence, is 0.125 to 0.297 mV at the five corners, within its
0.5 mV. The column, window-4 and model benches read the longest time step
across each strobe's rise from their own records and fail a run over
100 ps: the column's longest is 25.2, 72.1, 20.3, 43.2 and 35.8 ps at tt,
ss_cold, ff_hot, sf_cold and fs_hot, the window-4 bench's 27.7, 71.4, 18.4,
43.8 and 29.1 ps (29.5 ps over its 20 mismatch samples), and the model's
threshold passes' 42.7 to 81.4 ps, in the same run.

`make range` puts a 0.5 pA pixel in place of the 1.5625 pA one and a 200 pA
pixel in place of the 100 pA one: the 0.5 pA pixel rebuilds -3.57 %
(frame 1 -3.59 %) of its 11.1 mV and the 200 pA pixel +1.57 % (+1.53 %) at
EXP 4 with a 348 mV mantissa, and the run rebuilds within 3.571 % (3.590 %),
0 function faults (`signoff sim` at tt on the netlists and bench of commit
728b381). Transistor runs so cover 0.5 to 200 pA at tt, and 1.5625 to
100 pA at every corner. `make past-step` puts four pixels just past the
steps to EXP 1 to 4 (the other three as in the bench): every one landed
where it was placed, in both frames, with a mantissa of 90 to 105 mV against
the octaves' 145 mV, and the second frame rebuilt within 0.718 % at tt (first
0.696 %) and 1.371 % at ff_hot (1.529 %), 0 function faults (`signoff sim`
of the netlists of commit d82002c at reltol 1e-3; not rerun at 3e-4).

The model's row stays open: the model bench gives 0.674 % at sf_cold, and at
tt, ss_cold, ff_hot and fs_hot it stops in its threshold search, whose trials
disagree by 2.5 to 4.1 mV at FD, as `signoff/pending` says. The model's
transfer curve in doc/transfer.csv and doc/plots/transfer.png is that of an
earlier design (`make transfer`, model figures), and was not rerun on this
one.

That whole `.ci/run` took 31 min 58 s on 8 cores with nothing else running
(19:12:29 to 19:44:27). The column transient took 895 s of ngspice time at
tt and 1013 to 1150 s at the other corners, and the model bench's own column
926 s at sf_cold. The column bench runs at reltol 3e-4, where 1e-3 moved the
steady frame's rebuild by 0.66 points at ff_hot against 1e-4 (Design
failures, "Column at reltol 1e-3 not converged"). The model bench still runs
its own transient of the column: signoff reads a figure only from the bench
that prints it, the specification's rows name the column and model benches
apart, and benches share no results, so one run cannot serve both.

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
| tests/cases/ | the model's parameters at tt for the logic bench, and the past-step and range column cases |
| tests/faults/ | planted faults, applied to a copy by `signoff run` |
| doc/ | datasheet, design review, design failures, tolerances, crossings, transfer curve, plots |
