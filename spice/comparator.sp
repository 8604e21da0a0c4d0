* ============================================================================
* comparator.sp       preamplifier ahead of StrongARM latch
* ============================================================================

* Q = 1 when INP > INN at the rising edge of CLK, held until the next one.
.subckt comparator INP INN CLK EN IBIAS Q QB VDDA VSS

* gain stage
Xpreamp  INP     INN     OUTP  OUTN  IBIAS  EN  VDDA  VSS  preamp

* decision
Xlatch   OUTP    OUTN    CLK   Q     QB     VDDA  VSS  latch

* estimated wire load
Cwire_outp  OUTP  VSS  2f
Cwire_outn  OUTN  VSS  2f
Cwire_q     Q     VSS  1f
Cwire_qb    QB    VSS  1f

.ends comparator
