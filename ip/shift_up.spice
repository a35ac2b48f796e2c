* ==================================================================================================
* shift_up.spice: VDDD logic to the VDD channel, no static current
* ==================================================================================================
* Only A and AB, at VDDD level, reach the hv pull-downs' gates; the lv inverter sees nothing above
* VDDD. With VDDD off both pull-downs are off and the latch keeps whatever state it found, so its
* output must be gated by the VDDD-good detector one level up.
.subckt shift_up A Y VDDD VDD VSS

*** complement of A
* the standard cells' inv_1 sizes, on VDDD
XAIN   AB   A    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XAIP   AB   A    VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1

*** pull-downs
* 4u/0.45u against the 0.5u/4u loads: flips within 10 ns from 0.8 V of VDDD at ss_cold, ss_hot
* and sf at 3.6 V, 26% under the lowest VDDD
XMN1   NB   A    VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1
XMN2   N    AB   VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1

*** cross-coupled loads
* long and narrow, so that a pull-down at 0.8 V still wins; ~4 ns to pull NB up at ss
XMP1   NB   N    VDD  VDD  sg13_hv_pmos w=0.5u l=4u    ng=1
XMP2   N    NB   VDD  VDD  sg13_hv_pmos w=0.5u l=4u    ng=1

*** output inverter
* minimum hv inverter; keeps the load off the latch
XYN    Y    NB   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XYP    Y    NB   VDD  VDD  sg13_hv_pmos w=1u   l=0.4u  ng=1

*** balancing load
* the same gate on N, so that both latch nodes carry the same capacitance
XBN    VSS  N    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XBP    VDD  N    VDD  VDD  sg13_hv_pmos w=1u   l=0.4u  ng=1
.ends shift_up
