==========================================================
nukta-column: wide-dynamic-range global-shutter column
==========================================================

1. Description
==============

Nukta-column is one column of a low-power global-shutter imager with a wide
dynamic range, on SKY130 (sky130A), for 1.62 to 1.98 V and 0 to 70 C. Eight
11-transistor pixels share one bus. Each pixel sets its own integration time
by the multiple-reset method: at four checkpoints, which leave T/2, T/4, T/8
and T/16 of T = 640 us, a pixel whose floating diffusion has fallen below the
threshold is reset and its exponent rises by one. After the global transfer
each pixel is read once by correlated double sampling, and the column
rebuilds it as Value = (Man - Man_dark) * 2^EXP, EXP 0 to 4, with the eighth
pixel dark. That is 24 dB more range than one integration gives.

The column holds the pixels, a cascoded NMOS sink on the bus, a preamplifier
with a StrongARM latch and SR latch, a two-capacitor sample-and-hold, an idle
bias that keeps every unselected pixel's follower at a defined current, kit
inverters as line drivers, and the sequencing logic in SystemVerilog. The
comparator, the sink and the sample-and-hold are drawn as one Magic cell, the
core. A real-number SystemVerilog model of the column runs the same logic and
takes its parameters from block benches at each corner.

The block diagram below shows the signal path.

::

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

An unselected follower's source is held at a defined current by the idle
bias. A diode-connected copy of the select on the always-on reference IB_IDLE
sets the select drivers' low level, and a keeper mirrored from it holds the
bus where the eight idle selects share its current. A source that a read has
pulled down then settles long before the next release or the transfer, so a
pixel carries no history of its reads into its mantissa. The idle current
and the settling of a source that a checkpoint's reset lifts are given in
section 3.

2. Pins
=======

The column subcircuit (spice/column.sp) has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - PD0 to PD7
     - analog
     - photodiode cathodes; pixel 7 is read last, and one pixel is kept dark
   * - CLK
     - input
     - clock, 4 MHz; the logic uses both edges
   * - RST_N
     - input
     - logic reset, active low
   * - START
     - input
     - starts the frame after reset
   * - IB_SINK, IB_AMP
     - analog input
     - bias currents of the sink and the preamplifier, 1.5 uA each from a PMOS mirror
   * - IB_IDLE
     - analog input
     - idle reference, 100 nA from a PMOS mirror, always on; also the select drivers' low rail
   * - VTHR
     - analog input
     - comparator threshold from the threshold replica (follower and select on a sink copy, gate 120 mV below the supply)
   * - VS, VR
     - analog output
     - held signal and reset levels of the pixel being read; Man = VR - VS.
       They are the hold capacitors' own MIM nodes, unbuffered: the bus
       charges any load on them through the sample switches. Every bench
       that samples onto them loads each with 20 fF, capacitive, with no DC
       path, so every figure here that passes through the sample-and-hold
       was measured with that load; no run covers a larger one.
   * - EXP0 to EXP2
     - output
     - exponent of the pixel being read, valid with VALID
   * - PIX0 to PIX2
     - output
     - number of the pixel being read, valid with VALID
   * - VALID
     - output
     - high while VS, VR, EXP and PIX are valid
   * - VDDA, VDDD
     - supply
     - analog supply and driver supply, both at the operating supply
   * - VSS
     - supply
     - ground

3. Operating conditions
=======================

The column is specified over the conditions below; the corners of the tables
in section 5 lie at their ends.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Note
   * - Supply, VDDA and VDDD
     - 1.62 to 1.98 V
     - 1.8 V typical
   * - Temperature
     - 0 to 70 C
     - 27 C typical
   * - Photocurrent
     - 0.5 to 200 pA
     - on a 10 fF bench photodiode that clips like a junction; transistor runs cover 1.5625 to 100 pA at every corner and 0.5 and 200 pA at tt (section 5)
   * - Clock
     - 4 MHz, both edges used
     - 1.1 ns edges (10 to 90 %) through 1 kOhm in the benches
   * - Bias currents
     - 1.5 uA each; 100 nA
     - sink and preamplifier, gated by the logic; idle reference, always on
   * - Corners
     - tt; ss 1.62 V 0 C; ff 1.98 V 70 C; sf 1.62 V 0 C; fs 1.62 V 70 C
     - slow and fast corners with resistors and capacitors low and high

