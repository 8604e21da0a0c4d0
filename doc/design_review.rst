=============================
nukta-column: design review
=============================

1. Review of the plan
=====================

The plan was examined before design with only the requirements and the plan
at hand, by concrete failing cases and hand calculation, and a second time by
reading the plan against the specification. Each finding below gives the failing case, its severity, the fix taken into the
design and the run or test that covers it. Figures come from the schematic
netlists. Those of the specification's rows come from the whole
``signoff run signoff/column.toml`` of commit d9379b8; those of the block
benches (pixel_dc, pixel_leak, latch_decide, and inl's near-reset figure) from
``signoff sim signoff/column.toml BENCH --corner C`` on the same netlists.

The first table holds the findings of the review before design.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - A plain NMOS select on the follower's source acts as a second follower
       at ss_cold, so the bus tops out near 0.80 V and the first 0.15 V of
       signal reads flat; standard-Vt S/H gates leave a gap.
     - serious
     - Select is nfet_01v8_lvt, W/L 107 (W/L 53 still compressed the top
       50 mV at ss_cold); follower W/L 2; S/H gates are lvt devices.
     - pixel_dc at ss_cold: bus at FD = vdd 0.890 V, gain 0.849 at 60 mV below
       reset against 0.870 lower down. swing at ss_cold: 0.602 V. Planted
       fault ``select_min_width`` (W/L 2.8) drops swing at ss_cold to 0.383 V
       (swing bench on a patched copy), and the whole run catches it.
   * - 2
     - Matching-sized PMOS diode loads put the preamp's output common mode at
       0.35-0.64 V at ss_cold; the StrongARM's inputs then barely conduct.
     - serious
     - pfet_01v8_lvt diode loads with a cross-coupled lvt pair that cancels
       0.4 of their conductance (gain 5 at 0.94 V common mode); lvt latch
       inputs.
     - latch_decide at ss_cold, through the real preamp from a supply ramp:
       output common mode 0.936 V, 1 mV at the latch decided in 1.04 ns
       (positive) and 0.98 ns (negative), budget 20 ns.
   * - 3
     - SEL fell on the strobe edge and a registered DEC wrote each store with
       the previous slot's decision.
     - serious
     - SEL over c0-c1, strobe at c1's falling edge, CMP taken at c2's
       rising edge (where SEL falls), WR over c2's second half, DEC low at
       c3's falling edge (the order of case 2.1 below).
     - store_faults within function_faults of the column bench: 0 at all
       five corners.
   * - 4
     - Stores cleared after RST_N's release leave M2's channel charge on
       PD+FD (31-66 mV).
     - serious
     - Stores are cleared while RST_N is low; RST_N rises 250 ns later.
     - Column bench at tt prints each pixel's pedestal after the frame's
       release: 9.3 to 9.8 mV. pixel_leak: 13.8 mV at ff_hot.
   * - 5
     - The threshold budget added the comparator's bus-referred offset at FD
       unscaled and left out follower-to-replica mismatch.
     - serious
     - Threshold at FD = 120 mV + pedestal + RSS of the comparator's 3 sigma
       over the follower gain and the follower pair's 3 sigma; follower
       W*L >= 1 um2.
     - offset row, 40 samples at tt: sigma 2.84 mV. column_mismatch row, the
       whole column through window 4 in 20 mismatch samples at tt: the worst
       unmarked pixel projects to 238 mV at FD (limit 420 mV), and the
       threshold at FD spreads from 73 to 120 mV.
   * - 6
     - Scaling before subtracting the dark pixel multiplies the pedestal by
       2^EXP - 1.
     - serious
     - Value = (Man - Man_dark) * 2^EXP.
     - ``measure/tests/test_rebuild.py``: a known answer with a 10 mV
       pedestal rebuilds exactly; the same data without subtraction misses
       by more than 7 %.
   * - 7
     - A minimum 1.8 V PMOS off at ff_hot leaks about 40 pA into PD and FD.
     - serious
     - M2-M4 thick-oxide pfet_g5v0d10v5 (M3 L = 1 um, M4 L = 2 um); M1 thin
       oxide so that its leakage holds N12 at VDDA; a 10 fF MIM capacitor on
       FD.
     - pixel_leak at ff_hot: pixel devices 0.033 pA into PD+FD (budget
       0.05 pA), store writes 0 faults. FD drift over 32 us of hold: 0.04 mV
       before the sink's bus clamp, 4.6 mV with it (budget 1 mV): open, see
       the failure notes.
   * - 8
     - A 4 mV INL near the top of the bus is 5.7 % of the dimmest pixel.
     - minor
     - Design target 2 mV over the first 100 mV below reset.
     - inl bench prints inl_near_reset_mv: 0.38 mV at tt, 0.60 mV at ss_cold.
   * - 9
     - N_WDR is not free: at k = 5 an unmarked pixel reaches 3.2 times the
       threshold.
     - minor
     - N_WDR <= 4 with this timing, stated in the logic's parameter.
     - None now; later work.
   * - 10
     - The column transient may need 4.5-5.5 min a corner.
     - risk
     - Budget of 5 min kept and measured.
     - Column transient, one thread: 706 s at tt alone under ``signoff
       sim``; 623 to 781 s a corner with the five corners side by side in the
       whole run. Missed; see the failure notes.

The second table holds the cases of the second reading.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 2.1
     - A lagging DEC can write a 1 into an unmarked store while RST_N is low
       at the checkpoint, and a pixel marked in slot 7 gets less than its
       250 ns of reset.
     - serious
     - Strobe at c1's falling edge, WR over c2's second half, DEC back to 0 at
       c3's falling edge, so slot 7 is written before RST_N falls and DEC is
       0 for 125 ns before the clear. The 100 pA pixel sits in slot 7.
     - Column bench at all five corners: store and release faults 0, every
       marked pixel within 20 mV of VDDA at its release.
   * - 2.2
     - With the bench's photocurrents no pixel is judged near the threshold,
       so the 420 mV bound cannot fail.
     - serious
     - function_faults also counts every pixel that is 130 mV or more below
       its release level when its slot starts and is left unmarked.
     - Counted at all five corners: 0. The window4 row runs the whole column
       from checkpoint 3's release through checkpoint 4 with pixel 0 placed
       130 mV below its release at its slot-0 decision: marked, 0 faults at
       all five corners.
   * - 2.3
     - Pixel 0 was selected on the edge that closes the shutter.
     - serious
     - Readout starts 1 us after SH_N rises.
     - Logic timing; the column bench reads all eight pairs held at all five
       corners.
   * - 2.4
     - No planned run checks DRC, LVS or the extracted core.
     - serious
     - A configuration of kind analog for the drawn core.
     - ``signoff/core.toml``: drc, lvs and pex of the drawn core, and its
       settle row on the extraction at every corner. The column, swing,
       settle, inl, history and window-4 benches simulate the extraction.

2. Review of the first transistor column
========================================

The first whole column was rerun from a fresh clone, its waveforms at tt
were read pixel by pixel, and each finding was checked by rerunning the
committed netlists with one option changed. The table gives each finding with
the fix taken and the run that covers it. Figures of the specification's rows
come from the whole ``signoff run`` of both configurations named in the
README; the tolerance figures from ``make tolerances`` (the table
Simulator tolerances).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 11
     - The column deck set device bypass (``reltol=1e-3 klu bypass=1``),
       which skips slowly moving devices: rebuild read 10.45 % at tt with it
       and 1.52 % without, and the FD swing for equal charge fell from
       157 mV at EXP 0 to 126 mV at EXP 4.
     - serious
     - No bench sets bypass. Each tolerance option a bench keeps is recorded
       against a tenfold tighter one. The bus clamp, added while bypass hid
       the cause, is removed.
     - Simulator tolerances: column rebuild at tt 1.17 % at gmin 1e-15 and
       1.16 % at 1e-16; at fs_hot 3.35 % and 3.36 %; reltol 1e-3 against
       1e-4 as listed there. Rebuild at every corner in the README.
   * - 12
     - A pixel's own read leaves a history on its FD (0.47 mV 20 us later at
       ss_cold in a two-pixel run), and the bus clamp left 4.6 mV of FD hold
       drift over 32 us at ff_hot.
     - serious
     - The clamp is replaced by a bus floor that holds the enabled, idle bus
       near 0.15 V and leaves a disabled bus floating. A history bench is a
       row of the column's configuration, budget 0.5 mV.
     - pixel_leak at ff_hot: 0.27 mV of hold drift. history row: 2.1 to
       3.8 mV at the five corners, missed and pending (the follower's source
       recovers from the bus level only through subthreshold current).
   * - 13
     - Without bypass the column transient takes about 1100 s at tt, and CI
       would pass 30 minutes on 8 cores.
     - risk
     - Kit inverters instead of buffers for the 39 drivers and outputs; a
       sine clock and inverters at the logic's inputs were tried and
       dropped (time reversals in the co-simulation).
     - Column run time per corner in the README; above the 600 s target, so
       pending as column_cpu.
   * - 14
     - ``make column`` ended in make's Error 1 while a row was missed and
       never printed the per-pixel table.
     - minor
     - The target prints the table and each row's state whatever they are,
       and fails only where the run wrote no figures.
     - ``make column`` from a fresh clone.

