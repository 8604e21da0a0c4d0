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
through real source impedances with 1 ns edges.

## 1. Block diagram

```
  PD0..PD7 (bench: current on 10 fF)      CLK 4 MHz     IB_SINK IB_AMP    VTHR
        |                                    |              |      |        |
  +-----v------+   BUS    +--------+         |              |      |        |
  | pixel x 8  |----+-----| sink   |<--------|--------------+      |        |
  | 11 T       |    |     +--------+ EN_SINK |                     |        |
  +------------+    +----> preamp ----> StrongARM + SR ----> CMP   |        |
    ^ SEL WR FR_N   |        ^ IB_AMP, EN_AMP    ^ CMP_CLK     |   |        |
    | RST_N SH_N DEC|        +-------- INP = VTHR <------------|---|--------+
    |               +----> CDS sample-and-hold --> VS, VR      |
    |                        ^ SHS SHR                         v
  kit drivers (sky130_fd_sc_hd) <-- column_ctrl (SystemVerilog) --> EXP, PIX, VALID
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
| core | spice/core.sp | BUS VTHR CMP_CLK EN_AMP IB_AMP EN_SINK IB_SINK SHS SHS_N SHR SHR_N CMP CMP_N VS VR VDDA VSS |
| column | spice/column.sp | PD0..PD7 CLK RST_N START IB_AMP IB_SINK VTHR VS VR EXP0..2 PIX0..2 VALID VDDA VDDD VSS |
| column_ctrl | rtl/column_ctrl.sv | clk rst_n start cmp, then the pixel, core and readout lines |

## 2. Results

The table below gives each row of the specification with the worst figure
over the corners run. Every figure is from the schematic netlists (xschem leaf
netlists, hand-written parents, kit driver cells at transistor level), from one
whole `signoff run signoff/column.toml` in a clean clone, over the five corners
of `signoff/column.limits.toml` (tt; ss, 1.62 V, 0 C; ff, 1.98 V, 70 C; sf,
1.62 V, 0 C; fs, 1.62 V, 70 C). It ended SIGNOFF OPEN. No layout is drawn
yet, so no figure is from an extracted netlist, although the specification
holds rebuild, swing, settling and INL to the extracted core.

| Row | Limit | Figure | Corner of the figure | Bench | State |
|---|---|---|---|---|---|
| function_tt | 0 faults | 0 | tt | column | met |
| function | 0 faults | 0 | all five corners | column | met |
| rebuild | <= 7 % | 10.9 % (tt 10.5 %) | ss_cold | column | open |
| swing | >= 0.5 V | 0.588 V | sf_cold | swing | met |
| settle | <= 1 mV | 0.083 mV | fs_hot | settle | met |
| inl | <= 1 % | 0.68 % | sf_cold | inl | met |
| offset | sigma <= 10 mV | 2.81 mV | tt, 40 samples | offset | met |
| power | <= 11 uW | 0.74 uW | tt | column | met |
| power_stretch | <= 5 uW | 0.74 uW | tt | column | met |
| model | <= 2 % | not built | | | open |
| logic_bench, logic_reset | 0 | not built | | | open |
| flow rows | 0 violations, slack >= 0 | not built | | | open |

The column transient at tt gives each pixel as below (same run).

| Pixel | Photocurrent | EXP | Mantissa (mV) | Rebuilt (mV) | Error after gain (%) |
|---|---|---|---|---|---|
| 0 | 50 pA | 3 | 188.65 | 1015.09 | 6.52 |
| 1 | dark | 0 | 61.77 | | |
| 2 | 25 pA | 2 | 183.78 | 488.07 | 2.43 |
| 3 | 1.5625 pA | 0 | 88.43 | 26.67 | -10.45 |
| 4 | 12.5 pA | 1 | 181.80 | 240.07 | 0.77 |
| 5 | 3.125 pA | 0 | 117.37 | 55.60 | -6.65 |
| 6 | 6.25 pA | 0 | 179.23 | 117.46 | -1.39 |
| 7 | 100 pA | 4 | 188.42 | 2026.36 | 6.32 |

![One frame at tt](doc/plots/column_frame_tt.png)

The plot shows each floating diffusion over one frame at tt, drawn by
`doc/plots/make_plots.py` from the tt column run of the whole run on commit
1a06327, whose figures match the table's to the last digit.

Open rows and parts stand in `signoff/pending`. The rebuild error comes from
readout offsets of a few millivolts that differ from pixel to pixel; the
design failures and what was tried are in `doc/failures.md`, and the review of
the plan in `doc/design_review.rst`.

## 3. Set-up and use

The project needs `signoff`, the sign-off tool that judges the benches
(`signoff help`), and the tools of this machine kind: ngspice 45 with d_cosim's
Icarus bridge, xschem, Icarus Verilog and the sky130A kit under `$PDK_ROOT`.
Python packages are installed by the Makefile from `requirements.txt`.

Run the column at the typical corner; it prints each pixel's exponent,
mantissa and rebuilt value:

    make column

Pass the tests (Python measurement tests, then `signoff run` on every
configuration in `signoff/`); `.ci/run` calls the same command:

    make check

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`,
which lists the rows not met yet and the parts not built yet, with reasons.

## 4. Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols; `make netlists` writes build/xschem/ |
| spice/ | comparator, core and column, hand-written |
| rtl/ | sequencing logic and its d_cosim wrapper |
| benches/ | ngspice decks, one question each |
| measure/ | Python post-processing and its tests |
| signoff/ | configuration, the locked limits, pending rows |
| tests/faults/ | planted faults, applied to a copy by `signoff run` |
| doc/ | design review, design failures |