The idle bias's currents were measured by the idle bench
(benches/idle.sp, `signoff sim signoff/column.toml idle` at each corner,
outside CI, on the netlists of commit 350729a: schematic pixels, idle bias and
drivers, extracted core). It reads each of eight unselected followers through
its own 0 V source between windows, with the sink off and then on, and resets
a pixel whose FD sat 360 mV below reset in the logic's checkpoint timing. The
table below gives the current of an idle follower at reset level, the
keeper's current and the bus, and how long the reset pixel's source takes to
come within 1 mV of its final level after RST_N_PIX falls. The release comes
375 ns after RST_N_PIX falls, so the source is still settling then, and FD
moves up by the amount in the last row after the release.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - idle follower at reset level, sink off (nA)
     - 5.14
     - 3.57
     - 9.59
     - 4.40
     - 6.32
   * - idle follower at reset level, sink on (nA)
     - 6.27
     - 2.13
     - 20.26
     - 5.76
     - 4.89
   * - keeper, sink off / on (nA)
     - 38.2 / 37.6
     - 26.8 / 27.7
     - 70.6 / 65.4
     - 32.6 / 31.9
     - 47.4 / 48.3
   * - bus, sink off / on (V)
     - 0.160 / 0.153
     - 0.136 / 0.151
     - 0.193 / 0.163
     - 0.145 / 0.137
     - 0.164 / 0.173
   * - source within 1 mV after RST_N_PIX falls (ns)
     - 957
     - 1055
     - 763
     - 935
     - 913
   * - source below its final level at the release (mV)
     - 18.4
     - 8.2
     - 17.0
     - 19.2
     - 11.2
   * - FD move after the release (mV)
     - 1.52
     - 0.60
     - 1.57
     - 1.59
     - 0.91