3. Review of the changed plan
=============================

The changes above (the sink's bus floor in place of its clamp, inverter
drivers, the logic's two parameters for short benches, the window-4, history
and drawn-core benches) were reviewed with only the specification and a
description of the changed plan at hand, by hand calculation. The findings
and their cover follow.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 3.1
     - The description gave gmin 1e-15 to the block benches only; at the
       default 1e-12 a junction on PD would lose 3.2 % of an EXP-0 pixel's
       drop over 640 us.
     - serious
     - None needed: gmin 1e-15 is in the configuration's options, which
       every run takes, the column's too. Recorded against 1e-16.
     - Simulator tolerances: rebuild moves by 0.01 points at tt and fs_hot.
   * - 3.2
     - The open history row lands on the rebuild row: the 25 pA pixel is
       last read in window 4 and carries up to 3.8 mV (1.9 % of reading)
       into its mantissa 41 to 80 us later.
     - serious
     - No fix in the pixel yet; the proposed one (lifting the bus before SEL
       falls) is not tried. The rebuild row at every corner carries the
       effect as it is.
     - rebuild at every corner in the README; history pending.
   * - 3.3
     - The sink's sizes as described gave an output of 0.18 uA, not the
       1.48 uA measured.
     - minor
     - The description was wrong; the schematic's sizes are those simulated
       and drawn (LVS matches).
     - pixel_dc at every corner: 1.48 to 1.49 uA.
   * - 3.4
     - Pixel 0's 130 mV and the threshold may be referred to different
       nodes, FD and bus.
     - risk
     - Both are referred to FD: pixel 0's drop is measured at FD and the
       replica's gate sits 120 mV below the supply. Selecting a pixel pulls
       its FD down 33 to 42 mV through the follower, so the threshold seen
       as integrated drop is lower than planned (94 mV at tt, 83 mV at
       ff_hot), which marks pixels early and keeps the 420 mV bound.
     - window4 row at every corner: pixel 0 marked, threshold 83 to 94 mV.
   * - 3.5
     - The CMP input buffer can cross the bridge thresholds slowly on the
       supply ramp when the latch powers up high.
     - risk
     - None in the circuit; a run that meets a time reversal is void and
       fails.
     - column and window4 benches at every corner and in 20 mismatch
       samples.
   * - 3.6
     - reltol 1e-3 in the column transient may move rebuilt values by a
       share comparable to the 2 % model limit.
     - risk
     - reltol 1e-3 is kept only where its figures agree with 1e-4 within a
       tenth of the margin.
     - Simulator tolerances, rebuild at tt and fs_hot.


