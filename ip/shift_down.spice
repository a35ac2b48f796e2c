* ==================================================================================================
* shift_down.spice: HIT at VDD level to the VDDD logic
* ==================================================================================================
* A at VDD level reaches hv gates only. VDD is not used inside; it keeps the shifters' port order.
.subckt shift_down A Y VDDD VDD VSS

*** input inverter
* hv devices on VDDD: at A = VDD the PMOS's gate stands 2.1 V above its source and it is off, at
* A = 0 the NMOS is off, so neither level draws current
* PMOS 4x the NMOS: its Vsg is only VDDD (1.08 V at ss), and it trips A at about 0.4 V
XIN    AB   A    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XIP    AB   A    VDDD VDDD sg13_hv_pmos w=2u   l=0.4u  ng=1

*** output inverter
* the standard cells' inv_1 sizes, on VDDD; drives a cell input of ~3 fF
XON    Y    AB   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XOP    Y    AB   VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends shift_down