A lit pixel's follower carries less than one at reset level (17 % less at
130 mV below reset and 39 % less at 360 mV at tt, sink off). The keeper was
sized for 64 nA, 8 nA a follower either way; its drain sits at the low bus
and at L = 0.15 um its current follows that voltage (Design failures, "Idle
followers' current set by the low bus").

4. Timing of a frame
====================

The clock period is 250 ns, and every instant below is an exact count of
clock edges. In the column transient each logic output leaves 55 ns after
the edge that makes it (the co-simulation bridge's delay). The frame runs as
follows.

.. list-table::
   :header-rows: 1

   * - Phase
     - When
     - What
   * - Frame start
     - 90 cycles, ends at t = 0
     - Every store is set and RST_N_PIX is low from the frame's first cycle, so PD and FD reset to VDDA. Over cycles 5 to 8 every pixel is selected at once with the sink on, a read at the reset level that leaves every follower's source alike whatever the last frame did. 81 cycles (20.25 us) later, at t = 0, every store is cleared while RST_N_PIX is still low: that is the release.
   * - Window k = 1 to 4
     - [t_k - 8 us, t_k], t_k = 320, 480, 560, 600 us
     - Slot i (1 us) reads pixel i if EXP_i = k - 1. SEL_i is high over the slot's first two cycles, the comparator is strobed at the falling edge of the second, and the decision is taken on the next rising edge and written into the pixel's store over the second half of that cycle. The sink and preamplifier wake 9 us ahead.
   * - Checkpoint k
     - RST_N_PIX low over [t_k - 250 ns, t_k + 250 ns]
     - Marked pixels reset; the stores are cleared at t_k, the exact release, and EXP_i rises by one for each marked pixel.
   * - Transfer
     - t = T = 640 us
     - SH_N rises and each FD holds its mantissa. Over the next microsecond every store is set, so every PD is then held at reset.
   * - Readout of pixel i
     - [641 + 4i, 645 + 4i] us
     - SEL_i and SHS from the start, SHS opens at 1.5 us, FR_N_i low for 250 ns, SHR opens at 3.5 us; VS, VR, EXP and PIX are valid over [3.5, 4.0] us.

A frame is 2782 cycles (695.5 us) long, and frames run back to back while
START is high. No pixel is read in the 20 us before any frame's release.

The exact releases make each integration T/2^EXP long whatever the decision
was. A pixel left unmarked in slot 0 of window 4, 32.5 us after its release,
reaches 80/32.5 of the threshold, so the threshold seen at FD must stay below
171 mV for the mantissa to stay below 420 mV.

5. Results
==========

The column bench runs two frames back to back, and its rows (function
over both, rebuild and power) judge the second. The table below gives each row of the specification at each corner. Where a
bench instantiates the core, the core is its Magic extraction with wiring
capacitance, and the pixels, drivers and replica are schematic netlists with
their junction areas; signoff names such a run "schematic" because the pixel
has no layout. The model row compares the real-number model with the
transistor column at the same corner. The logic and flow rows judge no
transistor corner and stand under tt; the flow's slacks are at the cells'
slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a
5 % derate.

.. results table: generated by measure/results_table.py, do not edit

Generated by measure/results_table.py from the spec/values.csv files that the whole .ci/run of commit 216c455 in a clean clone (column SIGNOFF OPEN, core SIGNOFF PASS) left.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Netlist
     - State
   * - function_tt (column)
     - <= 0 faults
     - 0
     -
     -
     -
     -
     - schematic, extracted core
     - met
   * - function (column)
     - <= 0 faults
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted core
     - met
   * - rebuild (column)
     - <= 7 %
     - 2.264
     - 3.719
     - 2.239
     - 1.48
     - 4.329
     - schematic, extracted core
     - met
   * - swing (column)
     - >= 0.5 V
     - 0.8113
     - 0.6002
     - 1.013
     - 0.5845
     - 0.6329
     - schematic, extracted core
     - met
   * - settle (column)
     - <= 1 mV
     - 0.091
     - 0.0031
     - 0.093
     - 0.0033
     - 0.0479
     - schematic, extracted core
     - met
   * - inl (column)
     - <= 1 %
     - 0.257
     - 0.3069
     - 0.3205
     - 0.5601
     - 0.3326
     - schematic, extracted core
     - met
   * - offset (column)
     - sigma <= 10 mV
     - 2.841 (sigma of 40 samples)
     -
     -
     -
     -
     - schematic
     - met
   * - power (column)
     - <= 11 uW
     - 1.11
     -
     -
     -
     -
     - schematic, extracted core
     - met
   * - power_stretch (column)
     - <= 5 uW (stretch)
     - 1.11
     -
     -
     -
     -
     - schematic, extracted core
     - met
   * - model (column)
     - <= 2 %
     -
     -
     -
     -
     -
     -
     - open, pending
   * - logic_bench (column)
     - <= 0 failures
     - 0
     -
     -
     -
     -
     - RTL in Icarus
     - met
   * - logic_reset (column)
     - <= 0 outputs
     - 0
     -
     -
     -
     -
     - RTL in Icarus
     - met
   * - flow_route (column)
     - <= 0 violations
     - 0
     -
     -
     -
     -
     - routed netlist in OpenSTA
     - met
   * - flow_setup_slow (column)
     - >= 0 ns
     - 72.03
     -
     -
     -
     -
     - routed netlist in OpenSTA
     - met
   * - flow_hold_slow (column)
     - >= 0 ns
     - 0.8576
     -
     -
     -
     -
     - routed netlist in OpenSTA
     - met
   * - flow_setup_fast (column)
     - >= 0 ns
     - 73.78
     -
     -
     -
     -
     - routed netlist in OpenSTA
     - met
   * - flow_hold_fast (column)
     - >= 0 ns
     - 0.1999
     -
     -
     -
     -
     - routed netlist in OpenSTA
     - met
   * - history (column)
     - <= 0.5 mV
     - 0.196
     - 0.297
     - 0.125
     - 0.213
     - 0.187
     - schematic, extracted core
     - met
   * - window4 (column)
     - <= 0 faults
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted core
     - met
   * - column_mismatch (column)
     - <= 420 mV
     - 239.4 (worst of 20 samples)
     -
     -
     -
     -
     - schematic, extracted core
     - met
   * - settle (core)
     - <= 1 mV
     - 0.09
     - 0.0069
     - 0.071
     - 0.0031
     - 0.0817
     - extracted
     - met

.. end of results table

The column bench at tt reads each pixel as below.

.. pixel table: generated by measure/results_table.py, do not edit

Generated by measure/results_table.py from the column bench's figures at tt in the whole .ci/run of commit 216c455 in a clean clone (column SIGNOFF OPEN, core SIGNOFF PASS): the second of two frames, which the bench judges, and the first frame's error beside it.

.. list-table::
   :header-rows: 1

   * - Pixel
     - Photocurrent
     - EXP
     - Mantissa (mV)
     - Rebuilt (mV)
     - Error after gain (%)
     - First frame's error (%)
   * - 0
     - 50 pA
     - 3
     - 200.09
     - 1164.37
     - 0.65
     - 0.71
   * - 1
     - dark
     - 0
     - 54.54
     -
     -
     -
   * - 2
     - 25 pA
     - 2
     - 200.17
     - 582.48
     - 0.70
     - 0.71
   * - 3
     - 1.5625 pA
     - 0
     - 89.88
     - 35.33
     - -2.26
     - -2.31
   * - 4
     - 12.5 pA
     - 1
     - 199.90
     - 290.71
     - 0.52
     - 0.58
   * - 5
     - 3.125 pA
     - 0
     - 126.20
     - 71.65
     - -0.90
     - -0.93
   * - 6
     - 6.25 pA
     - 0
     - 199.86
     - 145.31
     - 0.49
     - 0.46
   * - 7
     - 100 pA
     - 4
     - 200.20
     - 2330.51
     - 0.73
     - 0.71

.. end of pixel table

The ends of the photocurrent range were run on transistors at tt alone
(``make range``, ``signoff sim`` on the netlists and bench of commit 728b381,
schematic pixels, extracted core): with a 0.5 pA pixel in place of the
1.5625 pA one and a 200 pA pixel in place of the 100 pA one, the 0.5 pA pixel
rebuilds -3.57 % (first frame -3.59 %) of its 11.1 mV, the 200 pA pixel
+1.57 % (+1.53 %) at EXP 4 with a 348 mV mantissa, and the run rebuilds
within 3.571 % with 0 function faults. Every figure of this section was
simulated at reltol 3e-4 for the column and window-4 benches, which holds
within a tenth of each row's margin against a tenfold tighter run (the table
of simulator tolerances).

6. Characteristic curves
========================

6.1 Two frames
--------------

The floating diffusion of each pixel over two frames run back to back at tt,
from the column bench of the run named in section 5, is shown below. The
second frame, shaded, is the one the rows judge.

.. image:: plots/column_frame_tt.png

6.2 Rebuilt value against photocurrent
--------------------------------------

The rebuilt value over 63 photocurrents from 0.5 to 200 pA comes from the
real-number model at tt and at the two extreme corners (``make transfer``,
measure/transfer_curve.py, with its figures in doc/transfer.csv). These are
model figures. The grey lines mark the exponent steps at tt.

.. image:: plots/transfer.png

6.3 Mantissa INL
----------------

The deviation of the mantissa from a best-fit line over 0 to 0.5 V, from the
inl bench at tt of the run named in section 5, is shown below.

.. image:: plots/inl_tt.png

6.4 Comparator offset
---------------------

The input offset of the comparator over the 40 mismatch samples of the
offset bench at tt, in the run named in section 5 (schematic netlists), is
shown below.

.. image:: plots/offset_tt.png

6.5 Power by block
------------------

The average analog power over the second frame, from its release to the end
of its readout, at tt is split by block below, from the supply currents of
the column bench at tt in the run named in section 5 (schematic pixels,
extracted core). The idle share is VDDA's current between two windows, where
neither the sink nor the preamplifier is on: the bus keeper through the idle
followers, and leakage. The sink's share is its current over the readout,
where it alone is on, less the idle current, and the preamplifier's is the
current over the windows less both. The bias share is the bench's bias supply
(IB_AMP, IB_SINK and IB_IDLE), and the rest of VDDA is the pixels, latch and
sample-and-hold. The frame start, 22.5 us before the release, is outside the
average, as the specification defines it over T and the readout; its sink
current adds about 0.08 uW spread over a whole frame.

.. image:: plots/power_tt.png

6.6 Layout of the core
----------------------

The core, drawn by layout/core.tcl and pictured by layout/plot_core.py,
measures 37.7 x 46.5 um. Its preamplifier pair is common-centroid
with dummies, the latch pair and the sink's mirror are interleaved, and the
two MIM capacitors sit side by side.

.. image:: plots/core_layout.png

7. Noise
========

The readout noise is not given. ngspice has no periodic noise analysis and its
devices are silent in transient, so the noise of the clocked readout could
only be estimated from .noise, and that estimate has not been made.

8. Known limitations
====================

The rows that are not met stand in signoff/pending with their figures and
reasons, and doc/failures.md records each design failure with its cause and
the attempts made. The real-number model still describes followers without
an idle current, and its row is open. While a neighbour is read, an idle
pixel's FD moves with its follower's source by up to about 11 mV at ff_hot
at a constant charge, which no read sees; a probe on an idle FD shows it. A
source that a checkpoint's reset lifts is still settling at its release, so
FD rises 0.6 to 1.6 mV after a checkpoint's release and not after the
frame's (section 3). The history bench's reltol 1e-5 overstates the history:
0.196 and 0.297 mV at tt and ss_cold against 0.032 and 0.048 mV at 1e-6.