4. Review of the bench clock and the model
==========================================

The bench clock became a smooth source and the logic's outputs gained a
55 ns bridge delay, to bring the column transient under its CPU budget, and
the real-number model was added with its block benches. Both were checked
against the timing table by hand calculation here; the findings and their
cover follow.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 4.1
     - Every logic output now leaves 55 ns after the clock edge that makes
       it, so CMP_CLK rises 55 ns late while the logic still takes CMP at
       the falling edge 125 ns after the rising one.
     - risk
     - None needed: 70 ns remain for a decision that takes at most 1.04 ns
       (ss_cold) and the CMP buffer. Every line moves alike, so each
       integration stays T/2^EXP long.
     - column and window4 benches at every corner: 0 faults.
   * - 4.2
     - A clock without breakpoints lets ngspice take long steps across an
       edge; a logic output produced inside a step already taken sends
       Icarus back in time, which voids the run.
     - major
     - The bridge delay (55 ns) exceeds the benches' largest step (50 ns),
       so an output is always due after the step that made it. Any time
       reversal still fails the run.
     - column, window4 and model benches at every corner and the window-4
       mismatch samples: no reversal.
   * - 4.3
     - A threshold measured with FD held by a source misses the step that
       selecting a floating FD takes (33 to 42 mV), so the model would mark
       pixels late.
     - major
     - The model's threshold is measured on released, floating pixels
       read in slots as a window reads them, in three passes over the
       charge, and referred to FD at the strobe.
     - model bench at every corner: exponents of the model and the
       transistor column compared pixel by pixel.
   * - 4.4
     - The model's parameters come from block benches that share nothing
       with the column bench; a parameter that the blocks get wrong shows
       only as model error.
     - risk
     - The model bench simulates the transistor column itself and prints
       each pixel's model and transistor values and exponents beside the
       parameters.
     - model row at every corner.


