* ==================================================================================================
* hold_gate.spice: passes A while EN is high, else SAFE
* ==================================================================================================
* SAFE is tied to VDD or VSS one level up. Static CMOS on VDD: no rest current.
.subckt hold_gate A EN SAFE Y VDD VSS

*** enable complement
XEN    ENB  EN   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XEP    ENB  EN   VDD  VDD  sg13_hv_pmos w=1u   l=0.4u  ng=1

*** and-or-invert
* Z = not(A and EN, or SAFE and ENB); series pairs at twice the single width
XNA    Z    A    NA   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XNE    NA   EN   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XNS    Z    SAFE NS   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XNB    NS   ENB  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XPA    PM   A    VDD  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XPE    PM   EN   VDD  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XPS    Z    SAFE PM   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XPB    Z    ENB  PM   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1

*** power-up coupling
* On a VDD ramp the gates are subthreshold until VDD ~0.7 V, and Y follows whatever it is coupled
* to: TEST_EN, with the channel's input PMOS (~2 fF to VDD), rose to 0.37 V at 0.63 V of VDD. Z to
* VDD (~37 fF) and Y to VSS (~24 fF) start Y low, the safe level of TEST_EN and T0 to T3
XCZ    Z    VDD  cap_cmim w=5u l=5u
XCY    Y    VSS  cap_cmim w=4u l=4u

*** output inverter
* drives thdac's bit input (~6 fF) or the channel's TEST_EN in a few ns
XYN    Y    Z    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XYP    Y    Z    VDD  VDD  sg13_hv_pmos w=1u   l=0.4u  ng=1
.ends hold_gate
