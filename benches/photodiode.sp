* ============================================================================
* photodiode.sp       photodiode bench model: current on 10 fF
* ============================================================================

* Photocurrent IPH discharges the cathode. The kit's n+/p-well junction in
* parallel clips the node about one diode drop below VSS, as a real
* photodiode does once its charge is spent, and adds its own dark current.
.subckt photodiode PD VSS iph=1p
Iph        PD   VSS  {iph}
Cpd        PD   VSS  10f
Xjunction  VSS  PD   sky130_fd_pr__diode_pw2nd_05v5 area=1e12 perim=4e6
.ends photodiode
