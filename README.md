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

Every switch is a kit transistor, the logic runs in the column transient
through ngspice's d_cosim, and the clock and bias currents reach the column
through real source impedances with 1 ns edges. The comparator, the sink and
the sample-and-hold are drawn as one Magic cell, the core, and every column
bench simulates its extraction.

## 1. Block diagram

```
  PD0..PD7 (bench: current on 10 fF)      CLK 4 MHz     IB_SINK IB_AMP    VTHR
        |                                    |              |      |        |
  +-----v------+   BUS   +================== core, drawn (layout/core.tcl) ==+
  | pixel x 8  |----+----|-> sink (bus floor) <----- EN_SINK, IB_SINK       |
  | 11 T       |    |    |                                                   |
  +------------+    +----|-> preamp --> StrongARM + SR --> CMP, CMP_N       |
    ^ SEL WR FR_N   |    |     ^ INP = VTHR, IB_AMP, EN_AMP    ^ CMP_CLK     |
    | RST_N SH_N DEC|    |                                                   |
    |               +----|-> CDS sample-and-hold (2 x MIM) --> VS, VR        |
    |                    |     ^ SHS SHS_N SHR SHR_N                         |
    |                    +===================================================+
  kit inverters (sky130_fd_sc_hd) <-- column_ctrl (SystemVerilog) --> EXP, PIX, VALID
```

The blocks and their files are listed in the table below.

| Block | File | Ports |
|---|---|---|
| pixel | xschem/pixel.sch | PD BUS DEC SEL WR FR_N RST_N SH_N VDDA VSS |
| sink | xschem/sink.sch | BUS IBIAS EN VDDA VSS |
| preamp | xschem/preamp.sch | INP INN OUTP OUTN IBIAS EN VDDA VSS |
| latch | xschem/latch.sch | INP INN CLK Q QB VDDA VSS |
| cds_sh | xschem/cds_sh.sch | BUS SHS SHS_N SHR SHR_N VS VR VDDA VSS |
| comparator | spice/comparator.sp | INP INN CLK EN IBIAS Q QB VDDA VSS |
| core | spice/core.sp, layout/core.tcl | BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N CMP CMP_N VS VR VDDA VSS |
| column | spice/column.sp | PD0..PD7 CLK RST_N START IB_AMP IB_SINK VTHR VS VR EXP0..2 PIX0..2 VALID VDDA VDDD VSS |
| column_ctrl | rtl/column_ctrl.sv | clk rst_n start cmp, then the pixel, core and readout lines |

The core measures 37.7 x 46.5 um. Its preamplifier pair is common-centroid
with dummies, the latch pair and the sink's mirror are interleaved, and the two
MIM capacitors sit side by side.

![The drawn core](doc/plots/core_layout.png)

## 2. Results

The tables below give each row of the specification at each corner, from one
whole `.ci/run` in a clean clone of commit b218a6c (both configurations,
`signoff run signoff/column.toml` ending SIGNOFF OPEN and
`signoff run signoff/core.toml` ending SIGNOFF PASS, in 17 minutes on 8
cores). The corners are those of the locked limits: tt; ss, 1.62 V, 0 C; ff,
1.98 V, 70 C; sf, 1.62 V, 0 C; fs, 1.62 V, 70 C. Wherever a bench
instantiates the core (column, swing, settle, inl, history, window4), the core
is its Magic extraction with wiring capacitance; the pixels, drivers and the
offset bench's comparator are schematic netlists with their junction areas.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Netlist | State |
|---|---|---|---|---|---|---|---|---|
| function_tt, function | 0 faults | 0 | 0 | 0 | 0 | 0 | extracted core | met |
| rebuild | <= 7 % | 1.17 | 1.96 | 1.55 | 1.27 | 3.35 | extracted core | met |
| swing | >= 0.5 V | 0.816 | 0.602 | 1.031 | 0.588 | 0.637 | extracted core | met |
| settle | <= 1 mV | 0.0004 | 0.013 | 0.088 | 0.0007 | 0.093 | extracted core | met |
| inl | <= 1 % | 0.19 | 0.23 | 0.17 | 0.67 | 0.17 | extracted core | met |
| offset | sigma <= 10 mV | 2.84 (40 samples) | | | | | schematic | met |
| power | <= 11 uW | 0.844 | | | | | extracted core | met |
| power_stretch | <= 5 uW | 0.844 | | | | | extracted core | met |
| window4 (own row) | 0 faults | 0 | 0 | 0 | 0 | 0 | extracted core | met |
| column_mismatch (own row) | <= 420 mV | 238 (worst of 20 samples) | | | | | extracted core | met |
| history (own row) | <= 0.5 mV | 2.42 | 2.08 | 3.78 | 2.45 | 2.34 | extracted core | open |
| settle, core.toml | <= 1 mV | 0.0003 | 0.0017 | 0.088 | 0.0003 | 0.093 | extracted core | met |
| model | <= 2 % | not built | | | | | | open |
| logic_bench, logic_reset | 0 | not built | | | | | | open |
| flow rows | 0 violations, slack >= 0 | not built | | | | | | open |

