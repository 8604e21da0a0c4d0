* ============================================================================
* photodiode.sp       photodiode bench model: current on 10 fF
* ============================================================================

* Photocurrent IPH discharges the cathode. A plain junction in parallel clips
* the node about half a volt below VSS once the charge is spent, as a real
* photodiode does. The kit's n+/p-well diode model stops the transient near
* -0.1 V (time step too small), so the clip is a bench junction of its own.
.subckt photodiode PD VSS iph=1p
Iph        PD   VSS  {iph}
Cpd        PD   VSS  10f
Dclip      VSS  PD   photodiode_junction
.model photodiode_junction D(is=1e-18 n=1.0 cjo=0 rs=100)
.ends photodiode