5. Review of the whole column and of the plan's steps 5 to 7
============================================================

The landed column was rerun from a fresh clone and read around each window,
it was run for two frames back to back with nothing else changed, and the
plan's steps 5 to 7 (a pixel that forgets its reads, the pixel drawn at a
pitch that tiles, the 48 dB mode) were read by hand calculation. The table
gives each finding, the fix taken and the run that covers it. Findings 23 and
24 belong to the drawn pixel and the 48 dB mode, which are not built yet, so
no run covers them yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 15
     - Read history is the largest rebuild error and the model's miss: the
       6.25 pA pixel is 10 mV low just after its window-1 read and 1.8 mV
       low at T, and rebuilds +1.38 %; the history bench's points at 20 and
       40 us miss what reaches T.
     - serious
     - The idle bias gives every unselected follower about 8 nA at every
       corner, so its source settles within 250 ns of a read or a reset;
       the history bench measures to T and into a second frame.
     - history row at every corner: 0.236 to 0.406 mV (worst at ss_cold), met. Column rebuild of both
       frames at every corner in the README. The idle bench measures 2.1 to
       20.3 nA an idle follower at reset level, not 8 nA, and a source reset
       at a checkpoint settles 0.76 to 1.06 us after the reset begins, after
       its release; that budget stands in signoff/pending.
   * - 16
     - The datasheet plots and ``make transfer`` import matplotlib, which
       requirements.txt did not install.
     - minor
     - matplotlib is in requirements.txt.
     - ``make setup`` then ``make transfer`` from a fresh clone: it ran to the end in 1662 s once the model benches listed the idle bias among their cells.
   * - 17
     - The datasheet gives no read noise and no total dynamic range.
     - minor
     - Not made in this change: the estimate from .noise and kTC is still to
       come, and the datasheet says so.
     - none yet.
   * - 18
     - The model holds five piecewise tables and a drift grid; no equation
       of the history can be read in it.
     - minor
     - Not made in this change: the model keeps its tables, and its row
       stays open.
     - model row, pending.
   * - 19
     - The core is 37.7 um wide, so a column under 20 um pixels cannot
       tile.
     - risk
     - Not made in this change (the plan's step 6).
     - none yet.
   * - 20
     - Parking the follower's source by lifting the bus with SEL at VDDA
       stops at SEL - Vt6, about 0.95 V at ss_cold, below an idle node near
       reset.
     - serious
     - No park. A defined idle current instead: the idle bias's keeper and
       the select drivers' low rail, a copy of the select on an always-on
       reference.
     - history row at every corner, as 15.
   * - 21
     - A smaller select alone changes nothing, since the node's capacitance
       and its leakage scale together.
     - serious
     - Not tried: the select keeps 16/0.15.
     - none needed.
   * - 22
     - Frames run back to back: the readout's last read came 1.25 to 2.5 us
       before the next release, so every FD started its integration with a
       fresh read history.
     - serious
     - The frame starts with a read of every pixel at its reset level, and
       the release comes 81 cycles (20.25 us) after it (90 cycles in all).
     - logic bench: every release 20.25 us after the last falling SEL in
       both frames, and every pixel read at reset with its store set and the
       sink on, 0 failures; history row's second-frame parts, at most 0.406 mV (ss_cold).
   * - 23
     - Drawn with SEL_i, WR_i and FR_N_i as horizontal row lines, abutted
       columns would short each other's schedules.
     - serious
     - The plan draws every line of a column vertically inside its width.
     - none yet: the pixel is not drawn.
   * - 24
     - In the 48 dB mode, 250 ns slots that end at t_k put slot 7's select
       and decision inside the checkpoint's reset pulse.
     - serious
     - The plan keeps the 1 us slot's tail (W = 2.5 us).
     - none yet: the 48 dB mode is not built.
   * - 25
     - The column bench, run for two frames, rebuilds 3.27 % at tt and
       8.82 % at ff_hot in the second frame against 1.38 % and 1.56 % in the
       first: it judged a start-up that the product never repeats.
     - serious
     - The column bench runs two frames and judges the second; function
       faults count over both, and the first frame's rebuild is printed
       beside the second's.
     - column rows at every corner: second frame 1.66 to 4.50 %, first 1.33 to 4.70 %, 0 function faults over both, every row but the model's met.

Two more faults were met while closing these, and are in the design failure
notes: the history bench's floating FDs kept 0.5 mV of integration error at
reltol 1e-4 (it now runs at 1e-5), and pixel_leak read its held FD while
unselected, where FD moves with its follower's source at a constant charge
(it now reads the pixel as the readout does).


6. Review of the steady column and of the plan's steps 6a, 6b and 7
===================================================================

The steady-frame column was rerun from a fresh clone and with photocurrents
outside the project, and the revised steps (the pixel drawn with its
photodiode, a column cell that tiles, eight checkpoints) were read by hand
calculation against the built files and the kit's model cards. Findings 26
to 29 belong to parts that are not built yet, so no run covers them yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 26
     - Drawn, every line couples onto the floating PD and FD, and all eight
       WR lines fall after every release; lines that end at their own pixel
       would leave pixels 2.3 mV apart a line.
     - serious
     - Every line on a fixed track through the column's height, taps by via
       only, a VSS shield between the bundle and PD and FD; spread of line
       coupling between positions at most 5 aF.
     - none yet: the pixel is not drawn.
   * - 27
     - No drawable kit junction gives the bench's 10 fF that clips as a
       junction and that LVS compares, but the n+/p-well diode, whose model
       stops a transient near -0.1 V.
     - serious
     - The photodiode is diode_pw2nd_05v5 in the schematic and the layout;
       the swing bench through the clip is the drawn pixel's first run.
     - none yet: the pixel is not drawn.
   * - 28
     - In the 48 dB mode, 250 ns slots that keep the 1 us slot's tail put a
       slot's write inside the next slots, so DEC would change as WR_i
       closes.
     - serious
     - In windows 7 and 8 the write follows the decision within its slot,
       with DEC held 125 ns past WR.
     - none yet: the 48 dB mode is not built.
   * - 29
     - One idle-bias diode for an array recovers N columns' select dumps N
       times slower.
     - serious
     - One diode a column cell on its own 100 nA, SEL_LO cut at the cell's
       edge.
     - none yet: the column cell is not drawn.
   * - 30
     - CI took 43 to 59 min against 45; ten two-frame transients (the column
       bench's and the model bench's own) are its longest runs, and the
       column's reltol 1e-3 was never recorded against 1e-4.
     - serious
     - The column bench runs at reltol 3e-4, which holds within a tenth of
       the margin of 1e-4 at tt and ff_hot (1e-3 did not at ff_hot); the
       history bench runs the logic's sequence in about half its earlier
       time; the core's configuration runs beside the column's. One run for
       both the column's rows and the model's is not made: signoff reads a
       figure only from the bench that prints it (a line printed as
       model.model_err_pct by the column bench is not read), the locked rows
       name the column and model benches apart, and benches share no
       results.
     - the whole .ci/run's time, in the README's results; the tolerance
       record, column at tt and ff_hot against 3e-5.
   * - 31
     - The pin table named no load on VS and VR, the unbuffered hold nodes
       the settle row depends on.
     - minor
     - The pin table names the benches' load: 20 fF each, capacitive.
     - every bench that samples onto them, at 20 fF.

Three more faults were met while closing these, and are in the design
failure notes: the history bench's second frame never reset a pixel, as one
buffer drove DEC for sixteen pixels; the idle followers carry 2.1 to 20.3 nA
at reset level, not 8 nA, and a source reset at a checkpoint settles 0.76 to
1.06 us after the reset begins, after its release; and the column at reltol
1e-3 was not converged at ff_hot.