The drawn core passes KLayout's DRC deck and Magic's full rules, and LVS
matches its 46 devices and 17 ports; its extraction holds 163 fF of wiring
capacitance. The planted faults are caught: `select_min_width` (the select
device drawn at minimum width) by the swing row, and `core_bus_via` (the via
that joins the preamplifier's bus input to the sample-and-hold's bus line left
out) by LVS. The window-4 run places pixel 0 129.6 to 130.3 mV below its
release at its slot-0 decision at every corner, and it is marked; the
threshold seen as integrated drop at FD is 83 to 94 mV over the corners and
73 to 120 mV over the mismatch samples at tt.

The column transient took 583 to 836 s of ngspice time a corner on one thread
(tt 756 s), with the five corners and the window-4 samples side by side, and
891 to 1322 s in a second whole run of the same netlists on a slower machine.
That is over the 600 s target, which stands in `signoff/pending` as
column_cpu.

The column transient at tt gives each pixel as below (same run).

| Pixel | Photocurrent | EXP | Mantissa (mV) | Rebuilt (mV) | Error after gain (%) |
|---|---|---|---|---|---|
| 0 | 50 pA | 3 | 214.47 | 1167.33 | -0.14 |
| 1 | dark | 0 | 68.55 | | |
| 2 | 25 pA | 2 | 214.20 | 582.59 | -0.32 |
| 3 | 1.5625 pA | 0 | 104.82 | 36.26 | -0.73 |
| 4 | 12.5 pA | 1 | 214.42 | 291.72 | -0.17 |
| 5 | 3.125 pA | 0 | 141.82 | 73.27 | 0.29 |
| 6 | 6.25 pA | 0 | 216.38 | 147.82 | 1.17 |
| 7 | 100 pA | 4 | 214.48 | 2334.83 | -0.13 |

![One frame at tt](doc/plots/column_frame_tt.png)

The plot shows each floating diffusion over one frame at tt, drawn by
`doc/plots/make_plots.py` from the tt column run of the same `.ci/run`.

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
bench's simulator options against tenfold tighter ones, doc/tolerances.md)
and `make crossings` (block benches at the crossings of the specification's
ranges, doc/crossings.md). `make layout` draws the core into build/layout/,
and `make layout-plot` redraws its picture.

## 4. Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols; `make netlists` writes build/xschem/ |
| spice/ | comparator, core and column, hand-written |
| layout/ | Magic script of the core, and the script of its picture |
| rtl/ | sequencing logic and its d_cosim wrapper |
| benches/ | ngspice decks, one question each, and the crossings configuration |
| measure/ | Python post-processing, tolerance and crossings tables, and their tests |
| signoff/ | configurations of the column and the core, the locked limits, pending rows |
| tests/faults/ | planted faults, applied to a copy by `signoff run` |
| doc/ | design review, design failures, tolerances, crossings, plots |
