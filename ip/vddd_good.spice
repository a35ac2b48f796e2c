* ==================================================================================================
* vddd_good.spice: VDDD above its working level, in the VDD domain
* ==================================================================================================
* X is pulled to VDD through RA (and RB, while GOOD is high) and pulled down by XMS, whose gate is
* VDDD. GOOD rises once XMS sinks about (VDD - 1.5 V)/RA. XMH shorts RB while GOOD is low, so the
* fall trips at two thirds of that current: about 40 mV of hysteresis, and a snap at each trip.
* With VDDD at 0, XMS is off and X follows VDD, so GOOD is low whatever the order of the supplies
.subckt vddd_good VDDD GOOD VDD VSS

*** load resistors
* RA 10 Mohm (w=0.5u, 3382 um serpentine), RB 3.3 Mohm
* 0.15 to 0.36 uA from VDD while GOOD is high, none while it is low
XRA    M    X    VSS  rhigh w=0.5u l=3382u b=0
XRB    VDD  M    VSS  rhigh w=0.5u l=1100u b=0

*** hysteresis switch
* on while GOOD is low
XMH    M    GOOD VDD  VDD  sg13_hv_pmos w=0.5u l=0.5u  ng=1

*** sense device
* 0.5u/8u at ~0.2 uA sits near 0.85 V of Vgs; ss (lower current at 3.0 V) and ff (more at 3.6 V)
* move the trip less than Vth alone would
XMS    X    VDDD VSS  VSS  sg13_hv_nmos w=0.5u l=8u    ng=1

*** output inverter
* L = 4u holds its crossing current under ~6 uA while X passes
XGN    GOOD X    VSS  VSS  sg13_hv_nmos w=0.5u l=4u    ng=1
XGP    GOOD X    VDD  VDD  sg13_hv_pmos w=0.5u l=4u    ng=1

*** power-up coupling
* ~0.3 pF (1.5 fF/um2) holds X near VDD on a VDD ramp as fast as 0.1 us; at 0.1 pF a 1 us ramp
* let X lag, GOOD rose, and XMH then held it high for microseconds
XCX    X    VDD  cap_cmim w=14u l=14u

*** estimated wire loads
XCW1   X    VSS  cparasitic c=5f
XCW2   GOOD VSS  cparasitic c=5f
.ends vddd_good
