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
     - latch_decide at ss_cold, through the real preamp: output common mode
       0.936 V, 1 mV decided in 1.21 ns and 1.14 ns (budget 20 ns).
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
     - offset row, 40 samples at tt: sigma 2.81 mV. Mismatch samples of the
       column run against the 420 mV bound have not been run.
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
     - Counted at all five corners: 0. A short window-4 run with a pixel
       placed at 130 mV has not been built (pending, window4_run).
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
     - Not built yet: listed in ``signoff/pending`` as core_layout.
